#!/usr/bin/env python3
"""Oscillator bench: every band at DAC codes 0 and 1023, band overlap, and the preset search."""

import csv
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402
from spice import SpiceError  # noqa: E402

BANDS = 32
TOP_CODE = 1023
MID_CODE = 512

EDGE = 100e-12  # logic edges, driven through 1 kOhm
START_SETTLE = 5e-9
CODE_SETTLE = 12e-9  # vctrl settles with a time constant of about 2 ns
BAND_SETTLE = 2  # periods
MEASURED = 2  # periods
WINDOW = 1.2  # segment length over the estimated need
STEPS = 25  # time steps a period, within 0.3 % of runs at 100
SETTLED = 0.01  # largest difference between the periods of the two halves of a measure
SPAN = 1.12  # rough f(1023) / f(0), for the segment lengths only
GROUP = 8  # bands a run, so that each run's time step suits its bands
PULSE = 20e-6  # pump current of the Kp run


class RingError(RuntimeError):
    pass


# measurement

def _table(freqs):
    """Check a sweep table: one (f at code 0, f at code 1023) pair in Hz a band, band 0 first."""
    try:
        rows = [(float(low), float(high)) for low, high in freqs]
    except (TypeError, ValueError) as error:
        raise RingError(f"garbled sweep table ({error})") from None
    if len(rows) != BANDS:
        raise RingError(f"sweep table has {len(rows)} bands, {BANDS} expected")
    for band, (low, high) in enumerate(rows):
        if not (math.isfinite(low) and math.isfinite(high)) or low <= 0:
            raise RingError(f"band {band}: frequencies {low!r}, {high!r} are not positive numbers")
        if high <= low:
            raise RingError(f"band {band}: code {TOP_CODE} gives {high:g} Hz, not above code 0 ({low:g} Hz)")
    return rows


def band_overlap(freqs):
    """Least overlap of adjacent bands in percent of the narrower band, and the lower band of that pair.

    Band k covers f(k, 0) to f(k, 1023), and its overlap with band k+1 is
    (f(k, 1023) - f(k+1, 0)) / min(width k, width k+1).
    """
    rows = _table(freqs)
    worst = None
    for band in range(BANDS - 1):
        (low, high), (next_low, next_high) = rows[band], rows[band + 1]
        share = 100.0 * (high - next_low) / min(high - low, next_high - next_low)
        if worst is None or share < worst[0]:
            worst = (share, band)
    return worst


def band_steps(freqs):
    """Largest and smallest relative step in percent from band k to band k+1 at either code.

    Returns ((largest, k), (smallest, k)). A negative smallest step means the bands are not monotonic.
    """
    rows = _table(freqs)
    steps = [(100.0 * (rows[band + 1][column] / rows[band][column] - 1.0), band)
             for column in (0, 1) for band in range(BANDS - 1)]
    return max(steps), min(steps)


def nearest_band(mid_freqs, target_hz):
    """Band whose mid-code frequency lies nearest TARGET_HZ on a log scale."""
    if len(mid_freqs) != BANDS:
        raise RingError(f"{len(mid_freqs)} mid-code frequencies, {BANDS} expected")
    values = [float(value) for value in mid_freqs]
    if not all(math.isfinite(value) and value > 0 for value in values) or target_hz <= 0:
        raise RingError("frequencies must be positive numbers")
    return min(range(BANDS), key=lambda band: abs(math.log(values[band] / target_hz)))


def code_for(points, target_hz):
    """DAC code for TARGET_HZ by linear interpolation between measured (code, Hz) points.

    The frequency must rise with the code. Targets outside the measured span get the end code.
    """
    points = sorted((int(code), float(freq)) for code, freq in points)
    if len(points) < 2:
        raise RingError("at least two measured codes are needed")
    codes = [code for code, _ in points]
    freqs = [freq for _, freq in points]
    if len(set(codes)) != len(codes) or not all(0 <= code <= TOP_CODE for code in codes):
        raise RingError(f"codes {codes} must be distinct and within 0 to {TOP_CODE}")
    if not all(math.isfinite(freq) and freq > 0 for freq in freqs):
        raise RingError("frequencies must be positive numbers")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise RingError("frequency does not rise with the DAC code")
    if target_hz <= freqs[0]:
        return codes[0]
    if target_hz >= freqs[-1]:
        return codes[-1]
    for (code_a, freq_a), (code_b, freq_b) in zip(points, points[1:]):
        if target_hz <= freq_b:
            return round(code_a + (code_b - code_a) * (target_hz - freq_a) / (freq_b - freq_a))


def estimate(f_bottom, f_top):
    """Frequency estimate for every band from two measured bands (0 and 31, same code).

    The period is taken as linear in the switched capacitance, which grows by one unit a band step down.
    """
    slope = (1.0 / f_bottom - 1.0 / f_top) / (BANDS - 1)
    return [1.0 / (1.0 / f_top + slope * (BANDS - 1 - band)) for band in range(BANDS)]


# testbench

def _bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def _code_lines(code):
    msb, lsb = code >> 5, code & 31
    return [1 if msb > line else 0 for line in range(31)] + _bits(lsb, 5)


def _line_names():
    return [f"u{line}" for line in range(31)] + [f"d{bit}" for bit in range(5)] + [f"b{bit}" for bit in range(5)]


def _pwl(levels, vdd):
    """PWL text for a logic line that takes LEVELS[i] = (time, 0 or 1) from each time on."""
    start = levels[0][1]
    if all(level == start for _, level in levels):
        return f"{vdd * start:g}"
    points = [(0.0, start)]
    for time, level in levels[1:]:
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    return "pwl(" + " ".join(f"{time:.6g} {vdd * level:g}" for time, level in points) + ")"


def fixture(vdd):
    """The blocks around the ring, with the loads of their next stages."""
    codes = " ".join(f"u{line}" for line in range(31)) + " " + " ".join(f"d{bit}" for bit in range(5))
    return f"""
vsup vdd 0 {vdd}
vring vddr 0 {vdd}
vpd pd 0 0

xbias pd ib_dac ib_cp ib_iro vdd 0 bias
xidac {codes} ib_dac pd md vdd 0 idac
xring md vctrl b0 b1 b2 b3 b4 en ringout vddr 0 ring
xoutbuf ringout clk_out vdd 0 outbuf

* next stages: pump and IRO bias diodes, pump output, prescaler input, clock load
xcpd ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=2
xirod ib_iro ib_iro 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=2
cpump vctrl 0 20f
xpsp psin ringout vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsn psin ringout 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cclk clk_out 0 0.5p

* wires between blocks
cw_md md 0 3f
cw_vctrl vctrl 0 5f
cw_ringout ringout 0 8f
cw_ib_dac ib_dac 0 3f
"""


def deck(segments, vdd, title, fastest, extra=""):
    """Deck that runs SEGMENTS back to back in one transient, with time steps for FASTEST (Hz).

    Each segment is a dict with band, code, start and stop (s), and measure (s), the time from
    which MEASURED periods of ringout are timed. EXTRA is added to the netlist.
    """
    lines = [f"* {title}", spice.signoff_header(), fixture(vdd), extra]

    # logic lines
    levels = {name: [] for name in _line_names()}
    for segment in segments:
        values = _code_lines(segment["code"]) + _bits(segment["band"], 5)
        for name, value in zip(_line_names(), values):
            levels[name].append((segment["start"], value))
    for name, steps in levels.items():
        lines.append(f"v{name} {name}_drive 0 {_pwl(steps, vdd)}")
        lines.append(f"r{name} {name}_drive {name} 1k")

    # The ring starts from its operating point with a short low pulse on en. The tail then already
    # carries its current, so vctrl sees no start-up step and the run needs no long settling.
    lines.append(f"ven en_drive 0 pwl(0 {vdd:g} 0.1n {vdd:g} 0.2n 0 0.5n 0 0.6n {vdd:g})")
    lines.append("ren en_drive en 1k")

    # measures
    # The count starts at the second edge after td, because ngspice can misplace an edge that
    # falls within a time step of td.
    half = vdd / 2
    for index, segment in enumerate(segments):
        td = segment["measure"]
        for name, edge in (("ta", 2), ("tm", 2 + MEASURED // 2), ("tb", 2 + MEASURED)):
            lines.append(f".meas tran {name}{index} when v(ringout)={half:g} rise={edge} td={td:.6g}")
        lines.append(f".meas tran vc{index} avg v(vctrl) from={td:.6g} to={segment['stop']:.6g}")

    stop = segments[-1]["stop"]
    step = 1.0 / (STEPS * fastest)
    # No device bypass: it halves the run time but lands the operating point on a false solution at
    # the fast corner.
    lines += [
        ".options num_threads=1 method=trap",
        ".save v(ringout) v(vctrl)",
        f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def plan(points, estimates):
    """Segments for POINTS, a list of (band, code), with frequency estimates in Hz.

    The ring starts at 0.6 ns. A code step waits for vctrl, a band step for BAND_SETTLE periods.
    """
    segments, time, code = [], 0.0, None
    for (band, code_now), f_est in zip(points, estimates):
        if code is None:
            settle = 0.6e-9 + START_SETTLE
        elif code_now != code:
            settle = CODE_SETTLE
        else:
            settle = BAND_SETTLE / f_est
        length = settle + WINDOW * (MEASURED + 2) / f_est
        segments.append(dict(band=band, code=code_now, start=time, stop=time + length,
                             measure=time + settle, f_est=f_est))
        time += length
        code = code_now
    return segments


def simulate(points, estimates, workdir, name, fastest=None):
    """Frequency (Hz) and mean vctrl (V) at each (band, code) in POINTS, from one ngspice run.

    ESTIMATES are guesses of the frequencies, which set the segment lengths. FASTEST sets the
    time step and defaults to a tenth above the highest guess.
    """
    vdd = spice.supply()
    segments = plan(points, estimates)
    fastest = fastest or 1.1 * max(estimates)
    log = spice.run(deck(segments, vdd, f"ring {name}", fastest), workdir, name)
    found = spice.measures(log)
    results = []
    for index, segment in enumerate(segments):
        point = f"{name}: band {segment['band']} code {segment['code']}"
        names = (f"ta{index}", f"tm{index}", f"tb{index}", f"vc{index}")
        if any(key not in found for key in names):
            raise RingError(f"{point}: measures are missing")
        first, middle, last, vctrl = (found[key] for key in names)
        if not segment["measure"] < first < middle < last <= segment["stop"]:
            raise RingError(f"{point}: edges at {first:g} to {last:g} s lie outside "
                            f"{segment['measure']:g} to {segment['stop']:g} s")
        halves = (middle - first) / (last - middle) * (MEASURED - MEASURED // 2) / (MEASURED // 2)
        if abs(halves - 1) > SETTLED:
            raise RingError(f"{point}: the two halves of the measure differ by {100 * (halves - 1):.2f} %")
        results.append((MEASURED / (last - first), vctrl))
    return results


def probe(code, workdir, name):
    """Frequencies of bands 0 and 31 at CODE, from wide windows and steps short enough for 2 and 1 GHz."""
    (f_top, _), = simulate([(BANDS - 1, code)], [1e9], workdir, f"{name}_top", 2e9)
    (f_bottom, _), = simulate([(0, code)], [0.35e9], workdir, f"{name}_bottom", 1e9)
    return f_bottom, f_top


def bands_at(code, guesses, workdir, name):
    """(Hz, vctrl) of every band at CODE, in runs of GROUP bands.

    Each run steps down through its bands, so that most steps switch capacitors in. A capacitor
    switched out takes several periods to settle while its bottom plate is pulled up.
    """
    results = []
    for first in range(0, BANDS, GROUP):
        bands = list(range(min(first + GROUP, BANDS) - 1, first - 1, -1))
        measured = simulate([(band, code) for band in bands], [guesses[band] for band in bands],
                            workdir, f"{name}_bands{first}")
        results += measured[::-1]
    return results


def sweep(workdir):
    """Rows of (f at code 0, f at code 1023, vctrl at code 0, vctrl at code 1023), band 0 first."""
    f_bottom, f_top = probe(0, workdir, "ring_probe")
    low = bands_at(0, estimate(f_bottom, f_top), workdir, "ring_code0")
    high = bands_at(TOP_CODE, [SPAN * freq for freq, _ in low], workdir, f"ring_code{TOP_CODE}")
    return [(a[0], b[0], a[1], b[1]) for a, b in zip(low, high)]


def preset(target_hz, workdir):
    """(band, code, measured Hz) nearest TARGET_HZ at the current corner.

    The band is the one whose mid-code frequency is nearest. The code is interpolated from five
    codes of that band and then verified by one more run, and by a second one after a correction.
    """
    workdir = Path(workdir)
    f_bottom, f_top = probe(MID_CODE, workdir, "preset_probe")
    guesses = estimate(f_bottom, f_top)
    mids = bands_at(MID_CODE, guesses, workdir, "preset")
    band = nearest_band([freq for freq, _ in mids], target_hz)

    codes = (0, 256, 512, 768, TOP_CODE)
    f_mid = mids[band][0]
    guesses = [f_mid * (0.85 + 0.3 * code / TOP_CODE) for code in codes]
    measured = simulate([(band, code) for code in codes], guesses, workdir, "preset_codes")
    code = code_for(list(zip(codes, [freq for freq, _ in measured])), target_hz)

    (freq, _), = simulate([(band, code)], [0.9 * target_hz], workdir, "preset_check")

    # one secant step when the check lands more than two codes' worth off
    slope = (measured[-1][0] - measured[0][0]) / TOP_CODE
    step = round((target_hz - freq) / slope)
    if abs(step) > 2:
        better = min(max(code + step, 0), TOP_CODE)
        (better_freq, _), = simulate([(band, better)], [0.9 * target_hz], workdir, "preset_recheck")
        if abs(better_freq - target_hz) < abs(freq - target_hz):
            code, freq = better, better_freq
    return band, code, freq


def kp(band, code, workdir, current=PULSE, width=1e-9, guess=1.2e9):
    """Proportional gain at one band and code: (Hz, Kp, vctrl in V).

    A pulse of CURRENT is drawn out of vctrl for WIDTH, and Kp is the advance of the later ringout
    edges, against a run without the pulse, divided by WIDTH. Both runs take 100 time steps a period,
    because the shift is a tenth of a period.
    """
    vdd = spice.supply()
    start = 0.6e-9 + START_SETTLE + 10 / guess
    after = start + width + CODE_SETTLE
    edges = range(1, 7)
    times = []
    for amplitude in (0.0, current):
        pulse = (f"ipump vctrl 0 pwl(0 0 {start:.6g} 0 {start + 20e-12:.6g} {amplitude:g} "
                 f"{start + width:.6g} {amplitude:g} {start + width + 20e-12:.6g} 0)")
        segments = [dict(band=band, code=code, start=0.0, stop=after + 10 / guess,
                         measure=start - 6 / guess, f_est=guess)]
        text = deck(segments, vdd, f"ring kp band {band} code {code}", 4 * guess, pulse)
        text = text.replace(".tran", "\n".join(
            f".meas tran te{edge} when v(ringout)={vdd / 2:g} rise={edge} td={after:.6g}" for edge in edges) + "\n.tran")
        name = f"kp_{band}_{code}_{'pulse' if amplitude else 'still'}"
        found = spice.measures(spice.run(text, workdir, name))
        keys = ["ta0", "tb0", "vc0"] + [f"te{edge}" for edge in edges]
        if any(key not in found for key in keys):
            raise RingError(f"{name}: measures are missing")
        times.append(found)
    still, pulsed = times
    freq = MEASURED / (still["tb0"] - still["ta0"])
    shifts = [still[f"te{edge}"] - pulsed[f"te{edge}"] for edge in edges]
    if max(shifts) - min(shifts) > 0.05 * abs(sum(shifts) / len(shifts)) + 1e-13:
        raise RingError(f"edge shifts {shifts} have not settled")
    return freq, sum(shifts) / len(shifts) / width, still["vc0"]


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    arguments = sys.argv[1:]
    try:
        if arguments[:1] == ["preset"] and len(arguments) == 2:
            band, code, freq = preset(float(arguments[1]), workdir)
            print(f"band = {band}\ncode = {code}\nfreq_mhz = {freq / 1e6:.3f}")
            return 0
        if arguments[:1] == ["kp"] and len(arguments) == 3:
            freq, gain, vctrl = kp(int(arguments[1]), int(arguments[2]), workdir)
            print(f"freq_mhz = {freq / 1e6:.3f}\nkp = {gain:.4f}\nkp_per_ua = {gain / (PULSE * 1e6):.5f}\nvctrl = {vctrl:.3f}")
            return 0
        if arguments:
            print("usage: ring.py [preset HZ | kp BAND CODE]", file=sys.stderr)
            return 2
    except (SpiceError, RingError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        return 1

    try:
        rows = sweep(workdir)
        pairs = [(row[0], row[1]) for row in rows]
        overlap, pair = band_overlap(pairs)
        (step, step_band), (least, least_band) = band_steps(pairs)
    except (SpiceError, RingError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        return 1

    with open(workdir / "ring_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_code0_hz", "f_code1023_hz", "vctrl_code0_v", "vctrl_code1023_v"])
        for band, row in enumerate(rows):
            writer.writerow([band, *(f"{value:.6g}" for value in row)])
    spans = [100.0 * (row[1] / row[0] - 1.0) for row in rows]
    print(
        f"least overlap between bands {pair} and {pair + 1}; steps {least:.2f} % (band {least_band}) "
        f"to {step:.2f} % (band {step_band}); DAC span {min(spans):.1f} to {max(spans):.1f} %; "
        f"vctrl {min(min(r[2], r[3]) for r in rows):.3f} to {max(max(r[2], r[3]) for r in rows):.3f} V",
        file=sys.stderr,
    )

    print(f"f_low_mhz = {rows[0][0] / 1e6:.2f}")
    print(f"f_high_mhz = {rows[-1][1] / 1e6:.2f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
