import numpy as np
import pytest

from arcplate import receiver

NETLIST = """.subckt inner in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=16
Np out in vdd vdd pmos_lvt l=20n
+ nfin=4
.ends inner

.subckt rx_frontend pad out vh vl vdd vss
Cc pad node 5f
Xinput node sense vdd vss inner
Nfb node sense vl vss nmos_lvt l=20n nfin=1
.ends rx_frontend

.subckt rx_bias vh vl vdd vss
Nmn vm vm vss vss nmos_lvt l=20n nfin=9
Rht vdd vh 7k
.ends rx_bias
"""


def test_device_fins_follow_nested_subcircuits():
    assert receiver.device_fins("rx_frontend", NETLIST) == {
        "xinput.nn": 16, "xinput.np": 4, "nfb": 1}
    assert receiver.device_fins("rx_bias", NETLIST) == {"nmn": 9}


def test_device_without_fins_fails():
    broken = NETLIST.replace("nfin=9", "")
    with pytest.raises(receiver.ReceiverError):
        receiver.device_fins("rx_bias", broken)
    with pytest.raises(receiver.ReceiverError):
        receiver.device_fins("rx_missing", NETLIST)


def test_draws_cover_both_receivers_and_repeat():
    first = receiver.draws(7, NETLIST)
    assert set(first) == {"data", "clock"}
    assert list(first["data"]) == ["xfront.xinput.nn", "xfront.xinput.np", "xfront.nfb", "xbias.nmn"]
    assert first == receiver.draws(7, NETLIST)
    assert first["data"] != first["clock"]
    assert first != receiver.draws(8, NETLIST)


def test_draw_sigma_falls_with_root_of_fins():
    samples = [receiver.draws(seed, NETLIST)["clock"] for seed in range(2000)]
    for path, nfin in (("xfront.nfb", 1), ("xfront.xinput.np", 4), ("xfront.xinput.nn", 16),
                       ("xbias.nmn", 9)):
        sigma = np.std([sample[path] for sample in samples])
        assert sigma == pytest.approx(15e-3 / np.sqrt(nfin), rel=0.06)


def test_alter_lines_name_devices_inside_instances():
    lines = receiver.alter_lines({"xfront.xinput.nn": 0.0125, "xbias.nmn": -2e-3}, "xlane.xrx")
    assert lines == ["alter @n.xlane.xrx.xfront.xinput.nn[delvtrand]=1.250000e-02",
                     "alter @n.xlane.xrx.xbias.nmn[delvtrand]=-2.000000e-03"]
    assert receiver.alter_lines({"xfront.nfb": 1e-3}, "")[0].startswith("alter @n.xfront.nfb[")
    assert receiver.device_name("nn") == "nn"
    with pytest.raises(receiver.ReceiverError):
        receiver.alter_lines({"xfront.nfb": float("nan")}, "x1")


def test_probe_frontend_brings_out_the_node():
    text = receiver.probe_frontend(NETLIST)
    assert text.startswith(".subckt rx_frontend_probe pad out vh vl vdd vss node\n")
    assert "Xinput node sense vdd vss inner" in text
    with pytest.raises(receiver.ReceiverError):
        receiver.probe_frontend(NETLIST.replace("node", "coupled"))


def synthetic_sweep(trips, vh, vl, supply=0.7):
    node = np.linspace(0.29, 0.41, 241)
    outs = np.array([supply / 2 * (1 + np.tanh((node - trip) / 4e-3)) for trip in trips])
    return node, outs, np.full_like(outs, vh), np.full_like(outs, vl)


def test_offsets_from_sweep_known_values_and_sign():
    node, outs, vhs, vls = synthetic_sweep([0.3371, 0.3304], vh=0.365, vl=0.305)
    offsets = receiver.offsets_from_sweep(node, outs, vhs, vls, 0.7)
    assert offsets == pytest.approx([2.1e-3, -4.6e-3], abs=5e-5)
    levels = receiver.sweep_levels(node, outs, vhs, vls, 0.7)
    assert levels[0] == pytest.approx([0.3371, 0.365, 0.305], abs=5e-5)


def test_sweep_without_single_rising_threshold_fails():
    node, outs, vhs, vls = synthetic_sweep([0.335], vh=0.365, vl=0.305)
    with pytest.raises(receiver.ReceiverError):
        receiver.offsets_from_sweep(node, np.zeros_like(outs), vhs, vls, 0.7)
    with pytest.raises(receiver.ReceiverError):
        receiver.offsets_from_sweep(node, outs[:, ::-1], vhs, vls, 0.7)
    with pytest.raises(receiver.ReceiverError):
        receiver.offsets_from_sweep(node, outs[:, :-3], vhs, vls, 0.7)


def test_first_lane_seed_needs_both_offsets():
    offsets = {5: {"data": 3e-3, "clock": 1e-3}, 2: {"data": -1e-3, "clock": 4e-3},
               9: {"data": -2.5e-3, "clock": 2.1e-3}, 1: {"data": 3e-3, "clock": -3e-3}}
    assert receiver.first_lane_seed(offsets, 2e-3) == 9
    assert receiver.first_lane_seed(offsets, 3e-3) == 1
    with pytest.raises(receiver.ReceiverError):
        receiver.first_lane_seed(offsets, 5e-3)
    with pytest.raises(receiver.ReceiverError):
        receiver.first_lane_seed(offsets, 0.0)


def test_edge_times_of_a_slow_rise_and_fast_fall():
    t = np.arange(0, 2.2e-9, 1e-12)
    supply = 0.7
    rise = np.clip((t - 0.25e-9) / 100e-12, 0, 1)
    fall = np.clip((t - 1.25e-9) / 50e-12, 0, 1)
    far = supply * (rise - fall)
    found = receiver.edge_times(t, far, supply, 0.2e-9, 1.2e-9)
    assert found["rise"] == pytest.approx(60e-12, abs=0.5e-12)
    assert found["fall"] == pytest.approx(30e-12, abs=0.5e-12)


def test_edge_times_without_full_swing_fails():
    t = np.arange(0, 2.2e-9, 1e-12)
    far = 0.5 * 0.7 * np.clip((t - 0.25e-9) / 100e-12, 0, 1)
    with pytest.raises(receiver.ReceiverError):
        receiver.edge_times(t, far, 0.7, 0.2e-9, 1.2e-9)


def test_alter_reaches_devices_two_levels_down(tmp_path):
    from arcplate import spice
    deck = f"""alter inside subcircuits
{spice.header_for("tt")}{spice.ESTIMATE_PARAMS}
.subckt pair dn dp vdd vss
Nn dn vdd vss vss nmos_lvt l=20n nfin=1
Np dp vss vdd vdd pmos_lvt l=20n nfin=1
.ends pair
.subckt outer dn dp vdd vss
xfront dn dp vdd vss pair
.ends outer
vdd vdd 0 0.35
vn dn 0 0.35
vp dp 0 0
xlane dn dp vdd 0 outer
.control
op
let before_n = -i(vn)
let before_p = i(vp)
print before_n before_p
{chr(10).join(receiver.alter_lines({"xfront.nn": 0.015, "xfront.np": 0.015}, "xlane"))}
op
let after_n = -i(vn)
let after_p = i(vp)
print after_n after_p
quit 0
.endc
.end
"""
    found = spice.measures(spice.run(deck, tmp_path, "alter", timeout=120),
                           ["before_n", "after_n", "before_p", "after_p"])
    # a positive delvtrand raises the current of both device types
    assert found["after_n"] > 1.1 * found["before_n"] > 0
    assert found["after_p"] > 1.1 * found["before_p"] > 0
