import numpy as np
import pytest

from arcplate import receiver

NETLIST = """.subckt inner in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=16
Np out in vdd vdd pmos_lvt l=20n
+ nfin=4
.ends inner

.subckt rx_frontend pad out vh vl cal vdd vss
Cc pad node 5f
Xinput node sense vdd vss inner
Nfb node sense vl vss nmos_lvt l=20n nfin=1
.ends rx_frontend

.subckt rx_bias_trim vm cal t0 vdd vss
Ntn0 vm vm sn0 vss nmos_lvt l=20n nfin=2
Nsn0 sn0 t0 vss vss nmos_lvt l=20n nfin=1
.ends rx_bias_trim

.subckt rx_bias vh vl cal t0 t1 t2 t3 t4 vdd vss
Nmn vm vm vss vss nmos_lvt l=20n nfin=9
Xtrim vm cal t0 vdd vss rx_bias_trim
Rht vdd vh 7k
.ends rx_bias
"""


def test_device_fins_follow_nested_subcircuits():
    assert receiver.device_fins("rx_frontend", NETLIST) == {
        "xinput.nn": 16, "xinput.np": 4, "nfb": 1}
    assert receiver.device_fins("rx_bias", NETLIST) == {"nmn": 9, "xtrim.ntn0": 2, "xtrim.nsn0": 1}


def test_device_without_fins_fails():
    broken = NETLIST.replace("nfin=9", "")
    with pytest.raises(receiver.ReceiverError):
        receiver.device_fins("rx_bias", broken)
    with pytest.raises(receiver.ReceiverError):
        receiver.device_fins("rx_missing", NETLIST)


def test_draws_cover_both_receivers_and_repeat():
    first = receiver.draws(7, NETLIST)
    assert set(first) == {"data", "clock"}
    assert list(first["data"]) == ["xfront.xinput.nn", "xfront.xinput.np", "xfront.nfb", "xbias.nmn",
                                   "xbias.xtrim.ntn0", "xbias.xtrim.nsn0"]
    assert first == receiver.draws(7, NETLIST)
    assert first["data"] != first["clock"]
    assert first != receiver.draws(8, NETLIST)


def test_trim_draws_come_after_both_receivers():
    without = NETLIST.replace("Xtrim vm cal t0 vdd vss rx_bias_trim\n", "")
    before = receiver.draws(7, without)
    after = receiver.draws(7, NETLIST)
    for name in receiver.RECEIVERS:
        for path, shift in before[name].items():
            assert after[name][path] == shift
    assert after["data"]["xbias.xtrim.ntn0"] != after["clock"]["xbias.xtrim.ntn0"]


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
    assert text.startswith(".subckt rx_frontend_probe pad out vh vl cal vdd vss node\n")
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


def test_code_levels_put_the_msb_on_t4():
    assert receiver.code_levels(16, 0.7) == [0.0, 0.0, 0.0, 0.0, 0.7]
    assert receiver.code_levels(11, 0.7) == [0.7, 0.7, 0.0, 0.7, 0.0]
    assert receiver.code_levels(0, 0.7) == [0.0] * 5
    for bad in (32, -1, 3.0, True, "16"):
        with pytest.raises(receiver.ReceiverError):
            receiver.code_levels(bad, 0.7)


def test_code_waves_hold_each_code():
    waves = receiver.code_waves(0.7, hold=1e-9)
    assert [line.split()[0] for line in waves] == ["vt0", "vt1", "vt2", "vt3", "vt4"]
    for bit, line in enumerate(waves):
        values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
        times, levels = values[0::2], values[1::2]
        for code in receiver.CODES:
            level = np.interp((code + 0.5) * 1e-9, times, levels)
            assert level == pytest.approx(0.7 * (code >> bit & 1))


def test_crossing_code_known_answer_and_direction():
    codes = np.arange(32)
    rising = (codes - 21.3) * 0.8e-3
    assert receiver.crossing_code(rising, 0.0, rising=True) == pytest.approx(21.3, abs=1e-9)
    falling = np.clip(0.35 - (codes - 9.6) * 0.05, 0.0, 0.7)
    assert receiver.crossing_code(falling, 0.35, rising=False) == pytest.approx(9.6, abs=1e-9)
    with pytest.raises(receiver.ReceiverError):
        receiver.crossing_code(rising, 0.0, rising=False)
    with pytest.raises(receiver.ReceiverError):
        receiver.crossing_code(falling, 0.35, rising=True)
    with pytest.raises(receiver.ReceiverError):
        receiver.crossing_code(np.abs(rising), 1e-3, rising=True)
    with pytest.raises(receiver.ReceiverError):
        receiver.crossing_code(rising[:-1], 0.0, rising=True)
    with pytest.raises(receiver.ReceiverError):
        receiver.crossing_code(rising + 1.0, 0.0, rising=True)


def test_settled_outputs_read_the_end_of_each_hold():
    hold = 1e-9
    time = np.linspace(0, 32 * hold, 32 * 200 + 1)
    code = np.floor(time / hold)
    data = 0.7 * (code < 13) + 0.001 * code
    other = 0.7 * (code < 20)
    outputs = receiver.settled_outputs(time, [data, other], hold=hold)
    assert outputs[0][12] == pytest.approx(0.712)
    assert outputs[0][13] == pytest.approx(0.013)
    assert receiver.crossing_code(outputs[1], 0.35, rising=False) == pytest.approx(19.5)
    with pytest.raises(receiver.ReceiverError):
        receiver.settled_outputs(time[:3000], [data[:3000]], hold=hold)
    with pytest.raises(receiver.ReceiverError):
        receiver.settled_outputs(time, [data[:-1]], hold=hold)


def test_read_levels_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(receiver.ReceiverError):
        receiver.read_levels(tmp_path / "absent.dat", 0.7)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0.3 0.1 0.36\nnot numbers\n")
    with pytest.raises(receiver.ReceiverError):
        receiver.read_levels(garbled, 0.7)
    short = tmp_path / "short.dat"
    short.write_text("0.30 0.1 0.36 0.30\n0.31 0.2 0.36 0.30\n")
    with pytest.raises(receiver.ReceiverError):
        receiver.read_levels(short, 0.7)


def test_read_levels_known_offsets_in_both_orders(tmp_path):
    for first, second in ((0.3371, 0.3304), (0.3304, 0.3371)):
        node, outs, vhs, vls = synthetic_sweep([first, second], vh=0.365, vl=0.305)
        columns = [node]
        for out, vh, vl in zip(outs, vhs, vls):
            columns += [out, vh, vl]
        path = tmp_path / "sweep.dat"
        np.savetxt(path, np.column_stack(columns))
        levels = receiver.read_levels(path, 0.7)
        assert levels["data"][0] == pytest.approx(first, abs=5e-5)
        assert levels["clock"][0] == pytest.approx(second, abs=5e-5)


def test_trim_deck_sweeps_every_code_once():
    deck, supply = receiver.trim_deck("tt", 3, receiver.netlist())
    assert supply == pytest.approx(0.7)
    assert deck.count("dc vnode") == len(receiver.CODES)
    assert "vcal cal 0 0.0000" in deck
    assert "alter @n.xdata.xbias.xtrim.ntn4[delvtrand]" in deck
    calibration, tstop = receiver.calibration_deck("tt", 3, receiver.netlist())
    assert "vcal cal 0 0.7000" in calibration
    assert tstop == pytest.approx(32 * receiver.CODE_HOLD)


def test_release_draws_come_last_and_retired_switches_keep_their_place():
    old = NETLIST.replace("Nsn0 sn0 t0 vss vss nmos_lvt l=20n nfin=1\n",
                          "Nsn0 sn0 t0 vss vss nmos_lvt l=20n nfin=1\n"
                          "Ncaln calb cal vss vss nmos_lvt l=20n nfin=1\n"
                          "Ncalp calb cal vdd vdd pmos_lvt l=20n nfin=1\n"
                          "Nht ht cal vdd vdd pmos_lvt l=20n nfin=32\n"
                          "Nlb lb calb vss vss nmos_lvt l=20n nfin=24\n")
    new = NETLIST.replace("Nfb node sense vl vss nmos_lvt l=20n nfin=1\n",
                          "Nfb node sense vl vss nmos_lvt l=20n nfin=1\n"
                          "Nrelease node release vl vss nmos_lvt l=20n nfin=1\n"
                          "Nrailn railn calb vl vss nmos_lvt l=20n nfin=64\n")
    before = receiver.draws(11, old)
    after = receiver.draws(11, new)
    for name in receiver.RECEIVERS:
        assert "xfront.nrelease" in after[name] and "xfront.nrailn" in after[name]
        assert not any(path.startswith(receiver.RETIRED_DRAWS) for path in after[name])
        for path, shift in after[name].items():
            if path in before[name]:
                assert shift == before[name][path]
    # without the retired draws the clock receiver's trim would take the data receiver's last ones
    assert after["clock"]["xbias.xtrim.ntn0"] == before["clock"]["xbias.xtrim.ntn0"]
    assert after["data"]["xfront.nrelease"] != after["clock"]["xfront.nrelease"]


def test_trim_deck_takes_the_codes_given():
    deck, supply = receiver.trim_deck("tt", 3, NETLIST.replace(
        ".subckt rx_bias vh vl cal t0", ".subckt rx_bias vh vl t0").replace(
        "Xtrim vm cal t0 vdd vss rx_bias_trim", "Xtrim vm t0 vdd vss rx_bias_trim"), codes=[0, 7, 31])
    assert [line for line in deck.splitlines() if line.startswith("wrdata")] == [
        line for code in (0, 7, 31) for line in deck.splitlines() if line.startswith(f"wrdata trim_{code}.dat")]
    assert deck.count("\ndc vnode") == 3
    with pytest.raises(receiver.ReceiverError):
        receiver.trim_deck("tt", 3, NETLIST, codes=[32])


def test_stepped_codes_set_each_code_at_its_step():
    codes = [16, 17, 18, 20, 24, 0, 31]
    lines = receiver.stepped_codes(codes, 0.7)
    assert lines[0] == "vstep step 0 0"
    expressions = {line.split()[0][1:]: line.split("v=", 1)[1] for line in lines[1:]}
    for step, code in enumerate(codes):
        for bit in range(5):
            # the source's expression with v(step) at this step
            level = eval(expressions[f"t{bit}"].replace("v(step)", str(step)), {"abs": abs, "max": max})
            assert level == pytest.approx(0.7 * (code >> bit & 1))
    # a quarter of the way from 16 to 17 bit 0 stands at a quarter of the supply, and from 0 to 31 every bit
    between = {bit: eval(expressions[f"t{bit}"].replace("v(step)", "0.25"), {"abs": abs, "max": max}) for bit in range(5)}
    assert between[0] == pytest.approx(0.175) and between[4] == pytest.approx(0.7)
    last = {bit: eval(expressions[f"t{bit}"].replace("v(step)", "5.75"), {"abs": abs, "max": max}) for bit in range(5)}
    assert all(level == pytest.approx(0.7 * 0.75) for level in last.values())


def code_table(path, vh_mv, vl_mv, codes=None):
    codes = np.arange(32) if codes is None else codes
    columns = [codes]
    for vh, vl in zip(vh_mv, vl_mv):
        columns += [np.asarray(vh) * 1e-3, np.asarray(vl) * 1e-3]
    np.savetxt(path, np.column_stack(columns))


def test_hold_tap_reads_the_pair_and_fails_without_it():
    text = "Rmidh vh mid {20.28k*rscale}\nRmidl mid vl {19.72k*rscale}\n"
    assert receiver.hold_tap(text) == pytest.approx(19.72 / 40.0)
    # swapped values move the tap above the middle
    swapped = "Rmidh vh mid {19.72k*rscale}\nRmidl mid vl {20.28k*rscale}\n"
    assert receiver.hold_tap(swapped) == pytest.approx(20.28 / 40.0)
    assert receiver.hold_tap() == pytest.approx(19.72 / 40.0)
    for broken in ("Rmidh vh mid {20.28k*rscale}\n", text + "Rmidl mid vl {1k*rscale}\n",
                   "Rmidh vh mid 20.28k\nRmidl mid vl {19.72k*rscale}\n"):
        with pytest.raises(receiver.ReceiverError):
            receiver.hold_tap(broken)


def test_read_code_sweep_known_offsets_in_both_orders(tmp_path):
    codes = np.arange(32)
    # the middle of vh and vl falls 0.9 mV a code, from 341 mV at code 16 for one receiver and 338 for the other
    middles = {"first": 341.0 - 0.9 * (codes - 16), "second": 338.0 - 0.9 * (codes - 16)}
    for order in ((("data", "first"), ("clock", "second")), (("data", "second"), ("clock", "first"))):
        code_table(tmp_path / "codes.dat", [middles[name] + 14 for _, name in order],
                   [middles[name] - 14 for _, name in order])
        found = receiver.read_code_sweep(tmp_path / "codes.dat", {"data": 0.335, "clock": 0.335}, 0.25)
        for receiver_name, name in order:
            expected = 335.0 - middles[name]
            assert np.array(found[receiver_name]["offsets"]) * 1e3 == pytest.approx(expected, abs=1e-6)
            # a quarter of the 28 mV from vl up
            assert np.array(found[receiver_name]["held"]) * 1e3 == pytest.approx(middles[name] - 7, abs=1e-6)


def test_read_code_sweep_missing_short_stepped_or_garbled_fails(tmp_path):
    with pytest.raises(receiver.ReceiverError):
        receiver.read_code_sweep(tmp_path / "absent.dat", {"data": 0.3, "clock": 0.3}, 0.5)
    flat = [np.full(32, 340.0)] * 2
    code_table(tmp_path / "short.dat", flat, flat)
    with pytest.raises(receiver.ReceiverError):
        receiver.read_code_sweep(tmp_path / "short.dat", {"data": 0.3, "clock": 0.3}, 1.5)
    lines = (tmp_path / "short.dat").read_text().splitlines()
    (tmp_path / "short.dat").write_text("\n".join(lines[:31]) + "\n")
    with pytest.raises(receiver.ReceiverError):
        receiver.read_code_sweep(tmp_path / "short.dat", {"data": 0.3, "clock": 0.3}, 0.5)
    halves = [np.full(32, 340.0)] * 2
    code_table(tmp_path / "halves.dat", halves, halves, codes=np.arange(32) / 2)
    with pytest.raises(receiver.ReceiverError):
        receiver.read_code_sweep(tmp_path / "halves.dat", {"data": 0.3, "clock": 0.3}, 0.5)
    (tmp_path / "garbled.dat").write_text("\n".join(lines[:5] + ["0 nan"] + lines[6:]) + "\n")
    with pytest.raises(receiver.ReceiverError):
        receiver.read_code_sweep(tmp_path / "garbled.dat", {"data": 0.3, "clock": 0.3}, 0.5)


def test_code_sweep_deck_forces_each_seed_at_its_own_threshold():
    text = receiver.netlist()
    cases = {"3": receiver.draws(3, text), "61": receiver.draws(61, text)}
    thresholds = {"3": {"data": 0.3251, "clock": 0.3302}, "61": {"data": 0.3274, "clock": 0.3219}}
    deck = receiver.code_sweep_deck("ss", cases, thresholds, text)
    assert deck.count("dc vstep 0 31 1") == 2
    assert "alter vforce_data dc=0.3274000" in deck and "alter vforce_clock dc=0.3302000" in deck
    path = "xbias.xtrim.ntn4"
    shift = f"{cases['61']['clock'][path]:.6e}"
    assert f"alter @n.xclock.{path}[delvtrand]={shift}" in deck
    assert "xdata node_data out_data callow" in deck and "xheld" not in deck
