#!/usr/bin/env python3
"""Plot of a lock transient from the loop bench's CSV."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("cycle", "time_ns", "phase_error_ps", "dac_code")


def read_lock_csv(path):
    """The bench's columns as float arrays, keyed by name. Raises ValueError on a bad file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing lock CSV {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}: no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise ValueError(f"{path}: no cycles")

    columns = {name: [] for name in COLUMNS}
    for number, row in enumerate(rows, start=2):
        for name in COLUMNS:
            try:
                value = float(row[name])
            except (TypeError, ValueError):
                raise ValueError(f"{path}, line {number}: {name} is {row[name]!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}, line {number}: {name} is not finite")
            columns[name].append(value)
    columns = {name: np.array(values) for name, values in columns.items()}
    if np.any(np.diff(columns["cycle"]) <= 0):
        raise ValueError(f"{path}: cycles are not increasing")
    return columns


def plot_lock(csv_path, png_path, title, window=20):
    """Phase error and DAC code per reference cycle, with the last WINDOW cycles shaded."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = read_lock_csv(csv_path)
    cycle = columns["cycle"]

    figure, (phase_axis, code_axis) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    figure.suptitle(title)

    # phase error
    phase_axis.plot(cycle, columns["phase_error_ps"], marker=".", markersize=4, linewidth=1)
    phase_axis.axhline(0, color="grey", linewidth=0.5)
    phase_axis.set_ylabel("phase error (ps)")

    # integral code
    code_axis.step(cycle, columns["dac_code"], where="post", linewidth=1)
    code_axis.set_ylabel("DAC code")
    code_axis.set_xlabel("reference cycle")

    # measurement window
    if cycle.size >= window:
        for axis in (phase_axis, code_axis):
            axis.axvspan(cycle[-window] - 0.5, cycle[-1] + 0.5, color="tab:green", alpha=0.12, linewidth=0)
        phase_axis.text(cycle[-1], phase_axis.get_ylim()[1], f"last {window} cycles",
                        ha="right", va="top", fontsize=8)

    for axis in (phase_axis, code_axis):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    png_path = Path(png_path)
    png_path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a lock transient from the loop bench's CSV.")
    parser.add_argument("csv", help="cycle, time_ns, phase_error_ps, dac_code")
    parser.add_argument("png")
    parser.add_argument("--corner", help="corner name for the title")
    parser.add_argument("--run", help="run name for the title")
    parser.add_argument("--title", help="whole title, in place of run and corner")
    parser.add_argument("--window", type=int, default=20, help="shaded measurement window, cycles")
    arguments = parser.parse_args(argv)

    if arguments.title:
        title = arguments.title
    elif arguments.corner and arguments.run:
        title = f"{arguments.run}, {arguments.corner} corner"
    else:
        parser.error("give --title, or both --run and --corner")

    try:
        plot_lock(arguments.csv, arguments.png, title, arguments.window)
    except ValueError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
