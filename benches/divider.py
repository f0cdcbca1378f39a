#!/usr/bin/env python3
"""Divider bench: prescaler and counter ratio over N, reset hold, and fb against mid skew.

With no option it runs benches/div_ratio.sp at the signoff corner. --corner runs it at a corner
of the specification or a crossing, --every-n runs every even N, --fmax searches the highest ring
frequency that still divides right, and --mismatch runs benches/div_mismatch.sp over seeded
samples at typical.
"""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cpump_bench  # noqa: E402
from cpump_bench import BenchError  # noqa: E402
from spice import SpiceError  # noqa: E402

CELLS = ["prescaler", "counter", "freq_counter", "pfd", "iro_ctrl"]
COLUMNS = ["f", "n", "period", "half", "reset_div", "fb_reset", "mid_reset", "mc_reset",
           "first", "width_ns", "delay_fb_ps", "delay_mid_ps"]
RATIO_TOLERANCE = 0.02  # ring cycles
RESET_LEVEL = 0.1  # share of vdd that fb, mid and mc may reach in reset
SKEW_LIMIT_PS = 15.0  # the static phase error budget's share for fb against mid
FMAX_RATIOS = (14, 24)


def read_rows(log):
    """Rows of the div_row lines as dicts of COLUMNS."""
    table = cpump_bench.rows(log, "div_row", len(COLUMNS))
    return [dict(zip(COLUMNS, row)) for row in table]


def faults(row, vdd):
    """What is wrong with one run of the divider, as a list of words (empty when it is right)."""
    found = []
    n = row["n"]
    if n < 12 or n > 24 or n % 2:
        raise BenchError(f"N = {n:g} is not an even number from 12 to 24")
    if abs(row["period"] - n) > RATIO_TOLERANCE:
        found.append(f"fb period {row['period']:.3f} cycles")
    if abs(row["half"] - n / 2) > RATIO_TOLERANCE:
        found.append(f"mid {row['half']:.3f} cycles after fb")
    if abs(row["reset_div"] - 2) > RATIO_TOLERANCE:
        found.append(f"prescaler divides by {row['reset_div']:.3f} in reset")
    for name in ("fb_reset", "mid_reset", "mc_reset"):
        if row[name] > RESET_LEVEL * vdd:
            found.append(f"{name.split('_')[0]} reaches {row[name]:.3f} V in reset")
    if abs(row["delay_mid_ps"] - row["delay_fb_ps"]) > SKEW_LIMIT_PS:
        found.append(f"fb to mid skew {row['delay_mid_ps'] - row['delay_fb_ps']:.1f} ps")
    return found


def figures(rows, vdd):
    """Figures of a div_ratio run: failures, the worst fb to mid skew and the delays at 1.2 GHz."""
    if not rows:
        raise BenchError("no divider runs")
    failures = 0
    for row in rows:
        wrong = faults(row, vdd)
        if wrong:
            failures += 1
            print(f"divider: f = {row['f'] / 1e9:g} GHz, N = {row['n']:g}: {'; '.join(wrong)}", file=sys.stderr)
    skews = [row["delay_mid_ps"] - row["delay_fb_ps"] for row in rows]
    worst = int(np.argmax(np.abs(skews)))
    top = [row for row in rows if row["n"] == 24 and abs(row["f"] - 1.2e9) < 1e6]
    result = {"div_failures": failures, "div_skew_ps": skews[worst]}
    if top:
        result["div_delay_fb_ps"] = top[0]["delay_fb_ps"]
        result["div_delay_mid_ps"] = top[0]["delay_mid_ps"]
    return result


def with_points(deck_text, points):
    """DECK_TEXT with its list of (Hz, N) runs replaced by POINTS."""
    freqs = " ".join(f"{f:.6g}" for f, _ in points)
    ratios = " ".join(f"{n:d}" for _, n in points)
    text, count = re.subn(r"^compose freqs values .*$", f"compose freqs values {freqs}", deck_text, flags=re.M)
    text, count_n = re.subn(r"^compose ratios values .*$", f"compose ratios values {ratios}", text, flags=re.M)
    if count != 1 or count_n != 1:
        raise BenchError("div_ratio.sp has no single list of frequencies and ratios")
    return text


def run_points(points, head, vdd, workdir, name):
    deck = (cpump_bench.BENCHES / "div_ratio.sp").read_text()
    title, _, body = with_points(deck, points).partition("\n")
    log = cpump_bench.spice.run(f"{title}\n{head}{body}", workdir, name)
    rows = read_rows(log)
    if len(rows) != len(points):
        raise BenchError(f"{name}: {len(rows)} runs of {len(points)} came back")
    return rows


def passes(rows, vdd):
    return all(not faults(row, vdd) for row in rows)


def divides_at(frequency, head, vdd, workdir, name):
    """Whether N = 14 and 24 both divide right at FREQUENCY.

    Above the divider's limit the edges that the deck measures never come, so a failed run
    counts as a divider that does not divide.
    """
    try:
        rows = run_points([(frequency, n) for n in FMAX_RATIOS], head, vdd, workdir, name)
    except (SpiceError, BenchError) as error:
        print(f"divider: {frequency / 1e9:.3f} GHz fails ({error})", file=sys.stderr)
        return False
    return passes(rows, vdd)


def fmax(head, vdd, workdir, low=1.5e9, high=4e9, resolution=0.05e9):
    """Highest ring frequency (Hz) at which N = 14 and 24 both divide right, by bisection.

    LOW must pass; the search stops when the bracket is narrower than RESOLUTION.
    """
    rows = run_points([(low, n) for n in FMAX_RATIOS], head, vdd, workdir, "fmax_low")
    if not passes(rows, vdd):
        raise BenchError(f"the divider already fails at {low / 1e9:g} GHz")
    if divides_at(high, head, vdd, workdir, "fmax_high"):
        return high
    step = 0
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if divides_at(middle, head, vdd, workdir, f"fmax_{step}"):
            low = middle
        else:
            high = middle
        step += 1
    return low


def mismatch(workdir, samples):
    """fb to mid skew (ps) of each seeded sample at typical, one ngspice run a sample."""
    conditions = cpump_bench.setting("typical")
    skews = []
    for seed in range(1, samples + 1):
        head = cpump_bench.header(conditions, CELLS, seed=seed)
        log = cpump_bench.run_deck("div_mismatch", head, workdir, f"div_mismatch_{seed}")
        found = cpump_bench.spice.measures(log)
        value = found.get("skew_ps")
        if value is None or not math.isfinite(value):
            raise BenchError(f"sample {seed}: the skew measure is missing")
        skews.append(value)
    return skews


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="a corner of the specification or a crossing, for runs outside signoff")
    parser.add_argument("--workdir", help="folder for decks and logs (default $SIGNOFF_DIR or the current one)")
    parser.add_argument("--fmax", action="store_true", help="search the highest ring frequency")
    parser.add_argument("--every-n", action="store_true", help="every even N at N x 50 MHz, and 1.5 GHz at N = 14 and 24")
    parser.add_argument("--mismatch", type=int, metavar="SAMPLES", help="seeded mismatch samples at typical")
    arguments = parser.parse_args()
    workdir = Path(arguments.workdir or os.environ.get("SIGNOFF_DIR", "."))
    start = time.process_time()
    try:
        if arguments.mismatch:
            skews = np.array(mismatch(workdir, arguments.mismatch))
            for seed, skew in enumerate(skews, 1):
                print(f"divider: sample {seed}: fb to mid skew {skew:.2f} ps", file=sys.stderr)
            print(f"div_mismatch_mean_ps = {skews.mean():.3f}")
            print(f"div_mismatch_sigma_ps = {skews.std():.3f}")
            print(f"div_mismatch_worst_ps = {np.abs(skews).max():.3f}")
        else:
            head, vdd = cpump_bench.bench_setup(arguments.corner, CELLS)
            if arguments.fmax:
                print(f"div_fmax_ghz = {fmax(head, vdd, workdir) / 1e9:.3f}")
            else:
                if arguments.every_n:
                    points = [(n * 50e6, n) for n in range(12, 25, 2)] + [(1.5e9, n) for n in FMAX_RATIOS]
                    rows = run_points(points, head, vdd, workdir, "div_ratio_every_n")
                else:
                    rows = read_rows(cpump_bench.run_deck("div_ratio", head, workdir))
                for name, value in figures(rows, vdd).items():
                    print(f"{name} = {value:.6g}")
    except (BenchError, SpiceError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {time.process_time() - start + cpump_bench.child_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
