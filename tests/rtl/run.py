#!/usr/bin/env python3
"""Icarus unit tests of the logic and the ngspice co-simulation smoke test.

Run from anywhere: python3 tests/rtl/run.py. Exits non-zero if any test fails or cannot run.
"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = [ROOT / "rtl" / name for name in ("comiro_pkg.sv", "tdc_decode.sv", "comiro_ctrl.sv")]
WRAPPER = ROOT / "rtl" / "comiro_cosim.sv"
HERE = ROOT / "tests" / "rtl"
SUPPORT = HERE / "tb_support.sv"

# Controller configurations: Ki shifts, chop, start-up cycles, saturation
CTRL_CASES = {
    "default": {},
    "two_shifts_no_chop": {"KI_SHIFT_A": 4, "KI_SHIFT_B": 7, "CHOP": 0},
    "fine_shift_short_chop": {"KI_SHIFT_A": 15, "KI_SHIFT_B": 8, "CHOP_HOLD": 5,
                              "INT_EN_CYCLE": 0, "RING_EN_CYCLE": 3, "CNT_REL_CYCLE": 6,
                              "PFD_EN_CYCLE": 9},
    "pfd_never": {"PFD_EN_CYCLE": 255, "INT_EN_CYCLE": 30, "STEP": -5},
    "saturation": {"DAC": 1020, "KI_SHIFT_A": 0, "STEP": 100, "REVERSE_CYCLE": 40,
                   "EXPECT_SATURATION": 1, "CYCLES": 120},
}

# Expected start-up times of the smoke deck (reference edges every 20 ns from 10 ns, reset
# released at 25 ns, so cycle 0 is the edge at 70 ns)
SMOKE_EXPECTED = {
    "t_ring_en": (70.0e-9, 70.5e-9),
    "t_cnt_rel": (90.0e-9, 90.5e-9),
    "t_pfd_en": (120.0e-9, 120.5e-9),
    "t_order": (380.0e-9, 380.5e-9),
    "dac_code": (511.9, 512.1),
}


def run(command, cwd, timeout=300):
    proc = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    return proc.returncode, proc.stdout + proc.stderr


def icarus(name, top, sources, work, parameters=None):
    binary = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)]
    for key, value in (parameters or {}).items():
        command.append(f"-P{top}.{key}={value}")
    command += [str(path) for path in sources]
    code, log = run(command, work)
    if code != 0:
        return False, "compile failed\n" + log
    code, log = run(["vvp", "-n", str(binary)], work)
    passed = code == 0 and re.search(r"^PASS ", log, re.MULTILINE) is not None
    return passed, log


def smoke(work):
    command = ["iverilog", "-g2012", "-s", "comiro_cosim", "-o", str(work / "comiro.vvp")]
    code, log = run(command + [str(path) for path in RTL + [WRAPPER]], work)
    if code != 0:
        return False, "compile failed\n" + log
    deck = work / "cosim_smoke.sp"
    deck.write_text((HERE / "cosim_smoke.sp").read_text())
    code, log = run(["ngspice", "-b", deck.name], work)
    if code != 0 or re.search(r"error|warning", log, re.IGNORECASE):
        return False, log
    found = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE):
        found[match.group(1)] = float(match.group(2))
    problems = []
    for key, (low, high) in SMOKE_EXPECTED.items():
        if key not in found:
            problems.append(f"{key} not measured")
        elif not low <= found[key] <= high:
            problems.append(f"{key} = {found[key]:.5g}, expected {low:.5g} to {high:.5g}")
    return not problems, "\n".join(problems) + "\n" + log


def main():
    results = []
    with tempfile.TemporaryDirectory(prefix="comiro_rtl_") as temporary:
        work = Path(temporary)

        passed, log = icarus("decode", "tb_tdc_decode", RTL[:2] + [SUPPORT, HERE / "tb_tdc_decode.sv"], work)
        results.append(("tb_tdc_decode", passed, log))

        for case, parameters in CTRL_CASES.items():
            passed, log = icarus(f"ctrl_{case}", "tb_comiro_ctrl",
                                 RTL + [SUPPORT, HERE / "tb_comiro_ctrl.sv"], work, parameters)
            results.append((f"tb_comiro_ctrl {case}", passed, log))

        passed, log = icarus("reset", "tb_reset", RTL + [WRAPPER, HERE / "tb_reset.sv"], work)
        results.append(("tb_reset", passed, log))

        passed, log = smoke(work)
        results.append(("cosim_smoke (ngspice)", passed, log))

    failures = 0
    for name, passed, log in results:
        print(f"{'PASS' if passed else 'FAIL'}  {name}")
        if not passed:
            failures += 1
            print("    " + "\n    ".join(log.strip().splitlines()[-30:]))
    print(f"{len(results) - failures} of {len(results)} passed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
