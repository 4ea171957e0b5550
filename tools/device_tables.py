#!/usr/bin/env python3
"""Per-fin tables of nmos_lvt and pmos_lvt at each corner, into build/device_tables/."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from arcplate import spice  # noqa: E402

OUT = spice.ROOT / "build" / "device_tables"


def sweep_deck(corner, device):
    sign = 1 if device == "nmos_lvt" else -1
    return f"""device sweep {device} {corner}
{spice.header_for(corner)}{spice.ESTIMATE_PARAMS}
vd d 0 dc {{{sign}*vdd/2}}
vg g 0 dc 0
Nm d g 0 0 {device} l=20n nfin=1 adej={{ajunc}} asej={{ajunc}} pdej={{pjunc}} psej={{pjunc}}
.control
save all @nm[ids] @nm[gm] @nm[cgg] @nm[gds]
dc vg 0 {sign * 0.735} {sign * 0.01}
wrdata sweep.dat abs(v(g)) abs(@nm[ids]) @nm[gm] @nm[cgg] @nm[gds]
quit 0
.endc
.end
"""


def junction_deck(corner, device):
    rail = "0" if device == "nmos_lvt" else "vdd"
    return f"""drain capacitance {device} {corner}
{spice.header_for(corner)}{spice.ESTIMATE_PARAMS}
vdd vdd 0 {{vdd}}
vd d 0 dc {{vdd/2}} ac 1
Nm d {rail} {rail} {rail} {device} l=20n nfin=1 adej={{ajunc}} asej={{ajunc}} pdej={{pjunc}} psej={{pjunc}}
.control
ac lin 1 1e9 1e9
let cdrain = -imag(i(vd))/(2*pi*1e9)
print cdrain
quit 0
.endc
.end
"""


def fo4_deck(corner):
    stage = "adej={{{n}*ajunc}} asej={{{n}*ajunc}} pdej={{{n}*pjunc}} psej={{{n}*pjunc}}"
    lines = []
    for index, (inp, out, n) in enumerate([("in", "a", 2), ("a", "b", 2), ("b", "c", 8),
                                           ("c", "d", 32), ("d", "e", 128)]):
        geo = stage.format(n=n)
        lines.append(f"Nn{index} {out} {inp} 0 0 nmos_lvt l=20n nfin={n} {geo}")
        lines.append(f"Np{index} {out} {inp} vdd vdd pmos_lvt l=20n nfin={n} {geo}")
    body = "\n".join(lines)
    return f"""fo4 {corner}
{spice.header_for(corner)}{spice.ESTIMATE_PARAMS}
vdd vdd 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} 20p 10p 10p 140p 300p)
{body}
.tran 0.1p 320p
.meas tran fo4_rise trig v(b) val={{vdd/2}} fall=1 targ v(c) val={{vdd/2}} rise=1
.meas tran fo4_fall trig v(b) val={{vdd/2}} rise=1 targ v(c) val={{vdd/2}} fall=1
.control
run
let tran_end = time[length(time)-1]
print tran_end
quit 0
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="*", default=["tt", "ss", "ff"])
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    summary = ["# Device tables (ngspice, one fin, l = 20 nm, junction estimate)", "",
               "Made by tools/device_tables.py; not committed.", "",
               "| corner | device | Vgs for gm/ID 15 (V) | ID/fin at gm/ID 15 (uA) | gm/ID at Vgs = vdd/2 (1/V) "
               "| ID/fin at Vgs = vdd/2 (uA) | ID/fin at Vgs = vdd, Vds = vdd/2 (uA) | Cgg/fin (fF) | Cdrain off/fin (fF) |",
               "|---|---|---|---|---|---|---|---|---|"]
    fo4_lines = ["", "| corner | FO4 rise (ps) | FO4 fall (ps) |", "|---|---|---|"]
    for corner in args.corners:
        vdd = spice.corners()[corner]["vdd"]
        for device in ("nmos_lvt", "pmos_lvt"):
            folder = OUT / corner / device
            spice.run(sweep_deck(corner, device), folder, "sweep")
            data = spice.read_wrdata(folder / "sweep.dat", ["vgs", "ids", "gm", "cgg", "gds"])
            vgs, ids, gm, cgg, gds = (data[key] for key in ("vgs", "ids", "gm", "cgg", "gds"))
            ids, gm, cgg = np.abs(ids), np.abs(gm), np.abs(cgg)
            gm_id = gm / np.maximum(ids, 1e-15)
            table = np.column_stack([vgs, ids * 1e6, gm * 1e6, gm_id, cgg * 1e15, np.abs(gds) * 1e6])
            np.savetxt(OUT / f"{corner}_{device}.csv", table, delimiter=",", fmt="%.5g",
                       header="vgs_v,id_ua_per_fin,gm_us_per_fin,gm_over_id,cgg_ff_per_fin,gds_us_per_fin")
            log = spice.run(junction_deck(corner, device), folder, "junction")
            cdrain = spice.measures(log, ["cdrain"])["cdrain"]
            at15 = np.argmin(np.abs(gm_id - 15))
            half = np.argmin(np.abs(vgs - vdd / 2))
            full = np.argmin(np.abs(vgs - vdd))
            summary.append(f"| {corner} | {device} | {vgs[at15]:.3f} | {ids[at15] * 1e6:.2f} | {gm_id[half]:.1f} "
                           f"| {ids[half] * 1e6:.2f} | {ids[full] * 1e6:.1f} | {cgg[half] * 1e15:.4f} "
                           f"| {cdrain * 1e15:.4f} |")
        log = spice.run(fo4_deck(corner), OUT / corner, "fo4", tstop=320e-12)
        fo4 = spice.measures(log, ["fo4_rise", "fo4_fall"])
        fo4_lines.append(f"| {corner} | {fo4['fo4_rise'] * 1e12:.2f} | {fo4['fo4_fall'] * 1e12:.2f} |")
    (OUT / "summary.md").write_text("\n".join(summary + fo4_lines) + "\n")
    print((OUT / "summary.md").read_text())


if __name__ == "__main__":
    main()
