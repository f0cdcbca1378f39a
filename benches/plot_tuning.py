#!/usr/bin/env python3
"""Tuning curves: each band's frequency from DAC code 0 to 1023, from the ring bench's ring_sweep.csv."""

import argparse
import csv
import math
import sys
from pathlib import Path

COLUMNS = ("band", "f_code0_hz", "f_code1023_hz")
BANDS = 32


class TuningError(RuntimeError):
    pass


def read_sweep(path):
    """{band: (f at code 0, f at code 1023)} in Hz; every band once, each range rising."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TuningError(f"cannot read {path}: {error}") from error
    if not rows or any(column not in rows[0] for column in COLUMNS):
        raise TuningError(f"{path} lacks the columns {', '.join(COLUMNS)}")
    sweep = {}
    for row in rows:
        try:
            band = int(row["band"])
            low, high = float(row["f_code0_hz"]), float(row["f_code1023_hz"])
        except (TypeError, ValueError) as error:
            raise TuningError(f"{path}: garbled row {row}") from error
        if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
            raise TuningError(f"{path}: band {band} does not rise with code ({low:g} to {high:g} Hz)")
        if band in sweep:
            raise TuningError(f"{path}: band {band} twice")
        sweep[band] = (low, high)
    if sorted(sweep) != list(range(BANDS)):
        raise TuningError(f"{path}: bands {sorted(sweep)} are not 0 to {BANDS - 1}")
    return sweep


def coverage(sweep):
    """Lowest and highest frequency over every band and code, in Hz."""
    return min(low for low, _ in sweep.values()), max(high for _, high in sweep.values())


def plot(sweeps, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.5, 4))
    width = 0.8 / len(sweeps)
    for index, (label, sweep) in enumerate(sweeps):
        bands = sorted(sweep)
        lows = [sweep[band][0] / 1e9 for band in bands]
        highs = [sweep[band][1] / 1e9 for band in bands]
        offset = (index - (len(sweeps) - 1) / 2) * width
        axis.bar([band + offset for band in bands], [h - l for l, h in zip(lows, highs)], width, bottom=lows,
                 label=label)
    axis.axhline(0.6, color="k", lw=0.8, ls="--")
    axis.axhline(1.2, color="k", lw=0.8, ls="--")
    axis.set_xlabel("band")
    axis.set_ylabel("frequency, code 0 to 1023 (GHz)")
    axis.set_title(title, fontsize=10)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("sweeps", nargs="+", help="LABEL=PATH to a ring_sweep.csv")
    parser.add_argument("--title", default="ring tuning range by band (transistors)")
    args = parser.parse_args(argv)
    sweeps = []
    try:
        for item in args.sweeps:
            label, separator, path = item.partition("=")
            if not separator:
                raise TuningError(f"{item}: expected LABEL=PATH")
            sweep = read_sweep(path)
            low, high = coverage(sweep)
            print(f"{label}: {low / 1e6:.1f} to {high / 1e6:.1f} MHz")
            sweeps.append((label, sweep))
    except TuningError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    plot(sweeps, args.output, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
