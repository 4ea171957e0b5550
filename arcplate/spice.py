"""ngspice runs on the kit's devices, under signoff or standalone."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "arcplate.limits.toml"
LANE = ROOT / "lane"

# estimated wire loads (every net, and the receiver's own), and the junction
# area and perimeter of one fin's source or drain: fin pitch 27 nm by 34 nm of
# diffusion, with the two long sides as perimeter
ESTIMATE_PARAMS = ".param wire=0.15f wire_rx=0.15f ajunc=0.918e-15 pjunc=68n\n"


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root)


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header_for(corner_name):
    """The same header that signoff writes, for design runs outside it."""
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_CORNER") == corner_name:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    corner = corners()[corner_name]
    model = pdk_root() / "asap7" / "models" / "ngspice" / f"7nm_{corner['process'].upper()}.pm"
    lines = [f"* {corner_name}", f".include {model}", f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def cells_netlist(names):
    """Leaf subcircuits: signoff's netlist when it runs us, else lane/*.sp."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "".join((LANE / f"{name}.sp").read_text() + "\n" for name in names)


def write_spiceinit(folder):
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.exists():
        raise SpiceError(f"missing device model {osdi}")
    (Path(folder) / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


# a recovered "singular matrix" warning during the operating point is not fatal;
# a run that never recovers stops early and is caught by its end time
_FATAL = re.compile(r"^\s*(error|fatal)\s*[:(]|timestep too small|"
                    r"simulation interrupted|no such vector|unknown (sub)?circuit|"
                    r"could not find|doAnalyses: TRAN|aborted", re.IGNORECASE | re.MULTILINE)


def run(deck_text, folder, name="run", tstop=None, timeout=3600):
    """Run one deck in batch mode; fail on any error or an early stop."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as err:
        raise SpiceError("ngspice is not installed") from err
    except subprocess.TimeoutExpired as err:
        raise SpiceError(f"ngspice ran past {timeout} s on {deck}") from err
    text = proc.stdout + proc.stderr
    log.write_text(text)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exit {proc.returncode} on {deck}, see {log}")
    bad = _FATAL.search(text)
    if bad:
        raise SpiceError(f"ngspice reported '{bad.group(0).strip()}' on {deck}, see {log}")
    if tstop is not None:
        reached = final_time(text)
        if reached is None or reached < tstop * (1 - 1e-6):
            raise SpiceError(f"transient stopped at {reached} before {tstop} on {deck}")
    return text


def tran_control(tran, wrdata_file, vectors):
    """Analysis and control block: one transient, its waveforms and its end time."""
    return f"""{tran}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata {wrdata_file} {vectors}
let tran_end = time[length(time)-1]
print tran_end
quit 0
.endc
.end
"""


def final_time(log_text):
    found = re.findall(r"^\s*tran_end\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE)
    return float(found[-1]) if found else None


def measures(log_text, names):
    """Read 'name = value' lines; a missing or failed measure is an error."""
    values = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log_text,
                          re.MULTILINE | re.IGNORECASE)
        if not hits:
            raise SpiceError(f"measure {name} is missing")
        values[name] = float(hits[-1])
    failed = re.findall(r"^\s*(\S+)\s*=?\s*failed", log_text, re.MULTILINE | re.IGNORECASE)
    for name in names:
        if name.lower() in (f.lower() for f in failed):
            raise SpiceError(f"measure {name} failed")
    return values


def read_wrdata(path, columns):
    """wrdata writes time/value pairs per vector; return time and the named columns."""
    import numpy as np
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(columns):
        raise SpiceError(f"{path} has {data.shape} values, expected {2 * len(columns)} columns")
    out = {"time": data[:, 0]}
    for index, column in enumerate(columns):
        out[column] = data[:, 2 * index + 1]
    return out
