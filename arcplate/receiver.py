"""Latching receiver: mismatch draws, input-referred offsets, coupling ratio and far-pad edges.

An input-referred offset is the receiver's switching threshold minus the middle
of its own VH and VL. A positive offset sits above the middle, so a held one
keeps h - offset of margin and a held zero h + offset.
"""

import re
from pathlib import Path

import numpy as np

from arcplate import edges, spice

SIGMA_ONE_FIN = 15e-3
RECEIVERS = ("data", "clock")
INSTANCES = (("xfront", "rx_frontend"), ("xbias", "rx_bias"))
# the trim cell draws after every other device of both receivers, and the release
# one-shot after that, so that earlier draws do not depend on what later cells hold
LATE_DRAWS = ("xbias.xtrim.", "xfront.ncal")
LAST_DRAWS = ("xfront.nrail", "xfront.ninvert", "xfront.nlate", "xfront.nrelease")
# the trim cell's former divider switches still take their draws at the end of the
# late group, so that every seed keeps the offsets it had before they were removed
RETIRED_DRAWS = ("xbias.xtrim.ncaln", "xbias.xtrim.ncalp", "xbias.xtrim.nht", "xbias.xtrim.nlb")
CODES = tuple(range(32))
CODE_BITS = 5
UNTRIMMED_CODE = 16
SEEDS = tuple(range(1, 65))
NODE = "node"

# first of SEEDS whose data and clock offsets both reach one sigma of the 128
# offsets of SEEDS, searched once at tt (sigma 1.96 mV; seed 3 gives -7.48 mV on
# data and +3.88 mV on clock) and kept for every corner
LANE_SEED = 3

# largest offset magnitude that rx_mismatch found over the three corners (7.7 mV
# at ff), rounded up. rx_supply gives it to one receiver with the sign that
# narrows the held one and to the other with the sign that narrows the held zero
WORST_OFFSET = 8.0e-3

# next stage of either receiver: the 2n/2p input buffer of deskew_line and clock_buffer
LOAD = """.subckt receiver_load in vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Np out in vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Cwout out vss {wire}
Cnext out vss 0.5f
.ends receiver_load
"""


class ReceiverError(RuntimeError):
    pass


def subcircuits(text):
    """Every .subckt in a netlist: name -> (ports, element lines), continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    current = None
    for raw in joined.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def device_fins(cell, text=None):
    """Device paths inside one instance of cell, in netlist order, with their fin counts."""
    library = subcircuits(text if text is not None else netlist())
    if cell not in library:
        raise ReceiverError(f"no subcircuit {cell} in the netlist")
    fins = {}

    def walk(name, path):
        for line in library[name][1]:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "n":
                found = re.search(r"\bnfin\s*=\s*(\d+)\b", line, re.IGNORECASE)
                if not found:
                    raise ReceiverError(f"{name}: device {words[0]} has no integer nfin")
                fins[path + words[0].lower()] = int(found.group(1))
            elif kind == "x":
                child = [word for word in words[1:] if "=" not in word][-1].lower()
                if child in library:
                    walk(child, path + words[0].lower() + ".")

    walk(cell, "")
    if not fins:
        raise ReceiverError(f"{cell} holds no device")
    return fins


def netlist():
    return spice.cells_netlist(["rx_frontend", "rx_bias"])


def draws(seed, text=None):
    """Threshold shifts of every device of both receivers, sigma 15 mV over the root of nfin."""
    rng = np.random.default_rng(seed)
    text = text if text is not None else netlist()
    fins = {}
    for instance, cell in INSTANCES:
        fins.update({f"{instance}.{path}": nfin for path, nfin in device_fins(cell, text).items()})
    late = [path for path in fins if path.startswith(LATE_DRAWS)]
    last = [path for path in fins if path.startswith(LAST_DRAWS)]
    early = [path for path in fins if path not in late and path not in last]
    result = {receiver: {} for receiver in RECEIVERS}
    retired = [path for path in RETIRED_DRAWS if path not in fins]
    for group in (early, late + retired, last):
        for receiver in RECEIVERS:
            for path in group:
                shift = rng.standard_normal()
                if path in fins:
                    result[receiver][path] = SIGMA_ONE_FIN / np.sqrt(fins[path]) * shift
    return {receiver: {path: shifts[path] for path in fins} for receiver, shifts in result.items()}


def zero_draws(text=None):
    """Draws of a receiver pair without mismatch, to undo an earlier alter."""
    return {receiver: dict.fromkeys(shifts, 0.0) for receiver, shifts in draws(0, text).items()}


def run_name(seed):
    return "nominal" if seed is None else str(seed)


def device_name(path, prefix=""):
    """ngspice's flattened name of a device inside subcircuits (n.xlane.xrx.xfront.nfbn)."""
    full = ".".join(part for part in (prefix, path) if part).lower()
    if "." not in full:
        return full
    return f"{full.rsplit('.', 1)[1][0]}.{full}"


def alter_lines(device_draws, prefix):
    """Control lines that set delvtrand of each device below an instance path."""
    lines = []
    for path, shift in device_draws.items():
        if not np.isfinite(shift):
            raise ReceiverError(f"draw for {path} is not finite")
        lines.append(f"alter @{device_name(path, prefix)}[delvtrand]={shift:.6e}")
    return lines


def probe_frontend(text=None):
    """rx_frontend with its coupled node brought out as an eighth port, same device names."""
    text = text if text is not None else netlist()
    found = re.search(r"^\.subckt\s+rx_frontend\s+pad out vh vl cal vdd vss\s*$(.*?)^\.ends\b[^\n]*",
                      text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found or not re.search(rf"\s{NODE}\s", found.group(1)):
        raise ReceiverError(f"rx_frontend with ports pad out vh vl cal vdd vss and a net {NODE} not found")
    return f".subckt rx_frontend_probe pad out vh vl cal vdd vss {NODE}{found.group(1)}.ends rx_frontend_probe\n"


def offsets_deck(corner, cases, text=None):
    """One pair of receivers with their node forced by a swept source, altered case by case.

    cases maps a name to draws of the pair, as draws() returns them.
    """
    text = text if text is not None else netlist()
    lines = ["receiver input-referred offsets", spice.header_for(corner), spice.ESTIMATE_PARAMS,
             text, probe_frontend(text), LOAD,
             ".subckt offset_receiver node out vdd vss",
             "xbias vh vl vss vss vss vss vdd vdd vss rx_bias",
             "xfront vss out vh vl vss vdd vss node rx_frontend_probe",
             "xload out vdd vss receiver_load",
             ".ends offset_receiver",
             "vdd vdd 0 {vdd}",
             "vnode node 0 0"]
    vectors = []
    for receiver in RECEIVERS:
        name = f"x{receiver}"
        lines.append(f"{name} node out_{receiver} vdd 0 offset_receiver")
        vectors += [f"v(out_{receiver})", f"v({name}.vh)", f"v({name}.vl)"]
    supply = spice.corner_supplies(corner)["vdd"]
    low, high = supply / 2 - 0.06, supply / 2 + 0.06

    # one sweep a case in the same session; a sweep over many receivers at once
    # converges far more slowly, because some receiver is always in its steep region
    control = [".control", "set wr_singlescale", "option numdgt=7"]
    for name, drawn in cases.items():
        for receiver in RECEIVERS:
            control += alter_lines(drawn[receiver], f"x{receiver}")
        control += [f"dc vnode {low:.4f} {high:.4f} 0.5m",
                    f"wrdata offsets_{name}.dat {' '.join(vectors)}"]
    lines += control + ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines), supply


def sweep_levels(node, outs, vhs, vls, supply):
    """Threshold (out = supply / 2 on a rising node sweep), vh and vl of each receiver swept."""
    node = np.asarray(node, dtype=float)
    outs = np.atleast_2d(np.asarray(outs, dtype=float))
    vhs = np.atleast_2d(np.asarray(vhs, dtype=float))
    vls = np.atleast_2d(np.asarray(vls, dtype=float))
    if not outs.shape == vhs.shape == vls.shape or outs.shape[1] != node.size:
        raise ReceiverError(f"sweep shapes differ: node {node.shape}, out {outs.shape}, "
                            f"vh {vhs.shape}, vl {vls.shape}")
    result = []
    for out, vh, vl in zip(outs, vhs, vls):
        trips = edges.crossings(node, out, supply / 2, "both")
        if trips.size != 1:
            raise ReceiverError(f"{trips.size} threshold crossings in the node sweep, expected 1")
        if out[-1] < out[0]:
            raise ReceiverError("out falls as the node rises")
        result.append((trips[0], np.interp(trips[0], node, vh), np.interp(trips[0], node, vl)))
    return np.array(result)


def offsets_from_sweep(node, outs, vhs, vls, supply):
    """Threshold minus the middle of vh and vl, for each receiver swept."""
    levels = sweep_levels(node, outs, vhs, vls, supply)
    return levels[:, 0] - (levels[:, 1] + levels[:, 2]) / 2


def read_columns(path, count):
    """A written table of a scale column and count vectors."""
    path = Path(path)
    if not path.exists():
        raise ReceiverError(f"{path} was not written")
    try:
        data = np.loadtxt(path)
    except ValueError as err:
        raise ReceiverError(f"{path}: {err}") from err
    if data.ndim != 2 or data.shape[1] != count + 1:
        raise ReceiverError(f"{path}: {data.shape}, expected {count + 1} columns")
    return data


def read_levels(path, supply):
    """{receiver: (threshold, vh, vl)} from one written node sweep of both receivers."""
    data = read_columns(path, 3 * len(RECEIVERS))
    columns = data[:, 1:].T.reshape(len(RECEIVERS), 3, data.shape[0])
    levels = sweep_levels(data[:, 0], columns[:, 0], columns[:, 1], columns[:, 2], supply)
    return {receiver: tuple(float(v) for v in row) for receiver, row in zip(RECEIVERS, levels)}


def case_levels(corner, folder, cases, text=None):
    """{case: {receiver: (threshold, vh, vl)}} in volts, for cases as offsets_deck takes them."""
    deck, supply = offsets_deck(corner, cases, text)
    folder = Path(folder)
    spice.run(deck, folder, "offsets", timeout=1800)
    return {name: read_levels(folder / f"offsets_{name}.dat", supply) for name in cases}


def seed_levels(corner, folder, seeds=SEEDS, text=None):
    """{seed: {receiver: (threshold, vh, vl)}} in volts; seed None is the receiver without mismatch."""
    text = text if text is not None else netlist()
    cases = {run_name(seed): draws(seed, text) if seed is not None else zero_draws(text)
             for seed in seeds}
    levels = case_levels(corner, folder, cases, text)
    return {seed: levels[run_name(seed)] for seed in seeds}


def seed_offsets(corner, folder, seeds=SEEDS, text=None):
    """Offsets of both receivers for each seed: {seed: {"data": volts, "clock": volts}}."""
    levels = seed_levels(corner, folder, seeds, text)
    return {seed: {receiver: trip - (vh + vl) / 2 for receiver, (trip, vh, vl) in pair.items()}
            for seed, pair in levels.items()}


def input_offsets(corner, folder, seed):
    """Input-referred offsets of the data and clock receivers for one seed, in volts."""
    return seed_offsets(corner, folder, [seed])[seed]


def code_levels(code, supply):
    """Levels of t0 to t4 for a trim code, t4 the MSB."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CODES:
        raise ReceiverError(f"trim code {code!r} is not one of 0 to {CODES[-1]}")
    return [supply if code >> bit & 1 else 0.0 for bit in range(CODE_BITS)]


def trim_sources(code, supply, cal=False):
    """Sources of cal and the code, shared by both receivers of a deck."""
    return [f"vcal cal 0 {supply if cal else 0.0:.4f}"] + [
        f"vt{bit} t{bit} 0 {level:.4f}" for bit, level in enumerate(code_levels(code, supply))]


def code_alters(code, supply):
    return [f"alter vt{bit} dc={level:.4f}" for bit, level in enumerate(code_levels(code, supply))]


def trim_deck(corner, seed, text=None, codes=CODES):
    """Both receivers of one seed with their node swept, once for each trim code given."""
    text = text if text is not None else netlist()
    supply = spice.corner_supplies(corner)["vdd"]
    lines = ["receiver offsets over the trim codes", spice.header_for(corner), spice.ESTIMATE_PARAMS,
             text, probe_frontend(text), LOAD,
             ".subckt trim_receiver node out cal t0 t1 t2 t3 t4 vdd vss",
             "xbias vh vl t0 t1 t2 t3 t4 vdd vss rx_bias",
             "xfront vss out vh vl vss vdd vss node rx_frontend_probe",
             "xload out vdd vss receiver_load",
             ".ends trim_receiver",
             "vdd vdd 0 {vdd}",
             "vnode node 0 0", *trim_sources(0, supply)]
    vectors = []
    for receiver in RECEIVERS:
        name = f"x{receiver}"
        lines.append(f"{name} node out_{receiver} cal t0 t1 t2 t3 t4 vdd 0 trim_receiver")
        vectors += [f"v(out_{receiver})", f"v({name}.vh)", f"v({name}.vl)"]
    low, high = supply / 2 - 0.06, supply / 2 + 0.06
    drawn = draws(seed, text) if seed is not None else zero_draws(text)
    control = [".control", "set wr_singlescale", "option numdgt=7"]
    for receiver in RECEIVERS:
        control += alter_lines(drawn[receiver], f"x{receiver}")
    for code in codes:
        control += code_alters(code, supply)
        control += [f"dc vnode {low:.4f} {high:.4f} 0.5m",
                    f"wrdata trim_{code}.dat {' '.join(vectors)}", "destroy all"]
    lines += control + ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines), supply


def trim_offsets(corner, folder, seed, text=None, codes=CODES):
    """Offsets of both receivers at the codes given, 0 to 31 unless told: {"data": [volts], "clock": [volts]}."""
    codes = list(codes)
    if not codes:
        raise ReceiverError("no trim code to measure")
    deck, supply = trim_deck(corner, seed, text, codes)
    folder = Path(folder)
    spice.run(deck, folder, "trim", timeout=1800)
    result = {receiver: [] for receiver in RECEIVERS}
    for code in codes:
        levels = read_levels(folder / f"trim_{code}.dat", supply)
        for receiver, (trip, vh, vl) in levels.items():
            result[receiver].append(trip - (vh + vl) / 2)
    return result


# A code is held as long as the logic holds it, six words to settle and two to
# read. vm follows a code step over nanoseconds, so a hold of 4 ns read up to
# a third of a code late and left some receivers a whole step further off.
CODE_HOLD = 8e-9
CODE_RAMP = 20e-12


def code_waves(supply, hold=CODE_HOLD):
    """PWL sources of t0 to t4 that step through codes 0 to 31, one every hold."""
    lines = []
    for bit in range(CODE_BITS):
        points = [(0.0, code_levels(0, supply)[bit])]
        for code in CODES[1:]:
            before, after = code_levels(code - 1, supply)[bit], code_levels(code, supply)[bit]
            if before != after:
                points += [(code * hold, before), (code * hold + CODE_RAMP, after)]
        lines.append(f"vt{bit} t{bit} 0 pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")")
    return lines


def calibration_deck(corner, seed, text=None, hold=CODE_HOLD):
    """Both receivers with cal high and the pad held, the code stepped through 0 to 31."""
    text = text if text is not None else netlist()
    supply = spice.corner_supplies(corner)["vdd"]
    lines = ["receiver outputs in calibration", spice.header_for(corner), spice.ESTIMATE_PARAMS,
             text, LOAD,
             ".subckt calibration_receiver pad out cal t0 t1 t2 t3 t4 vdd vss",
             "xbias vh vl t0 t1 t2 t3 t4 vdd vss rx_bias",
             "xfront pad out vh vl cal vdd vss rx_frontend",
             "xload out vdd vss receiver_load",
             ".ends calibration_receiver",
             "vdd vdd 0 {vdd}",
             "vpad pad 0 0", f"vcal cal 0 {supply:.4f}", *code_waves(supply, hold)]
    for receiver in RECEIVERS:
        lines.append(f"x{receiver} pad out_{receiver} cal t0 t1 t2 t3 t4 vdd 0 calibration_receiver")
    drawn = draws(seed, text) if seed is not None else zero_draws(text)
    control = [".control", "set wr_singlescale", "option numdgt=7"]
    for receiver in RECEIVERS:
        control += alter_lines(drawn[receiver], f"x{receiver}")
    tstop = len(CODES) * hold
    control += [f"tran {hold / 100:.4e} {tstop:.4e} 0 {hold / 40:.4e}",
                "wrdata calibration.dat " + " ".join(f"v(out_{receiver})" for receiver in RECEIVERS),
                "let tran_end = time[length(time)-1]", "print tran_end"]
    lines += control + ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines), tstop


def settled_outputs(time, outputs, hold=CODE_HOLD):
    """Each output at the end of every code's hold, just before the next step."""
    time = np.asarray(time, dtype=float)
    outputs = np.atleast_2d(np.asarray(outputs, dtype=float))
    if outputs.shape[1] != time.size or time.size < 2:
        raise ReceiverError(f"{outputs.shape} outputs against {time.size} time points")
    ends = (np.asarray(CODES) + 1) * hold - hold / 100
    if time[0] > 0 or time[-1] < ends[-1]:
        raise ReceiverError(f"the run covers {time[0]:.3e} to {time[-1]:.3e} s, not every code")
    return [np.interp(ends, time, out).tolist() for out in outputs]


def calibration_outputs(corner, folder, seed, text=None):
    """Settled output of both receivers with cal high at codes 0 to 31: {"data": [volts], ...}.

    The output is high at the codes where the threshold lies below the middle
    of vh and vl, where the offset is negative.
    """
    deck, tstop = calibration_deck(corner, seed, text)
    folder = Path(folder)
    spice.run(deck, folder, "calibration", tstop=tstop, timeout=600)
    data = read_columns(folder / "calibration.dat", len(RECEIVERS))
    return dict(zip(RECEIVERS, settled_outputs(data[:, 0], data[:, 1:].T)))


def crossing_code(values, level, rising):
    """Fractional code where values, one a code, cross level once in the given direction."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(CODES),) or not np.isfinite(values).all():
        raise ReceiverError(f"{values.shape} values, expected {len(CODES)} finite ones")
    trips = edges.crossings(np.asarray(CODES, dtype=float), values, level, "both")
    if trips.size != 1:
        raise ReceiverError(f"{trips.size} crossings of {level} over the codes, expected 1")
    if (values[-1] > values[0]) != rising:
        raise ReceiverError(f"values {'fall' if rising else 'rise'} over the codes")
    return float(trips[0])


def first_lane_seed(offsets, sigma):
    """First seed, in the order given, whose offsets all reach sigma in magnitude."""
    if not sigma > 0:
        raise ReceiverError(f"sigma {sigma} is not positive")
    for seed, values in offsets.items():
        if all(abs(values[receiver]) >= sigma for receiver in RECEIVERS):
            return seed
    raise ReceiverError("no seed has both offsets at one sigma")


def coupling_deck(corner, text=None):
    """Node over pad at 20 GHz around the held one, with the node's DC set through a choke."""
    text = text if text is not None else netlist()
    return "\n".join([
        "receiver coupling ratio", spice.header_for(corner), spice.ESTIMATE_PARAMS, text,
        probe_frontend(text), LOAD,
        "vdd vdd 0 {vdd}",
        "vpad src 0 dc 0 ac 1",
        "rpad src pad 50",
        "xbias vh vl 0 0 0 0 vdd vdd 0 rx_bias",
        "xfront pad out vh vl 0 vdd 0 node rx_frontend_probe",
        "xload out vdd 0 receiver_load",
        "lchoke node vh 1",
        ".control", "ac lin 1 20g 20g",
        "let alpha = abs(v(node)/v(pad))", "print alpha", "quit 0", ".endc", ".end", ""])


def coupling_ratio(corner, folder):
    """alpha, the share of a fast pad step that reaches the node, feedback left out."""
    log = spice.run(coupling_deck(corner), folder, "alpha", timeout=300)
    return spice.measures(log, ["alpha"])["alpha"]


def far_pad_deck(corner, tstop, text=None):
    from channel import generate
    text = text if text is not None else spice.cells_netlist(["tx_driver", "rx_frontend", "rx_bias"])
    geometry = "adej={{{0}*ajunc}} asej={{{0}*ajunc}} pdej={{{0}*pjunc}} psej={{{0}*pjunc}}"
    lines = ["far pad edges, strong driver on the 4 mm trace", spice.header_for(corner),
             spice.ESTIMATE_PARAMS, text, generate.spice_text("trace_4mm"), LOAD,
             "vtx vddtx 0 {vddtx}", "vdd vdd 0 {vdd}",
             "rstrong strong vddtx 1k",
             "vin src 0 pwl(0 0 200p 0 220p {vddtx} 1200p {vddtx} 1220p 0)",
             "rin src a 1k",
             "Nan b a 0 0 nmos_lvt l=20n nfin=2 " + geometry.format(2),
             "Nap b a vddtx vddtx pmos_lvt l=20n nfin=2 " + geometry.format(2),
             "Nbn in b 0 0 nmos_lvt l=20n nfin=4 " + geometry.format(4),
             "Nbp in b vddtx vddtx pmos_lvt l=20n nfin=4 " + geometry.format(4),
             "xdrv in strong near vddtx 0 tx_driver",
             "cnear near 0 120f",
             "rquiet1 q1 0 40", "rquiet2 q2 0 40",
             "cq1 q1 0 120f", "cq2 q2 0 120f", "cf1 f1 0 120f", "cf2 f2 0 120f",
             "xtrace near q1 q2 far f1 f2 trace_4mm",
             "cfar far 0 120f",
             "xbias vh vl 0 0 0 0 vdd vdd 0 rx_bias",
             "xfront far out vh vl 0 vdd 0 rx_frontend",
             "xload out vdd 0 receiver_load",
             spice.tran_control(f".tran 1p {tstop:.4e} 0 1p", "far.dat", "v(far)")]
    return "\n".join(lines)


def edge_times(time, far, supply, rise_at, fall_at):
    """20-80% rise and fall of the far pad against 0 and the supply."""
    result = {}
    for name, start, stop, first, second in (("rise", rise_at, fall_at, 0.2, 0.8),
                                            ("fall", fall_at, time[-1], 0.8, 0.2)):
        window = (time >= start) & (time <= stop)
        early = edges.crossings(time[window], far[window], first * supply, name)
        late = edges.crossings(time[window], far[window], second * supply, name)
        if early.size == 0 or late.size == 0:
            raise ReceiverError(f"far pad {name} misses its 20% or 80% crossing")
        result[name] = late[0] - early[0]
    return result


def far_pad_edges(corner, folder):
    """20-80% rise and fall times of the 4 mm far pad, in seconds."""
    tstop = 2.2e-9
    folder = Path(folder)
    spice.run(far_pad_deck(corner, tstop), folder, "far", tstop=tstop, timeout=600)
    data = np.loadtxt(folder / "far.dat", skiprows=1)
    if data.ndim != 2 or data.shape[1] != 2:
        raise ReceiverError(f"{folder / 'far.dat'}: {data.shape}, expected 2 columns")
    supply = spice.corner_supplies(corner)["vddtx"]
    return edge_times(data[:, 0], data[:, 1], supply, 0.2e-9, 1.2e-9)


def hold_tap(text=None):
    """Where the calibration hold's tap sits between VL and VH, as a share
    of VH - VL from VL, read from the frontend's pair Rmidh and Rmidl."""
    text = text if text is not None else netlist()
    values = {}
    for name in ("Rmidh", "Rmidl"):
        found = re.findall(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)k\*rscale\}}\s*$", text, flags=re.M)
        if len(found) != 1:
            raise ReceiverError(f"the frontend holds {len(found)} resistors {name} of the form {{N k*rscale}}")
        values[name] = float(found[0])
    if min(values.values()) <= 0:
        raise ReceiverError(f"the hold's pair is {values}")
    return values["Rmidl"] / (values["Rmidh"] + values["Rmidl"])


def stepped_codes(codes, supply):
    """Sources of t0 to t4 that set codes[i] while a source vstep sits at i
    and ramp linearly from one code to the next in between. A DC sweep of
    vstep in whole steps then walks the codes, each point starting from the
    last one's solution."""
    lines = ["vstep step 0 0"]
    for bit in range(CODE_BITS):
        terms = [f"max(0,1-abs(v(step)-{index}))" for index, code in enumerate(codes) if code >> bit & 1]
        lines.append(f"bt{bit} t{bit} 0 v={supply:.4f}*({'+'.join(terms) or '0'})")
    return lines


def code_sweep_deck(corner, cases, thresholds, text=None):
    """Each case's receivers at every trim code with the node forced to the
    case's own threshold, where the receiver's offset is that threshold less
    the middle of VH and VL. thresholds maps a case to {receiver: volts}.

    The receiver in calibration is not simulated here: its node sits on the
    hold's tap between VH and VL, which carries none of the divider's
    current, and in a DC sweep its opened feedback rails float, which lost
    the operating point of ten seeds at ff. Over the 64 seeds the simulated
    held node lay within 2.5 uV of the tap at tt and 40 uV at ss, a twentieth
    of a trim step; the lane's own seed is calibrated on the held receiver.
    """
    text = text if text is not None else netlist()
    supply = spice.corner_supplies(corner)["vdd"]
    lines = ["receiver offsets over the trim codes", spice.header_for(corner),
             spice.ESTIMATE_PARAMS, text, probe_frontend(text), LOAD,
             ".subckt code_receiver node out cal t0 t1 t2 t3 t4 vdd vss",
             "xbias vh vl t0 t1 t2 t3 t4 vdd vss rx_bias",
             "xfront vss out vh vl cal vdd vss node rx_frontend_probe",
             "xload out vdd vss receiver_load",
             ".ends code_receiver",
             "vdd vdd 0 {vdd}", "vcallow callow 0 0",
             *stepped_codes(CODES, supply)]
    vectors = []
    for receiver in RECEIVERS:
        lines += [f"x{receiver} node_{receiver} out_{receiver} callow t0 t1 t2 t3 t4 vdd 0 code_receiver",
                  f"vforce_{receiver} node_{receiver} 0 {supply / 2:.4f}"]
        vectors += [f"v(x{receiver}.vh)", f"v(x{receiver}.vl)"]
    control = [".control", "set wr_singlescale", "option numdgt=7"]
    for name, drawn in cases.items():
        for receiver in RECEIVERS:
            control += alter_lines(drawn[receiver], f"x{receiver}")
            control.append(f"alter vforce_{receiver} dc={thresholds[name][receiver]:.7f}")
        control += [f"dc vstep 0 {len(CODES) - 1} 1", f"wrdata codes_{name}.dat {' '.join(vectors)}",
                    "destroy all"]
    lines += control + ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def read_code_sweep(path, threshold, tap):
    """{receiver: {"offsets": [volts], "held": [volts]}} at codes 0 to 31
    from one written code sweep, threshold {receiver: volts}; the held node
    is the hold's tap, at share tap of VH - VL above VL."""
    data = read_columns(path, 2 * len(RECEIVERS))
    if data.shape[0] != len(CODES) or not np.allclose(data[:, 0], CODES, rtol=0, atol=1e-6) \
            or not np.isfinite(data).all():
        raise ReceiverError(f"{path}: {data.shape[0]} rows, expected codes 0 to {CODES[-1]}")
    if not 0 < tap < 1:
        raise ReceiverError(f"the hold's tap at {tap} of VH - VL")
    result = {}
    for index, receiver in enumerate(RECEIVERS):
        vh, vl = data[:, 1 + 2 * index:3 + 2 * index].T
        # a seed's trim need not rise at every step, and calibration takes it as it is
        result[receiver] = {"offsets": (threshold[receiver] - (vh + vl) / 2).tolist(),
                            "held": (vl + tap * (vh - vl)).tolist()}
    return result


def seed_tables(corner, folder, seeds=SEEDS, text=None):
    """Each seed's threshold, and its offsets and held node at every trim
    code, of both receivers, in volts: {seed: {receiver: {"threshold",
    "offsets", "held"}}}. Calibration reads 1 at the codes where the held
    node lies above the threshold.

    The thresholds come from one node sweep a seed at the untrimmed code,
    and the codes from one code sweep a seed with the node forced there.
    """
    text = text if text is not None else netlist()
    folder = Path(folder)
    cases = {run_name(seed): draws(seed, text) if seed is not None else zero_draws(text) for seed in seeds}
    levels = case_levels(corner, folder / "thresholds", cases, text)
    thresholds = {name: {receiver: pair[receiver][0] for receiver in RECEIVERS} for name, pair in levels.items()}
    spice.run(code_sweep_deck(corner, cases, thresholds, text), folder / "codes", "codes", timeout=1800)
    tap = hold_tap(text)
    result = {}
    for seed in seeds:
        name = run_name(seed)
        found = read_code_sweep(folder / "codes" / f"codes_{name}.dat", thresholds[name], tap)
        result[seed] = {}
        for receiver in RECEIVERS:
            trip, vh, vl = levels[name][receiver]
            untrimmed = found[receiver]["offsets"][UNTRIMMED_CODE]
            if abs(untrimmed - (trip - (vh + vl) / 2)) > 0.05e-3:
                raise ReceiverError(f"seed {name}: the {receiver} receiver's untrimmed offset is "
                                    f"{untrimmed * 1e3:.3f} mV in the code sweep and "
                                    f"{(trip - (vh + vl) / 2) * 1e3:.3f} mV in the node sweep")
            result[seed][receiver] = dict(found[receiver], threshold=trip)
    return result
