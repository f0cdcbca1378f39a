#!/usr/bin/env python3
"""Logic bench: self-checking cases of the Verilated logic around the loop model, and the Icarus reset test."""

import argparse
import csv
import io
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ["rtl/comiro_pkg.sv"] + sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv")
                                       if path.name != "comiro_pkg.sv")
BENCH = "tests/rtl/tb_reset.sv"
PARAMS = ROOT / "tests" / "cases" / "model_params_typical.txt"
RESET_FIGURES = ("unknown_outputs", "unknown_state", "state_variables")

# Band edge at N = 12: bands 0 and 1 as close as at the fast corner, and the target below band 0
EDGE_CASE = "band_edge_n12"
EDGE_N = 12
EDGE_RATIO = 1.02
EDGE_SHARES = (0.030, 0.032, 0.036)
EDGE_CYCLES = 1000
COLD_LIMIT_US = 10.0
STATE_CAL_DAC = 3
STATE_RUN = 7
STATUS_CAL_FAIL = 1 << 1
STATUS_CAL_VALID = 1 << 2


class LogicError(RuntimeError):
    pass


def reset_figures(text):
    """unknown_outputs, unknown_state and state_variables as the reset test printed them."""
    figures = {}
    for name in RESET_FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise LogicError(f"the reset test printed no {name}:\n{text[-2000:]}")
        figures[name] = int(found[0])
    return figures


def state_failed(figures):
    """True when the reset test found a variable of the design unknown after reset, or none at all."""
    return figures["unknown_state"] > 0 or figures["state_variables"] == 0


def reset_test(logic_sources, work):
    """Builds and runs the Icarus reset test in WORK, where its dump goes too; returns its figures."""
    work = Path(work)
    binary = work / "tb_reset.vvp"
    sources = [str(ROOT / path) for path in list(logic_sources) + [BENCH]]
    build = subprocess.run(["iverilog", "-g2012", "-s", "tb_reset", "-o", str(binary)] + sources,
                           capture_output=True, text=True, cwd=work)
    if build.returncode != 0:
        raise LogicError("Icarus could not build the reset test:\n" + build.stdout + build.stderr)
    run = subprocess.run(["vvp", "-n", str(binary), f"+state_dump={work / 'tb_reset_state.vcd'}"],
                         capture_output=True, text=True, timeout=300, cwd=work)
    return reset_figures(run.stdout + run.stderr)


def case_results(text):
    """(cases run, failed checks, names of failed cases, failed check lines) from the model's output."""
    cases = re.findall(r"^case (\S+) (pass|fail)$", text, re.MULTILINE)
    checks = re.findall(r"^check (\S+): (.*)$", text, re.MULTILINE)
    counted = re.findall(r"^failures = (\d+)$", text, re.MULTILINE)
    if not cases or len(counted) != 1:
        raise LogicError("the model printed no case results")
    if int(counted[0]) != len(checks):
        raise LogicError(f"{counted[0]} failures counted but {len(checks)} checks named")
    failed = [name for name, verdict in cases if verdict == "fail"]
    if any(name not in {case for case, _ in checks} for name in failed):
        raise LogicError("a failed case names no failed check")
    return len(cases), len(checks), failed, [f"{case}: {what}" for case, what in checks]


def run_cases(binary, params=PARAMS):
    done = subprocess.run([str(binary), "cases", "--params", str(params)], capture_output=True, text=True,
                          timeout=600)
    if done.returncode != 0:
        raise LogicError(f"the model's cases did not run ({done.returncode}): {done.stderr.strip()[-2000:]}")
    return case_results(done.stdout)


# band edge at N = 12

def edge_params(text, share, ratio=EDGE_RATIO, n=EDGE_N):
    """Parameter text with band 1 RATIO above band 0, and every band scaled so that N fref lies
    SHARE below band 0's mid-code frequency."""
    lines = text.splitlines()
    fref = [line for line in lines if re.match(r"^fref\s*=", line)]
    bands = [k for k, line in enumerate(lines) if re.match(r"^ring\.f_mid\s*=", line)]
    if len(fref) != 1 or len(bands) != 1:
        raise LogicError("the parameter file has no single fref and ring.f_mid line")
    try:
        reference = float(fref[0].split("=", 1)[1])
        mids = [float(word) for word in lines[bands[0]].split("=", 1)[1].split()]
    except ValueError:
        raise LogicError("garbled fref or ring.f_mid in the parameter file") from None
    if len(mids) < 2 or min(mids) <= 0 or reference <= 0 or not 0 < share < 1:
        raise LogicError("the band edge needs two positive bands, a reference and a share below 1")
    raise_upper = ratio * mids[0] / mids[1]
    mids = [mids[0]] + [mid * raise_upper for mid in mids[1:]]
    scale = n * reference / ((1.0 - share) * mids[0])
    lines[bands[0]] = "ring.f_mid = " + " ".join(f"{mid * scale:.9g}" for mid in mids)
    return "\n".join(lines) + "\n"


def searched_band(trace_text):
    """The band at the first DAC-gain count of a model trace, which is where the search ended."""
    try:
        for row in csv.DictReader(io.StringIO(trace_text)):
            if int(row["state"]) == STATE_CAL_DAC:
                return int(row["band"])
    except (KeyError, ValueError, TypeError, csv.Error):
        raise LogicError("garbled model trace") from None
    raise LogicError("the trace never reached the DAC-gain counts")


def edge_checks(figures, band, limit_us=COLD_LIMIT_US):
    """Failed checks of one band-edge run: the search hands band 0 over and the loop locks there."""
    missing = [name for name in ("cold_lock_locked", "status", "state", "band", "lock_pin") if name not in figures]
    if missing or (figures["cold_lock_locked"] == 1 and "cold_lock_us" not in figures):
        raise LogicError(f"the model printed no {', '.join(missing) or 'cold_lock_us'}")
    failed = []
    if figures["cold_lock_locked"] != 1:
        failed.append("no lock to within 100 ppm by the end of the run")
    elif figures["cold_lock_us"] > limit_us:
        failed.append(f"lock took {figures['cold_lock_us']:.2f} us")
    if band != 0:
        failed.append(f"the search ended at band {band}, not 0")
    if figures["band"] != 0:
        failed.append(f"the loop runs at band {figures['band']:.0f}, not 0")
    status = int(figures["status"])
    if figures["state"] != STATE_RUN:
        failed.append(f"state {figures['state']:.0f} at the end, not RUN")
    if not status & STATUS_CAL_VALID:
        failed.append("cal_valid clear at the end")
    if status & STATUS_CAL_FAIL:
        failed.append("cal_fail set")
    if figures["lock_pin"] != 1:
        failed.append("lock pin low at the end")
    return failed


def run_edge_case(binary, work, params=PARAMS):
    """Failed checks of the band-edge case over its targets."""
    text = Path(params).read_text()
    failed = []
    for share in EDGE_SHARES:
        scaled = Path(work) / f"edge_{share:.3f}.txt"
        trace = Path(work) / f"edge_{share:.3f}.csv"
        scaled.write_text(edge_params(text, share))
        figures, _, _ = model.run(binary, "cold", scaled, n=EDGE_N, cycles=EDGE_CYCLES, trace=trace)
        if not trace.exists():
            raise LogicError("the model wrote no trace")
        band = searched_band(trace.read_text())
        failed += [f"target {100 * share:.1f} % below band 0: {what}" for what in edge_checks(figures, band)]
    return failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="work folder (default: $SIGNOFF_DIR, or build/logic)")
    args = parser.parse_args()
    started = time.process_time()
    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    try:
        work.mkdir(parents=True, exist_ok=True)
        binary = model.build(work / "model")
        cases, failures, _, lines = run_cases(binary)
        edge = run_edge_case(binary, work)
        reset = reset_test(LOGIC, work)
    except (LogicError, model.ModelError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    cases += 1
    failures += len(edge)
    lines += [f"{EDGE_CASE}: {what}" for what in edge]
    for line in lines:
        print(f"failed {line}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    for name in RESET_FIGURES:
        print(f"{name} = {reset[name]}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - started + children.ru_utime + children.ru_stime:.1f}")

    # An unknown flip-flop is judged by the unknown_state row. A dump with no state at all means
    # the test saw nothing, so the bench fails.
    if reset["state_variables"] == 0:
        print("logic bench failed: the reset test found no state variables of the design", file=sys.stderr)
        return 1
    if state_failed(reset):
        print(f"the reset test found {reset['unknown_state']} variables of the design unknown after reset",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
