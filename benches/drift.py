#!/usr/bin/env python3
"""Drift bench: the DAC code that holds the ring's frequency at a preset band over temperature and supply."""

import argparse
import contextlib
import csv
import math
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ring  # noqa: E402
import spice  # noqa: E402
from spice import SpiceError  # noqa: E402

TARGETS = (1.2e9, 0.6e9)  # N = 24 and N = 12
TEMPERATURES = (-40, 125)
SUPPLIES = (1.71, 1.89)  # ends of the specified supply range
CODES = (0, 256, 512, 768, ring.TOP_CODE)
CELLS = ("bias", "idac", "ring", "outbuf")

# corners for runs outside signoff: lib section, res and cap files, temperature, supply
CORNERS = {
    "typical": ("tt", "nom", "nom", "typical", 27, 1.8),
    "slow": ("ss", "high", "high", "high", 125, 1.71),
    "fast": ("ff", "low", "low", "low", -40, 1.89),
}
MODELS = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")


class DriftError(RuntimeError):
    pass


# measurement

def _points(points):
    """Check (code, Hz) pairs and return them sorted by code."""
    try:
        rows = sorted((int(code), float(freq)) for code, freq in points)
    except (TypeError, ValueError) as error:
        raise DriftError(f"garbled code table ({error})") from None
    if len(rows) < 2:
        raise DriftError("at least two measured codes are needed")
    codes = [code for code, _ in rows]
    if len(set(codes)) != len(codes):
        raise DriftError(f"codes {codes} repeat")
    if not all(math.isfinite(freq) and freq > 0 for _, freq in rows):
        raise DriftError("frequencies must be positive numbers")
    if any(b[1] <= a[1] for a, b in zip(rows, rows[1:])):
        raise DriftError("frequency does not rise with the DAC code")
    return rows


def needed_code(points, target_hz):
    """Code (a float) at which the frequency reaches TARGET_HZ, from measured (code, Hz) points.

    Between points the frequency is taken as linear in the code. Outside them the nearest end
    segment is extended, so a target out of reach gives a code below the first or above the last.
    """
    rows = _points(points)
    if not (math.isfinite(target_hz) and target_hz > 0):
        raise DriftError(f"target {target_hz!r} is not a positive number")
    index = 0
    while index < len(rows) - 2 and target_hz > rows[index + 1][1]:
        index += 1
    (code_a, freq_a), (code_b, freq_b) = rows[index], rows[index + 1]
    return code_a + (code_b - code_a) * (target_hz - freq_a) / (freq_b - freq_a)


def drift_percent(freq, reference):
    try:
        valid = freq > 0 and reference > 0
    except TypeError:
        valid = False
    if not valid:
        raise DriftError(f"frequencies {freq!r} and {reference!r} must be positive")
    return 100.0 * (freq / reference - 1.0)


def largest(values):
    """The value of largest magnitude, the first of equals."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise DriftError(f"no finite values in {values}")
    return max(values, key=abs)


def summary(cases):
    """Figures from case rows, dicts with code, drift and kind.

    The kinds are preset, own (the held code rerun at the corner's condition), cold, hot, low and high.
    """
    groups = {}
    for case in cases:
        try:
            groups.setdefault(case["kind"], []).append(case)
            float(case["code"]), float(case["drift"])
        except (KeyError, TypeError, ValueError):
            raise DriftError(f"garbled case {case!r}") from None
    missing = {"preset", "cold", "hot"} - set(groups)
    if missing:
        raise DriftError(f"no {', '.join(sorted(missing))} case")
    codes = [float(case["code"]) for case in cases]
    figures = {
        "drift_code_min": min(codes),
        "drift_code_max": max(codes),
        "drift_cold_pct": largest(case["drift"] for case in groups["cold"]),
        "drift_hot_pct": largest(case["drift"] for case in groups["hot"]),
    }
    supply = groups.get("low", []) + groups.get("high", [])
    if supply:
        figures["drift_supply_pct"] = largest(case["drift"] for case in supply)
    return figures


# conditions

def corner_files(corner, cells, workdir):
    """Header and netlist of CORNER for runs outside signoff, written into WORKDIR."""
    process, res, cap, rescap, temp, vdd = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    lines = [f"* {corner}"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {kit}/continuous/parameters_{part}.spice"
              for part in (f"fet_{process}", f"res_{res}", f"cap_{cap}")]
    lines += [f".include {kit}/continuous/models_{part}.spice" for part in MODELS]
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {kit}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    netlist = workdir / "cells.spice"
    netlist.write_text("".join((Path(cells) / f"{cell}.spice").read_text() for cell in CELLS))
    return header, netlist, vdd


@contextlib.contextmanager
def condition(workdir, name, temp=None, vdd=None):
    """Runs the ring's decks at TEMP (C) and VDD (V) in place of the corner's own."""
    saved = {key: os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_VDD")}
    header = Path(workdir) / f"header_{name}.spice"
    text = f".include {saved['SIGNOFF_HEADER']}\n"
    if temp is not None:
        text += f".temp {temp}\n"
    header.write_text(text)
    os.environ["SIGNOFF_HEADER"] = str(header)
    if vdd is not None:
        os.environ["SIGNOFF_VDD"] = f"{vdd:.6g}"
    try:
        yield
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


# cases

def hold(band, code, target_hz, workdir, name):
    """Code that brings the held BAND back to TARGET_HZ under the current condition.

    Returns (code, Hz at the preset CODE, Hz at the new code or None when the code is out of reach
    and only extrapolated).
    """
    # The guesses sit a fifth low, so that the segments still hold their edges when the ring has
    # drifted slow, and the time step is set for a ring a fifth fast.
    codes = sorted(set(CODES) | {code})
    guesses = [0.8 * target_hz * (0.85 + 0.3 * value / ring.TOP_CODE) for value in codes]
    measured = ring.simulate([(band, value) for value in codes], guesses, workdir, name, 1.2 * target_hz * 1.15)
    points = [(value, freq) for value, (freq, _) in zip(codes, measured)]
    held = dict(points)[code]
    wanted = needed_code(points, target_hz)
    if not 0 <= round(wanted) <= ring.TOP_CODE:
        return wanted, held, None

    # one run at the code found, and one secant step if it lands more than two codes off
    check = round(wanted)
    (freq, _), = ring.simulate([(band, check)], [target_hz], workdir, f"{name}_check")
    slope = (points[-1][1] - points[0][1]) / ring.TOP_CODE
    step = round((target_hz - freq) / slope)
    if abs(step) > 2 and 0 <= check + step <= ring.TOP_CODE:
        (better, _), = ring.simulate([(band, check + step)], [target_hz], workdir, f"{name}_recheck")
        if abs(better - target_hz) < abs(freq - target_hz):
            check, freq = check + step, better
    return float(check), held, freq


def run(workdir):
    vdd = spice.supply()
    cases = []
    for target in TARGETS:
        label = f"{target / 1e6:.0f}"
        band, code, freq = ring.preset(target, workdir / f"preset_{label}")
        cases.append(dict(kind="preset", target=target, band=band, temp="own", vdd=vdd,
                          code=float(code), drift=0.0, freq=freq))

        # Every drift is taken against a run of the same plan at the corner's own condition, because
        # the preset's single-code runs read up to 0.5 % apart from it.
        conditions = [("own", None, None), ("cold", TEMPERATURES[0], None), ("hot", TEMPERATURES[1], None)]
        conditions += [("low" if supply < vdd else "high", None, supply)
                       for supply in SUPPLIES if abs(supply - vdd) > 1e-3]
        reference = None
        for kind, temp, supply in conditions:
            name = f"{kind}_{label}"
            with condition(workdir, name, temp, supply):
                needed, held, reached = hold(band, code, target, workdir, name)
            reference = reference or held
            cases.append(dict(kind=kind, target=target, band=band, temp=temp if temp is not None else "own",
                              vdd=supply or vdd, code=needed, drift=drift_percent(held, reference), freq=reached))
    return cases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS),
                        help="run outside signoff at this corner, with models from $PDK_ROOT")
    parser.add_argument("--cells", default=str(spice.ROOT / "cells"),
                        help="folder of the four cells for --corner (default: the repository's)")
    parser.add_argument("--work", help="work folder (default: $SIGNOFF_DIR, or build/drift/CORNER)")
    args = parser.parse_args()

    if args.corner:
        workdir = Path(args.work or spice.ROOT / "build" / "drift" / args.corner).resolve()
        try:
            header, netlist, vdd = corner_files(args.corner, args.cells, workdir)
        except OSError as error:
            print(f"drift bench failed: {error}", file=sys.stderr)
            return 1
        os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD=str(vdd))
    elif os.environ.get("SIGNOFF_HEADER"):
        workdir = Path(args.work or os.environ.get("SIGNOFF_DIR", ".")).resolve()
    else:
        parser.error("give --corner when signoff does not set SIGNOFF_HEADER")

    try:
        cases = run(workdir)
        figures = summary(cases)
    except (SpiceError, ring.RingError, DriftError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        return 1

    with open(workdir / "drift_cases.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["target_mhz", "kind", "band", "temp_c", "vdd_v", "code", "drift_pct", "reached_mhz"])
        for case in cases:
            reached = f"{case['freq'] / 1e6:.3f}" if case["freq"] else "out of reach"
            row = [f"{case['target'] / 1e6:.0f}", case["kind"], case["band"], case["temp"],
                   f"{case['vdd']:.4g}", f"{case['code']:.1f}", f"{case['drift']:.2f}", reached]
            writer.writerow(row)
            print(" ".join(str(value) for value in row), file=sys.stderr)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    print(f"drift_cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
