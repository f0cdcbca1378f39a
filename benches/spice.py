"""Running ngspice from the bench scripts and reading what it writes."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# errors that ngspice reports on stdout while still exiting 0
FATAL = re.compile(
    r"(^Error\b|error:|could not find a valid modelname|singular matrix.*failed|"
    r"timestep too small|simulation\(s\) aborted|unknown subckt|no such vector)",
    re.IGNORECASE | re.MULTILINE,
)


class SpiceError(RuntimeError):
    pass


def kit_header(corner="tt"):
    """Model section for design work outside signoff (the combined library loads fastest)."""
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return f".lib {lib} {corner}\n.param vdd=1.8\n"


def signoff_header():
    """Corner header and cell netlist that signoff hands a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SpiceError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SpiceError(f"missing {path}")
    return f".include {header}\n.include {netlist}\n"


def supply():
    """Supply voltage of the corner (signoff sets SIGNOFF_VDD)."""
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def run(deck, workdir, name, timeout_s=None):
    """Write DECK to WORKDIR/NAME.sp, run ngspice in batch mode, return its log.

    Raises SpiceError on a non-zero exit or on an error line in the log.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    log_path = workdir / f"{name}.log"
    with open(log_path, "w") as log:
        proc = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=workdir,
            stdout=log,
            stderr=subprocess.STDOUT,
            timeout=timeout_s,
        )
    text = log_path.read_text(errors="replace")
    bad = FATAL.search(text)
    if proc.returncode != 0 or bad:
        where = bad.group(0) if bad else f"exit {proc.returncode}"
        raise SpiceError(f"ngspice failed on {path} ({where}); see {log_path}")
    return text


def read_wrdata(path, names):
    """Columns written by 'wrdata FILE v(a) v(b) ...': returns time and one array a name.

    wrdata repeats the time column before every vector; NAMES gives the vectors in order.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SpiceError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    time = data[:, 0]
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def measures(log_text):
    """'name = value' lines printed by .meas or print, as floats."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return found
