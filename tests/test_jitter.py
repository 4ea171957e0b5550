import pytest

from arcplate import jitter

INVERTER = """.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=2
.ends inv
"""


def chain(body, ports="in out fast slow vdd vss"):
    return INVERTER + f".subckt chain {ports}\n{body}\n.ends chain\n"


def test_a_chain_of_inverters_counts_its_stages():
    text = chain("X1 in a vdd vss inv\nX2 a b vdd vss inv\nX3 b out vdd vss inv")
    assert jitter.path_stages(text, "chain", "in", ["out"]) == 3


def test_transistors_count_from_gate_and_an_open_pass_gate_adds_none():
    text = chain("Nn a in vss vss nmos_lvt nfin=1\nNp a in vdd vdd pmos_lvt nfin=1\n"
                 "Ntn b vdd a vss nmos_lvt nfin=1\nNtp b vss a vdd pmos_lvt nfin=1\n"
                 "X1 b out vdd vss inv")
    assert jitter.path_stages(text, "chain", "in", ["out"]) == 2


def test_the_shortest_path_and_the_slower_sink():
    # the direct inverter beats the three-stage detour, and slow trails fast by one
    text = chain("X1 in a vdd vss inv\nX2 a b vdd vss inv\nX3 b fast vdd vss inv\nX4 in fast vdd vss inv\n"
                 "X5 fast slow vdd vss inv")
    assert jitter.path_stages(text, "chain", "in", ["fast"]) == 1
    assert jitter.path_stages(text, "chain", "in", ["fast", "slow"]) == 2
    assert jitter.path_stages(text, "chain", "in", ["slow", "fast"]) == 2


def test_continuation_lines_and_parameters_are_read():
    text = chain("X1 in a\n+ vdd vss inv\nX2 a out vdd vss inv")
    text = text.replace(".subckt inv a y vdd vss", ".subckt inv a y vdd vss params: n=1")
    assert jitter.path_stages(text, "chain", "in", ["out"]) == 2


def test_no_path_through_a_supply():
    # in reaches vdd, and out hangs on an inverter that vss drives
    text = chain("X1 in a vdd vss inv\nX2 a vdd vdd vss inv\nX3 vss out vdd vss inv")
    with pytest.raises(jitter.JitterError, match="no path"):
        jitter.path_stages(text, "chain", "in", ["out"])


@pytest.mark.parametrize("text, match", [
    (chain("X1 in out vdd vss missing"), "lacks"),
    (chain("X1 in out vdd inv"), "ports"),
    (chain("X1 in out vdd vss inv").replace(".ends chain\n", ""), "never closed"),
    (chain("X1 in out a b vdd vss chain"), "calls itself"),
    ("+ vdd vss\n" + chain("X1 in out vdd vss inv"), "follows nothing"),
    (chain("Nn out in vss nmos_lvt"), "too few"),
])
def test_garbled_netlists_fail(text, match):
    with pytest.raises(jitter.JitterError, match=match):
        jitter.path_stages(text, "chain", "in", ["out"])


def test_an_unknown_subcircuit_or_net_fails():
    text = chain("X1 in out vdd vss inv")
    with pytest.raises(jitter.JitterError):
        jitter.path_stages(text, "other", "in", ["out"])
    with pytest.raises(jitter.JitterError):
        jitter.path_stages(text, "chain", "nowhere", ["out"])


def test_the_lane_netlists_give_the_paths_their_stages():
    # last serializer stage c4 to q, driver, receiver node to out: each on the data and the clock lane
    counts = jitter.stage_counts()
    assert counts == {"serializer_half_rate": 6, "tx_driver": 8, "rx_frontend": 4, "deskew_line": 41,
                      "clock_buffer": 41}
    assert jitter.random_jitter_ps(counts) == pytest.approx(0.5, abs=1e-9)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(jitter.JitterError, match="missing"):
        jitter.stage_counts(tmp_path)


def test_random_jitter_adds_as_the_root_of_the_stage_count():
    assert jitter.random_jitter_ps({"first": 16, "second": 9}) == pytest.approx(0.25, abs=1e-12)
    assert jitter.random_jitter_ps({"first": 4}) == pytest.approx(0.1, abs=1e-12)
    for garbled in ({}, {"first": 0}, {"first": 2.5}, {"first": True}):
        with pytest.raises(jitter.JitterError):
            jitter.random_jitter_ps(garbled)


def test_supply_jitter_follows_the_study_and_takes_the_larger_elsewhere():
    assert jitter.supply_jitter_ps("ss") == pytest.approx(0.0245 * 125.0)
    assert jitter.supply_jitter_ps("tt") == pytest.approx(0.0077 * 125.0)
    assert jitter.supply_jitter_ps("ff") == jitter.supply_jitter_ps("x3_ss_fast_rc") == jitter.supply_jitter_ps("ss")
    for garbled in ("", None, 3):
        with pytest.raises(jitter.JitterError):
            jitter.supply_jitter_ps(garbled)
