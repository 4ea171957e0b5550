#!/usr/bin/env python3
"""RLGC ladders of the interposer traces, from channel/NAME.toml into build/channel/NAME.sp."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "channel"
OUTPUT = ROOT / "build" / "channel"
TRACES = ("trace_1mm", "trace_4mm")
PORT_OHMS = 50.0

# crosstalk bench
PAD_FARADS = 120e-15
NEIGHBOUR_OHMS = 40.0
NEIGHBOUR_RAMP = 25e-12
SWING = 0.7

SCHEMA = {
    "": ("length_mm", "sections", "l_nh_per_mm", "c_ff_per_mm", "mutual_ratio", "reference_ghz"),
    "conductor": ("rdc_ohm_per_mm", "skin_ohm_per_mm", "corners_ghz"),
    "dielectric": ("tan_delta", "corners_ghz"),
    "fit": ("loss_db",),
}


class ChannelError(ValueError):
    pass


def load(name, path=None):
    path = Path(path) if path else CHANNEL / f"{name}.toml"
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise ChannelError(f"trace {name}: no parameter file {path}") from None
    except tomllib.TOMLDecodeError as err:
        raise ChannelError(f"trace {name}: {path} is not valid TOML ({err})") from None

    for group, keys in SCHEMA.items():
        section = table.get(group, {}) if group else table
        if not isinstance(section, dict):
            raise ChannelError(f"trace {name}: [{group}] in {path} must be a table")
        for key in keys:
            label = f"{group}.{key}" if group else key
            if key not in section:
                raise ChannelError(f"trace {name}: {path} lacks {label}")
            value = section[key]
            values = value if key == "corners_ghz" else [value]
            numbers = all(isinstance(item, (int, float)) and not isinstance(item, bool)
                          for item in values) if isinstance(values, list) else False
            if not values or not numbers:
                raise ChannelError(f"trace {name}: {label} in {path} must be a number"
                                   + (" list" if key == "corners_ghz" else ""))
            if any(item < 0 or not math.isfinite(item) for item in values):
                raise ChannelError(f"trace {name}: {label} in {path} is negative or not finite")

    for key in ("length_mm", "sections", "l_nh_per_mm", "c_ff_per_mm", "reference_ghz"):
        if table[key] <= 0:
            raise ChannelError(f"trace {name}: {key} in {path} must be positive")
    if not isinstance(table["sections"], int):
        raise ChannelError(f"trace {name}: sections in {path} must be an integer")
    for group in ("conductor", "dielectric"):
        if any(corner <= 0 for corner in table[group]["corners_ghz"]):
            raise ChannelError(f"trace {name}: {group}.corners_ghz in {path} must be positive")
    table["name"] = name
    return table


def spread(total, corners, reference, exponent):
    """Branch values growing as corner**exponent, their real parts summing to total at reference."""
    weights = [(corner / reference) ** exponent for corner in corners]
    active = [(reference / corner) ** 2 / (1 + (reference / corner) ** 2) for corner in corners]
    scale = total / sum(weight * share for weight, share in zip(weights, active))
    return [scale * weight for weight in weights]


def section_values(params):
    """Element values of one section; shunt values are for an inner node (ends take half)."""
    length = params["length_mm"] / params["sections"]
    reference = params["reference_ghz"] * 1e9
    omega = 2 * math.pi * reference
    conductor, dielectric = params["conductor"], params["dielectric"]
    capacitance = params["c_ff_per_mm"] * 1e-15 * length

    # Each branch turns on above its corner. Weights of sqrt(corner) give R rising as sqrt(f),
    # and weights in proportion to corner give G rising as f.
    corners = [corner * 1e9 for corner in conductor["corners_ghz"]]
    resistances = spread(conductor["skin_ohm_per_mm"] * length, corners, reference, 0.5)
    skin_branches = [(resistance, resistance / (2 * math.pi * corner))
                     for resistance, corner in zip(resistances, corners) if resistance > 0]

    corners = [corner * 1e9 for corner in dielectric["corners_ghz"]]
    conductances = spread(omega * capacitance * dielectric["tan_delta"], corners, reference, 1.0)
    diel_branches = [(1 / conductance, conductance / (2 * math.pi * corner))
                     for conductance, corner in zip(conductances, corners) if conductance > 0]

    # The branches carry some inductance and capacitance of their own at the reference,
    # so the main L and C take the rest and the line keeps its 50 ohm there.
    inductance = params["l_nh_per_mm"] * 1e-9 * length
    inductance -= sum((series_z(branch, reference)).imag / omega for branch in skin_branches)
    capacitance -= sum((shunt_y(branch, reference)).imag / omega for branch in diel_branches)
    if inductance <= 0 or capacitance <= 0:
        raise ChannelError(f"trace {params['name']}: loss branches leave no room for L or C")

    return {
        "rdc": conductor["rdc_ohm_per_mm"] * length,
        "skin": skin_branches,
        "l": inductance,
        "c": capacitance,
        "dielectric": diel_branches,
        "cm": params["mutual_ratio"] * params["c_ff_per_mm"] * 1e-15 * length,
    }


def series_z(branch, frequency):
    resistance, inductance = branch
    jwl = 2j * math.pi * frequency * inductance
    return resistance * jwl / (resistance + jwl)


def shunt_y(branch, frequency):
    resistance, capacitance = branch
    jwc = 2j * math.pi * frequency * capacitance
    return jwc / (1 + resistance * jwc)


def s21(params, frequency):
    """S21 of the single ladder with 50 ohm ports, by an ABCD cascade of the same sections."""
    values = section_values(params)
    omega = 2 * math.pi * frequency
    z = values["rdc"] + 1j * omega * values["l"]
    z += sum(series_z(branch, frequency) for branch in values["skin"])
    y = 1j * omega * values["c"]
    y += sum(shunt_y(branch, frequency) for branch in values["dielectric"])
    half = [[1, 0], [y / 2, 1]]
    series = [[1, z], [0, 1]]
    inner = [[1, 0], [y, 1]]

    def product(left, right):
        return [[left[0][0] * right[0][0] + left[0][1] * right[1][0],
                 left[0][0] * right[0][1] + left[0][1] * right[1][1]],
                [left[1][0] * right[0][0] + left[1][1] * right[1][0],
                 left[1][0] * right[0][1] + left[1][1] * right[1][1]]]

    total = half
    for index in range(params["sections"]):
        total = product(total, series)
        total = product(total, inner if index < params["sections"] - 1 else half)
    (a, b), (c, d) = total
    return 2 / (a + b / PORT_OHMS + c * PORT_OHMS + d)


def loss_db(params, frequency):
    return -20 * math.log10(abs(s21(params, frequency)))


def fit(params):
    """Scale DC and skin resistance together until the loss at the reference meets the target."""
    reference = params["reference_ghz"] * 1e9
    target = params["fit"]["loss_db"]
    conductor = dict(params["conductor"])
    low, high = 0.0, 1.0
    trial = dict(params, conductor=conductor)

    def loss_at(scale):
        conductor["rdc_ohm_per_mm"] = params["conductor"]["rdc_ohm_per_mm"] * scale
        conductor["skin_ohm_per_mm"] = params["conductor"]["skin_ohm_per_mm"] * scale
        return loss_db(trial, reference)

    if loss_at(0.0) > target:
        raise ChannelError(f"trace {params['name']}: dielectric loss alone exceeds {target} dB")
    while loss_at(high) < target:
        high *= 2
        if high > 1e6:
            raise ChannelError(f"trace {params['name']}: no conductor loss reaches {target} dB")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if loss_at(middle) < target else (low, middle)
    loss_at((low + high) / 2)
    return conductor


def line_elements(values, sections, line, near, far):
    lines = []
    nodes = [near] + [f"n{line}_{k}" for k in range(1, sections)] + [far]

    for k in range(sections):
        start, end = nodes[k], nodes[k + 1]
        chain = [start] + [f"s{line}_{k}_{j}" for j in range(len(values["skin"]) + 1)]
        lines.append(f"rdc{line}_{k} {chain[0]} {chain[1]} {values['rdc']:.6g}")
        for j, (resistance, inductance) in enumerate(values["skin"]):
            lines.append(f"rskin{line}_{k}_{j} {chain[j + 1]} {chain[j + 2]} {resistance:.6g}")
            lines.append(f"lskin{line}_{k}_{j} {chain[j + 1]} {chain[j + 2]} {inductance:.6g}")
        lines.append(f"l{line}_{k} {chain[-1]} {end} {values['l']:.6g}")

    for k, node in enumerate(nodes):
        share = 0.5 if k in (0, sections) else 1.0
        lines.append(f"c{line}_{k} {node} 0 {values['c'] * share:.6g}")
        for j, (resistance, capacitance) in enumerate(values["dielectric"]):
            lines.append(f"rdiel{line}_{k}_{j} {node} d{line}_{k}_{j} {resistance / share:.6g}")
            lines.append(f"cdiel{line}_{k}_{j} d{line}_{k}_{j} 0 {capacitance * share:.6g}")
    return lines, nodes


def spice_text(name, path=None):
    params = load(name, path)
    values = section_values(params)
    sections = params["sections"]
    text = [f"* {name}: {params['length_mm']:g} mm interposer trace, {sections} RLGC sections",
            f".subckt {name} a0 a1 a2 b0 b1 b2"]

    victim = None
    for line in range(3):
        elements, nodes = line_elements(values, sections, line, f"a{line}", f"b{line}")
        text += elements
        if line == 0:
            victim = nodes
        else:
            for k, node in enumerate(nodes):
                share = 0.5 if k in (0, sections) else 1.0
                text.append(f"cm{line}_{k} {victim[k]} {node} {values['cm'] * share:.6g}")
    text.append(f".ends {name}")

    elements, _ = line_elements(values, sections, 0, "a", "b")
    text += ["", f".subckt {name}_single a b"] + elements + [f".ends {name}_single", ""]
    return "\n".join(text)


def write(name, folder=OUTPUT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(spice_text(name))
    return path


def spice_module():
    sys.path.insert(0, str(ROOT))
    from arcplate import spice
    return spice


def ac_deck(name, start, stop, points, path=None):
    """Single ladder between 50 ohm ports, swept linearly, with both port voltages written out."""
    return "\n".join([
        f"{name} single ladder between 50 ohm ports",
        spice_text(name, path),
        "vs in 0 dc 0 ac 1",
        f"rs in a {PORT_OHMS:g}",
        f"xtrace a b {name}_single",
        f"rl b 0 {PORT_OHMS:g}",
        f".ac lin {points} {start:.6g} {stop:.6g}",
        ".control\nrun\nlet ra = real(v(a))\nlet ia = imag(v(a))\nlet rb = real(v(b))\n"
        "let ib = imag(v(b))\nwrdata ports.txt ra ia rb ib\nquit 0\n.endc\n.end\n"])


def ac_sweep(name, folder, start, stop, points, path=None):
    """Frequencies, S11 and S21 of the single ladder from an ngspice .ac run."""
    folder = Path(folder)
    spice_module().run(ac_deck(name, start, stop, points, path), folder, "ac")
    frequency, s11, s21_values = [], [], []
    for row in (folder / "ports.txt").read_text().split("\n"):
        fields = row.split()
        if not fields:
            continue
        if len(fields) != 8:
            raise ChannelError(f"{folder / 'ports.txt'}: expected 8 columns, got {len(fields)}")
        ra, ia, rb, ib = (float(fields[k]) for k in (1, 3, 5, 7))
        frequency.append(float(fields[0]))
        s11.append(2 * complex(ra, ia) - 1)
        s21_values.append(2 * complex(rb, ib))
    if len(frequency) != points:
        raise ChannelError(f"{folder / 'ports.txt'}: {len(frequency)} points, expected {points}")
    return frequency, s11, s21_values


def crosstalk_deck(name, stop, step=SWING, path=None):
    """Both neighbours switch while a 40 ohm source holds the victim low, far ends on pads alone."""
    start = 0.0 if step > 0 else -step
    lines = [f"{name} far-end crosstalk on a held victim", spice_text(name, path)]
    lines.append("vvictim victim_src 0 0")
    lines.append(f"rvictim victim_src a0 {NEIGHBOUR_OHMS:g}")
    for line in (1, 2):
        lines.append(f"vn{line} n{line}_src 0 pwl(0 {start:g} 100p {start:g} "
                     f"{100e-12 + NEIGHBOUR_RAMP:.4g} {start + step:g})")
        lines.append(f"rn{line} n{line}_src a{line} {NEIGHBOUR_OHMS:g}")
    for line in range(3):
        lines.append(f"cpad_a{line} a{line} 0 {PAD_FARADS:.4g}")
        lines.append(f"cpad_b{line} b{line} 0 {PAD_FARADS:.4g}")
    lines.append(f"xtrace a0 a1 a2 b0 b1 b2 {name}")
    lines.append(f".tran 0.1p {stop:.4g} 0 0.2p")
    lines.append(".meas tran far_max max v(b0)")
    lines.append(".meas tran far_min min v(b0)")
    lines.append(".meas tran near_max max v(a0)")
    lines.append(".meas tran near_min min v(a0)")
    lines.append(f".meas tran neighbour_end find v(b1) at={stop - 50e-12:.4g}")
    # quit ends the batch run here, so ngspice does not repeat the analysis
    lines.append(".control\nrun\nwrdata crosstalk.txt v(b0) v(b1) v(a0)\n"
                 "let tran_end = time[length(time)-1]\nprint tran_end\nquit 0\n.endc\n.end\n")
    return "\n".join(lines)


def crosstalk(name, folder=None, path=None, step=SWING):
    """Peak far-end glitch on the victim over the neighbour step, positive if it follows the step."""
    spice = spice_module()
    folder = Path(folder) if folder else ROOT / "build" / "work" / "channel" / f"{name}_crosstalk"
    stop = 1e-9
    log = spice.run(crosstalk_deck(name, stop, step, path), folder, "crosstalk", tstop=stop)
    found = spice.measures(log, ["far_max", "far_min", "near_max", "near_min", "neighbour_end"])
    far = max(found["far_max"], found["far_min"], key=abs)
    near = max(found["near_max"], found["near_min"], key=abs)
    return {"ratio": far / step, "peak": far, "near_ratio": near / step,
            "neighbour_end": found["neighbour_end"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="interposer trace ladders")
    parser.add_argument("traces", nargs="*", default=list(TRACES))
    parser.add_argument("--fit", action="store_true",
                        help="print conductor values that meet the loss")
    parser.add_argument("--crosstalk", action="store_true", help="run the far-end crosstalk bench")
    args = parser.parse_args(argv)

    for name in args.traces:
        params = load(name)
        if args.fit:
            conductor = fit(params)
            print(f"{name}: rdc_ohm_per_mm = {conductor['rdc_ohm_per_mm']:.4f}  "
                  f"skin_ohm_per_mm = {conductor['skin_ohm_per_mm']:.4f}")
            continue
        path = write(name)
        reference = params["reference_ghz"]
        print(f"{name}: {path.relative_to(ROOT)}  loss {loss_db(params, reference * 1e9):.3f} dB "
              f"at {reference:g} GHz (cascade)")
        if args.crosstalk:
            result = crosstalk(name)
            print(f"{name}: far-end crosstalk {100 * result['ratio']:.2f}% of the neighbour swing, "
                  f"near end {100 * result['near_ratio']:.2f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
