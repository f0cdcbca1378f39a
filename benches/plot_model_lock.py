#!/usr/bin/env python3
"""Cold lock of the loop model at typical from the committed parameters, plotted to a PNG."""

import argparse
import csv
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model  # noqa: E402

STATES = ("off", "bias", "search", "DAC gain", "IRO", "Kp", "start", "run", "standby", "fail")


def read_trace(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise model.ModelError(f"{path} holds no cycles")
    return rows


def plot(rows, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = [float(row["time_us"]) for row in rows]
    phase = [float(row["phase_error_ps"]) if row["phase_error_ps"] else None for row in rows]
    ppm = [float(row["frequency_error_ppm"]) if row["frequency_error_ppm"] else None for row in rows]
    dac = [int(row["dac"]) for row in rows]
    state = [int(row["state"]) for row in rows]

    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(time, [min(max(p, -1e5), 1e5) if p is not None else None for p in ppm], lw=0.8)
    axes[0].set_yscale("symlog", linthresh=100)
    axes[0].axhspan(-100, 100, color="tab:green", alpha=0.15)
    axes[0].set_ylabel("f error (ppm)")
    axes[1].plot(time, phase, lw=0.8, color="tab:orange")
    axes[1].set_ylabel("phase error (ps)")
    axes[2].plot(time, dac, lw=0.8, color="tab:purple")
    axes[2].set_ylabel("DAC code")
    axes[2].set_xlabel("time from reset (us)")
    changes = [k for k in range(1, len(state)) if state[k] != state[k - 1]]
    top = axes[2].get_ylim()[1]
    for index, k in enumerate(changes):
        for axis in axes:
            axis.axvline(time[k], color="grey", lw=0.5, ls=":")
        name = STATES[state[k]] if state[k] < len(STATES) else str(state[k])
        # states a few cycles long would print on top of each other, so alternate the side
        side = -1 if index % 2 else 1
        axes[2].annotate(name, (time[k], top), xytext=(3 * side, 0), textcoords="offset points",
                         fontsize=7, rotation=90, va="top", ha="left" if side > 0 else "right")
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--params", default=str(model.ROOT / "tests/cases/model_params_typical.txt"))
    parser.add_argument("--n", type=int, default=24)
    args = parser.parse_args()
    try:
        binary = model.build()
        with tempfile.TemporaryDirectory() as work:
            trace = Path(work) / "cold.csv"
            figures, _, _ = model.run(binary, "cold", args.params, n=args.n, cycles=model.COLD_CYCLES, trace=trace)
            rows = read_trace(trace)
    except (model.ModelError, OSError, subprocess.SubprocessError) as error:
        print(f"cold lock plot failed: {error}", file=sys.stderr)
        return 1
    locked = f"locked at {figures['cold_lock_us']:.2f} us" if figures.get("cold_lock_locked") == 1 else "no lock"
    plot(rows, args.output, f"model cold lock, typical, N = {args.n}: {locked}")
    for name in ("cold_lock_us", "cold_lock_drift_ps_per_cycle", "cpu_s"):
        if name in figures:
            print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
