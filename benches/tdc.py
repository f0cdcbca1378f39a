#!/usr/bin/env python3
"""IRO-TDC bench: controller, IRO, sampler and wrap counter on the kit's transistors."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

TAPS = 9
STATES = 2 * TAPS
COUNT_BITS = 8
TURNS = 2 * COUNT_BITS
MODULUS = STATES * TURNS

TS = 20e-9
EDGE = 100e-12
SOURCE_OHMS = 1e3
FIRST_EDGE = 2e-9
READ_DELAY = 1.5e-9
CELLS = ("iro_ctrl", "iro", "sampler", "wrap_counter")

CORNERS = {
    "typical": ("tt", 27, 1.8),
    "slow": ("ss", 125, 1.71),
    "fast": ("ff", -40, 1.89),
}


class DecodeError(ValueError):
    pass


# decoding, as the logic does it

def _bits(values, width, name):
    if values is None:
        raise DecodeError(f"{name} is missing")
    bits = list(values)
    if len(bits) != width:
        raise DecodeError(f"{name} has {len(bits)} bits, expected {width}")
    for bit in bits:
        if isinstance(bit, bool) or bit in (0, 1):
            continue
        raise DecodeError(f"{name} holds {bit!r}, not a bit")
    return [int(bit) for bit in bits]


def fine_phase(taps):
    """Position of the IRO within its period, 0 to 17, from the sampled taps q0..q8."""
    p = _bits(taps, TAPS, "taps")
    s = [bit ^ (j % 2) for j, bit in enumerate(p)]
    if not is_johnson(s):
        raise DecodeError(f"taps {''.join(map(str, p))} hold a bubble")
    count = sum(s)
    return count - 1 if s[0] else STATES - 1 - count


def is_johnson(bits):
    """True for the 2n legal states of an n-bit Johnson counter."""
    b = _bits(bits, len(list(bits)), "code")
    ring = b + [1 - x for x in b]
    return sum(ring[i] != ring[i - 1] for i in range(len(ring))) == 2


def johnson_count(bits, width=COUNT_BITS):
    """Count 0 to 2*width-1 of a Johnson code (all zeros is 0, 1000... is 1)."""
    b = _bits(bits, width, "count")
    if not is_johnson(b):
        raise DecodeError(f"{''.join(map(str, b))} is no Johnson state")
    ones = sum(b)
    return ones if b[0] else (2 * width - ones) % (2 * width)


def unwrapped_phase(taps, forward, backward):
    """Phase in LSB modulo 288: 18 (F - B) + fine."""
    return (STATES * (johnson_count(forward) - johnson_count(backward)) + fine_phase(taps)) % MODULUS


def period_codes(phases, orders):
    """Code of each reference period from consecutive phases, negated where the order was 0.

    phases[k] is sampled at the end of period k and orders[k] is the order of period k, so the
    first period only gives the starting phase.
    """
    if len(phases) != len(orders):
        raise DecodeError("phases and orders differ in length")
    codes = []
    for k in range(1, len(phases)):
        step = (phases[k] - phases[k - 1] + MODULUS // 2) % MODULUS - MODULUS // 2
        if orders[k] not in (0, 1):
            raise DecodeError(f"order {orders[k]!r} is not a bit")
        codes.append(step if orders[k] else -step)
    return codes


# stimulus

def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def clock_pwl(rising, high, vdd, tstop):
    points = [(0.0, 0.0)]
    for t in rising:
        points += [(t, 0.0), (t + EDGE, vdd), (t + high, vdd), (t + high + EDGE, 0.0)]
    points = [p for p in points if p[0] < tstop]
    points.append((tstop, points[-1][1]))
    return _pwl(points)


def level_pwl(first, changes, vdd, tstop):
    points = [(0.0, first * vdd)]
    level = first
    for t, value in changes:
        points += [(t, level * vdd), (t + EDGE, value * vdd)]
        level = value
    points.append((tstop, level * vdd))
    return _pwl(points)


CELL_DIR = spice.ROOT / "cells"


def corner_setup(corner):
    """Model header, supply and temperature, from signoff when it runs the bench."""
    if os.environ.get("SIGNOFF_HEADER"):
        head = spice.signoff_header()
        temp = os.environ.get("SIGNOFF_TEMP")
        if temp:
            head += f".temp {temp}\n"
        return head, spice.supply()
    process, temp, vdd = CORNERS[corner]
    head = spice.kit_header(process) + f".temp {temp}\n"
    head += "".join(f".include {CELL_DIR / (cell + '.spice')}\n" for cell in CELLS)
    return head, vdd


def deck(corner, periods, offsets=None, orders=None, fwd=None, mid=True, probes=(), step=0.5e-9):
    """Transient deck of the four blocks for a number of reference periods.

    offsets[k] moves the mid edge of period k from Ts/2; orders[k] and fwd[k] are the values that
    the rising reference edge of period k loads.
    """
    head, vdd = corner_setup(corner)
    tstop = FIRST_EDGE + periods * TS + READ_DELAY + 0.5e-9
    refs = [FIRST_EDGE + k * TS for k in range(periods + 1)]
    offsets = offsets if offsets is not None else [0.0] * periods
    orders = orders if orders is not None else [1] * periods
    fwd = fwd if fwd is not None else [0] * periods
    mids = [refs[k] + TS / 2 + offsets[k] for k in range(periods)] if mid else []
    order_changes = [(refs[k] - TS / 4, orders[k]) for k in range(1, periods)]
    fwd_changes = [(refs[k] - TS / 4, fwd[k]) for k in range(1, periods)]
    lines = [
        "* comiro IRO-TDC bench",
        head.rstrip(),
        ".options num_threads=1 method=trap",
        f"vdd_iro vdd_iro 0 {vdd}",
        f"vdd_tdc vdd_tdc 0 {vdd}",
        f"vs_ref ref_s 0 {clock_pwl(refs, TS / 2, vdd, tstop)}",
        f"vs_mid mid_s 0 {clock_pwl(mids, TS / 4, vdd, tstop) if mids else 0}",
        f"vs_order order_s 0 {level_pwl(orders[0], order_changes, vdd, tstop)}",
        f"vs_fwd fwd_s 0 {level_pwl(fwd[0], fwd_changes, vdd, tstop)}",
        f"vs_run run_s 0 {_pwl([(0, 0), (FIRST_EDGE - 1.5e-9, 0), (FIRST_EDGE - 1.4e-9, vdd), (tstop, vdd)])}",
    ]
    for name in ("ref", "mid", "order", "fwd", "run"):
        lines.append(f"r_{name} {name}_s {name} {SOURCE_OHMS:g}")
    # bias current into the IRO's diode, as the bias cell gives it
    lines.append("i_bias vdd_tdc ib 20u")
    taps = " ".join(f"p{j}" for j in range(TAPS))
    q = " ".join(f"q{j}" for j in range(TAPS))
    wf = " ".join(f"wf{j}" for j in range(COUNT_BITS))
    wb = " ".join(f"wb{j}" for j in range(COUNT_BITS))
    lines += [
        "xctrl ref mid order fwd en enb vdd_tdc 0 iro_ctrl",
        f"xiro en enb run ib {taps} vdd_iro 0 iro",
        f"xsampler ref {taps} {q} vdd_tdc 0 sampler",
        f"xwrap ref p0 p4 {wf} {wb} vdd_tdc 0 wrap_counter",
    ]
    # routes between the blocks, and the logic's inputs
    lines += ["cw_en en 0 2f", "cw_enb enb 0 2f"]
    lines += [f"cw_p{j} p{j} 0 3f" for j in range(TAPS)]
    lines += [f"c_logic_{n} {n} 0 5f" for n in (q + " " + wf + " " + wb).split()]
    outputs = (q + " " + wf + " " + wb).split()
    sampled = " ".join(f"v({n})" for n in outputs)
    lines += [
        f".save {sampled} {' '.join(probes)}",
        f".tran {step:g} {tstop:.6e} 0 20p uic",
        ".control",
        "run",
        f"wrdata states.txt {sampled}",
    ]
    if probes:
        lines.append(f"wrdata probes.txt {' '.join(probes)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), refs, outputs, vdd


def simulate(workdir, name, text):
    start = time.process_time()
    before = os.times()
    log = spice.run(text, workdir, name)
    after = os.times()
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    return log, cpu + time.process_time() - start


def read_states(workdir, refs, outputs, vdd):
    """Sampler and wrap-counter outputs READ_DELAY after every reference edge but the first."""
    time_axis, data = spice.read_wrdata(Path(workdir) / "states.txt", outputs)
    states = []
    for t_ref in refs[1:]:
        k = int(np.searchsorted(time_axis, t_ref + READ_DELAY))
        if k >= len(time_axis):
            raise spice.SpiceError("run ended before the last reading")
        level = {n: data[n][k] for n in outputs}
        for n, v in level.items():
            if 0.2 * vdd < v < 0.8 * vdd:
                raise DecodeError(f"{n} sits at {v:.2f} V")
        bit = {n: int(v > vdd / 2) for n, v in level.items()}
        states.append((
            [bit[f"q{j}"] for j in range(TAPS)],
            [bit[f"wf{j}"] for j in range(COUNT_BITS)],
            [bit[f"wb{j}"] for j in range(COUNT_BITS)],
        ))
    return states


def run_codes(corner, workdir, name, offsets, orders):
    """Codes of periods 1.. of a run; period 0 starts the IRO and gives no code.

    A state that does not decode gives no phase, and the codes on either side of it are None.
    """
    text, refs, outputs, vdd = deck(corner, len(offsets), offsets=offsets, orders=orders)
    _, cpu = simulate(workdir, name, text)
    states = read_states(workdir, refs, outputs, vdd)
    phases = []
    bad = []
    for k, state in enumerate(states):
        try:
            phases.append(unwrapped_phase(*state))
        except DecodeError as error:
            phases.append(None)
            bad.append(f"period {k}: {error}")
    codes = []
    for k in range(1, len(phases)):
        if phases[k - 1] is None or phases[k] is None:
            codes.append(None)
        else:
            codes.append(period_codes(phases[k - 1:k + 1], orders[k - 1:k + 1])[0])
    return codes, phases, bad, cpu


def crossings(t, v, level):
    above = v > level
    k = np.where(~above[:-1] & above[1:])[0]
    return t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


def run_frequency(corner, workdir):
    """IRO frequency and supply current forward (fwd = 1) and backward (order = 0, no mid)."""
    probes = ("v(p0)", "i(vdd_iro)")
    text, refs, _, vdd = deck(corner, 2, orders=[1, 0], fwd=[1, 0], mid=False, probes=probes, step=5e-12)
    _, cpu = simulate(workdir, f"freq_{corner}", text)
    t, data = spice.read_wrdata(Path(workdir) / "probes.txt", ["p0", "i"])
    result = {}
    for label, k in (("fwd", 0), ("bwd", 1)):
        lo, hi = refs[k] + 3e-9, refs[k + 1] - 1e-9
        edges = crossings(t, data["p0"], vdd / 2)
        edges = edges[(edges > lo) & (edges < hi)]
        if len(edges) < 5:
            raise spice.SpiceError(f"{corner}: only {len(edges)} IRO edges {label}")
        result[f"f_{label}_ghz"] = (len(edges) - 1) / (edges[-1] - edges[0]) / 1e9
        window = (t >= edges[0]) & (t <= edges[-1])
        result[f"i_{label}_ua"] = -np.trapezoid(data["i"][window], t[window]) / (edges[-1] - edges[0]) * 1e6
    result["f_diff_pct"] = 100 * (result["f_fwd_ghz"] / result["f_bwd_ghz"] - 1)
    return result, cpu


def fit_line(x, y):
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "/tmp/work/tdc/bench"))
    parser.add_argument("--only", choices=("frequency", "thesis", "chop", "zero"), action="append")
    parser.add_argument("--cells", help="folder of the four cells, in place of the repository's")
    args = parser.parse_args()
    if args.cells:
        global CELL_DIR
        CELL_DIR = Path(args.cells).resolve()
    jobs = args.only or ["frequency", "thesis", "chop", "zero"]
    work = Path(args.work)
    corner = args.corner
    failed = False

    if "frequency" in jobs:
        result, cpu = run_frequency(corner, work)
        for key, value in result.items():
            print(f"{key} = {value:.4g}")
        print(f"cpu_frequency_s = {cpu:.1f}")

    # one offset a period, -1 ns to +1 ns, after a period that starts the IRO
    sweep = [0.0] + [k * 200e-12 for k in range(-5, 6)]
    for mode in ("thesis", "chop"):
        if mode not in jobs:
            continue
        orders = [1] * len(sweep) if mode == "thesis" else [1 - (k // 4) % 2 for k in range(len(sweep))]
        codes, _, bad, cpu = run_codes(corner, work, f"{mode}_{corner}", sweep, orders)
        good = np.array([c is not None for c in codes])
        x = np.array(sweep[1:len(codes) + 1])[good] * 1e12
        y = np.array([c for c in codes if c is not None], dtype=float)
        print(f"{mode}_codes = {' '.join(str(c) for c in codes)}")
        for line in bad:
            print(f"{mode}_bad_state: {line}")
        print(f"{mode}_bad_states = {len(bad)}")
        print(f"cpu_{mode}_s = {cpu:.1f}")
        if len(y) < 4:
            print(f"{mode}: too few decoded periods to fit")
            failed = True
            continue
        slope, intercept = fit_line(x, y)
        miss = np.abs(y - (slope * x + intercept)) >= STATES / 2
        if miss.any():
            slope, intercept = fit_line(x[~miss], y[~miss])
        residual = y[~miss] - (slope * x[~miss] + intercept)
        print(f"{mode}_lsb_ps = {1 / slope:.4g}")
        print(f"{mode}_zero_ps = {-intercept / slope:.4g}")
        print(f"{mode}_residual_rms_lsb = {np.sqrt(np.mean(residual ** 2)):.3g}")
        print(f"{mode}_wrap_errors = {int(miss.sum())}")
        if mode == "thesis":
            print(f"lsb_ps = {1 / slope:.4g}")
        failed |= bool(miss.any()) or bool(bad)

    if "zero" in jobs:
        offsets = [0.0] * 12
        codes, phases, bad, cpu = run_codes(corner, work, f"zero_{corner}", offsets, [1] * 12)
        print(f"zero_offset_codes = {' '.join(str(c) for c in codes)}")
        print(f"zero_offset_phases = {' '.join(str(p) for p in phases)}")
        for line in bad:
            print(f"zero_bad_state: {line}")
        print(f"zero_bad_states = {len(bad)}")
        print(f"cpu_zero_s = {cpu:.1f}")
        failed |= bool(bad)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
