#!/usr/bin/env python3
"""IDAC major-transition steps over mismatch samples with fixed seeds."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import drift  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402
from spice import SpiceError  # noqa: E402

UNARY = 32  # codes a unary cell
CODES = sorted({0, ring.TOP_CODE} | {code for k in range(1, 32) for code in (UNARY * k - 1, UNARY * k)})


class MismatchError(RuntimeError):
    pass


def major_steps(currents):
    """Step in LSB at each of the 31 major transitions (code 32k - 1 to 32k), from a {code: A} table.

    The LSB is the end-point slope, (I(1023) - I(0)) / 1023.
    """
    try:
        table = {int(code): float(value) for code, value in dict(currents).items()}
    except (TypeError, ValueError) as error:
        raise MismatchError(f"garbled current table ({error})") from None
    missing = [code for code in CODES if code not in table]
    if missing:
        raise MismatchError(f"codes {missing[:4]} are missing")
    if not all(math.isfinite(table[code]) for code in CODES):
        raise MismatchError("currents must be finite")
    lsb = (table[ring.TOP_CODE] - table[0]) / ring.TOP_CODE
    if not lsb > 0:
        raise MismatchError(f"the current does not rise from code 0 to {ring.TOP_CODE}")
    return [(table[UNARY * k] - table[UNARY * k - 1]) / lsb for k in range(1, 32)]


def summary(samples):
    """Worst major step away from 1 LSB, the least step, and the samples with a negative step.

    SAMPLES is a list of step lists, one a sample.
    """
    if not samples:
        raise MismatchError("no samples")
    worst = least = None
    negative = 0
    for steps in samples:
        if len(steps) != 31:
            raise MismatchError(f"a sample has {len(steps)} major steps, 31 expected")
        far = max(steps, key=lambda step: abs(step - 1))
        worst = far if worst is None or abs(far - 1) > abs(worst - 1) else worst
        least = min(steps) if least is None else min(least, min(steps))
        negative += any(step < 0 for step in steps)
    return dict(worst_step_lsb=worst, least_step_lsb=least, negative_samples=negative, samples=len(samples))


def deck(header, netlist, vdd, seed):
    names = [f"u{line}" for line in range(31)] + [f"d{bit}" for bit in range(5)]
    lines = [f"* idac mismatch sample {seed}", f".include {header}", f".option seed={seed}",
             f".include {netlist}",
             f"vsup vdd 0 {vdd}", "vpd pd 0 0",
             "xbias pd ib_dac ib_cp ib_iro vdd 0 bias",
             "xcpd ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8",
             "xirod ib_iro ib_iro 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             f"xidac {' '.join(names)} ib_dac pd out vdd 0 idac",
             "vout out md 0",
             "* the ring's Md diode as the load",
             "xmd md md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3"]
    lines += [f"v{name} {name} 0 0" for name in names]
    lines += [".options num_threads=1", ".control"]
    for code in CODES:
        levels = ring._code_lines(code)
        lines += [f"alter v{name} dc={vdd * level:g}" for name, level in zip(names, levels)]
        lines += ["op", "print i(vout)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(log):
    # vout's current runs from out into md, against the DAC's sink current
    values = [-float(value) for value in re.findall(r"^i\(vout\)\s*=\s*(\S+)", log, re.MULTILINE)]
    if len(values) != len(CODES):
        raise MismatchError(f"{len(values)} currents in the log, {len(CODES)} expected")
    return dict(zip(CODES, values))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--corner", default="typical", choices=sorted(drift.CORNERS))
    parser.add_argument("--cells", default=str(spice.ROOT / "cells"), help="folder of the cells")
    parser.add_argument("--work", default=str(spice.ROOT / "build" / "idac_mismatch"))
    args = parser.parse_args()

    workdir = Path(args.work).resolve()
    try:
        header, netlist, vdd, _ = drift.corner_files(args.corner, args.cells, workdir)
        text = header.read_text().replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
        if "MC_MM_SWITCH=1" not in text:
            raise MismatchError("the header has no mismatch switch")
        header.write_text(text)
        samples = []
        for seed in range(1, args.samples + 1):
            log = spice.run(deck(header, netlist, vdd, seed), workdir, f"sample{seed}")
            steps = major_steps(currents(log))
            samples.append(steps)
            print(f"sample {seed}: steps {min(steps):.2f} to {max(steps):.2f} LSB", file=sys.stderr)
        figures = summary(samples)
    except (OSError, SpiceError, MismatchError) as error:
        print(f"idac mismatch run failed: {error}", file=sys.stderr)
        return 1

    print(f"worst_step_lsb = {figures['worst_step_lsb']:.3f}")
    print(f"least_step_lsb = {figures['least_step_lsb']:.3f}")
    print(f"negative_samples = {figures['negative_samples']}")
    print(f"samples = {figures['samples']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
