#!/usr/bin/env python3
"""Transistor lock run of the whole loop at N = 24, judged by the lock rows."""

import csv
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT

# run plan
F_REF = 50e6
T_REF = 1 / F_REF
N = 24
F_OUT = N * F_REF
T_RAMP = 2e-9  # supply ramp at power-up
T_RESET = 20e-9  # logic reset released
T_FIRST = 70e-9  # first reference edge; the bias has started by cycle 0
SYNC = 2  # edges taken by the logic's reset synchroniser, so cycle 0 is edge SYNC
PFD_EN_CYCLE = 2  # pfd_en rises on the falling edge after this cycle
FIRST_COMPARED = PFD_EN_CYCLE + 1
PHASE_STEP = 1e-9  # feedback lags the first compared reference edge by this much
HOLD = 16  # accumulator held while the proportional path takes up the step, as on wake
COMPARED = 40  # reference cycles compared by the PFD in the run
WINDOW = 20  # cycles judged at the end
SETTLE_PS = 20.0  # settled once |phase error| stays below this ...
SETTLE_HOLD = 5  # ... for this many cycles
STEPS_PER_CYCLE = 50  # kit-notes: 50 time steps an output cycle for frequency

# loop gains from doc/loop_gains.rst, in place of the calibration that comes later
ICP_CODE = 5
KI_SHIFT_A = 4
KI_SHIFT_B = 15  # off
CHOP = 0
CHOP_HOLD = 16

RTL = ["rtl/comiro_pkg.sv", "rtl/tdc_decode.sv", "rtl/comiro_ctrl.sv", "rtl/comiro_cosim.sv"]
LOGIC_IN = (["ref_in", "rst_n"] + [f"q{k}" for k in range(9)] + [f"wf{k}" for k in range(8)]
            + [f"wb{k}" for k in range(8)] + [f"c{k}" for k in range(12)])
LOGIC_OUT = ([f"u{k}" for k in range(31)] + [f"d{k}" for k in range(5)] + [f"b{k}" for k in range(5)]
             + [f"i{k}" for k in range(4)] + [f"n{k}" for k in range(5)]
             + ["pfd_en", "force", "order", "fwd", "iro_run", "ring_en", "cnt_rst", "fc_gate",
                "fc_clear", "pd"])
CORE_PORTS = (["ref_in", "clk_out"] + LOGIC_OUT + [f"q{k}" for k in range(9)]
              + [f"wf{k}" for k in range(8)] + [f"wb{k}" for k in range(8)]
              + [f"c{k}" for k in range(12)] + ["vpwr", "0"])
SAVED = ["v(ref_in)", "v(xcore.fb)", "v(clk_out)", "i(vsupply)"]


def compile_logic(workdir, name, band, code, pfd_en_cycle, trace=0):
    """Icarus build of the logic with this run's presets."""
    params = {
        "TRACE": trace,
        "BAND": band, "DAC": code, "ICP": ICP_CODE, "N": N,
        "KI_SHIFT_A": KI_SHIFT_A, "KI_SHIFT_B": KI_SHIFT_B,
        "CHOP": CHOP, "CHOP_HOLD": CHOP_HOLD,
        "RING_EN_CYCLE": 0, "CNT_REL_CYCLE": 1, "PFD_EN_CYCLE": pfd_en_cycle,
        "INT_EN_CYCLE": FIRST_COMPARED + HOLD,
    }
    command = ["iverilog", "-g2012", "-s", "comiro_cosim", "-o", str(workdir / f"{name}.vvp")]
    for key, value in params.items():
        command += ["-P", f"comiro_cosim.{key}={value}"]
    command += [str(ROOT / path) for path in RTL]
    subprocess.run(command, check=True)
    return f"{name}.vvp"


def reference_edges(shifted_from, delta, count):
    """Rising edge times: edges before SHIFTED_FROM on the grid, the rest moved by DELTA."""
    return [T_FIRST + k * T_REF + (delta if k >= shifted_from else 0.0) for k in range(count)]


def reference_pwl(rises, falls, vdd, edge=100e-12):
    points = [(0.0, 0.0)]
    for time, level in sorted([(t, 1) for t in rises] + [(t, 0) for t in falls]):
        points.append((time - edge / 2, 0.0 if level else vdd))
        points.append((time + edge / 2, vdd if level else 0.0))
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def core_without_tdc():
    """The core with the IRO-TDC left out, for the open-loop run that only times the feedback."""
    tdc = ("xiro_ctrl ", "xiro ", "xsampler ", "xwrap_counter ")
    lines = (ROOT / "top/pll_core.spice").read_text().splitlines()
    kept, skipping = [], False
    for line in lines:
        if line.startswith(tdc):
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        kept.append(line)
    return "\n".join(kept) + "\n"


def deck(vvp, vdd, rises, falls, t_stop, title, core=None):
    bridge_in = " ".join(f"d_{net}" for net in LOGIC_IN)
    bridge_out = " ".join(f"l_{net}" for net in LOGIC_OUT)
    lines = [
        f"* {title}",
        spice.signoff_header().rstrip(),
        core or f".include {ROOT / 'top/pll_core.spice'}",
        ".options num_threads=1 method=trap klu",
        "",
        # The supply net is not called vdd: with the header's .param vdd, a top-level node of
        # that name left the whole core unpowered in ngspice 45.
        "* supply, ramped at power-up, and the clock-tree load",
        f"vsupply vpwr 0 pwl(0 0 {T_RAMP:.3e} {vdd})",
        "cload clk_out 0 0.5p",
        "",
        "* reference and reset through a driver's source impedance",
        f"vref ref_src 0 {reference_pwl(rises, falls, vdd)}",
        "rref ref_src ref_in 500",
        f"vrst rst_src 0 pwl(0 0 {T_RESET:.4e} 0 {T_RESET + 1e-10:.4e} {vdd})",
        "rrst rst_src rst_n 1k",
        "",
        "xcore " + " ".join(CORE_PORTS) + " pll_core",
        "",
        "* logic in d_cosim, between bridges",
        f".model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p)",
        f".model logic d_cosim(simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=10p)",
        "ain [" + " ".join(LOGIC_IN) + "] [" + bridge_in + "] to_digital",
        "acosim [" + bridge_in + "] [" + bridge_out + "] null logic",
        "aout [" + bridge_out + "] [" + " ".join(f"a_{net}" for net in LOGIC_OUT) + "] to_analog",
    ]
    lines += [f"r_{net} a_{net} {net} 1k" for net in LOGIC_OUT]
    if core:
        lines += [f"r_{net} {net} 0 1meg" for net in LOGIC_IN[2:]]
    max_step = 1 / (STEPS_PER_CYCLE * F_OUT)
    lines += [
        "",
        ".save " + " ".join(SAVED),
        # Start from power-up rather than an operating point: the DC solution of the whole core
        # can land where the ring's poly resistor has a negative voltage coefficient.
        f".tran {max_step:.4e} {t_stop:.6e} 0 {max_step:.4e} uic",
        ".control",
        # XSPICE drops trtol to 1 for the bridges; the logic is clocked at 50 MHz and the
        # maximum step bounds the error, so the usual 7 serves and the run is a third faster.
        "set xtrtol=7",
        "run",
        "wrdata waves.txt " + " ".join(SAVED),
        "rusage totaltime",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(text, workdir, name):
    log = spice.run(text, workdir, name)
    (workdir / "waves.txt").rename(workdir / f"{name}_waves.txt")
    time, waves = spice.read_wrdata(workdir / f"{name}_waves.txt", SAVED)
    return log, time, waves


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    vdd = spice.supply()
    half = vdd / 2

    # preset band and code from the ring at this corner
    band, code, f_ring = ring.preset(F_OUT, workdir / "preset")
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"preset_mhz = {f_ring / 1e6:.3f}")

    # open-loop run: where does the feedback edge fall?
    first = SYNC + FIRST_COMPARED
    count = first + 1
    rises = reference_edges(count, 0.0, count)
    falls = [t + T_REF / 2 for t in rises]
    t_stop = rises[first] + T_REF / 2
    # The IRO-TDC neither loads nor drives the ring and divider, so it is left out of this run.
    vvp = compile_logic(workdir, "open", band, code, 255)
    _, time, waves = run_deck(deck(vvp, vdd, rises, falls, t_stop, "comiro open-loop start",
                                   core_without_tdc()), workdir, "open")
    release = rises[first - 1] + T_REF / 2
    fb = measure.crossings(time, waves["v(xcore.fb)"], half)
    later = fb[fb > release]
    if later.size == 0:
        raise SystemExit("no feedback edge after the PFD release in the open-loop run")
    t_fb = later[0]

    # closed loop: the first compared reference edge leads that feedback edge by PHASE_STEP
    delta = t_fb - PHASE_STEP - rises[first]
    count = first + COMPARED
    rises = reference_edges(first, delta, count)
    falls = [t + T_REF / 2 for t in rises]
    falls[first - 1] = t_fb - 8e-9  # pfd_en rises here, after the previous feedback edge and ahead of the first compared pair
    t_stop = rises[-1] + 1e-9
    vvp = compile_logic(workdir, "loop", band, code, PFD_EN_CYCLE, trace=1)
    log, time, waves = run_deck(deck(vvp, vdd, rises, falls, t_stop, "comiro transistor lock run"),
                                workdir, "loop")

    # figures over the last WINDOW cycles
    ref = measure.crossings(time, waves["v(ref_in)"], half)
    ref = ref[ref > rises[first] - T_REF / 2]
    fb = measure.crossings(time, waves["v(xcore.fb)"], half)
    out = measure.crossings(time, waves["v(clk_out)"], half)
    errors = measure.phase_errors(ref, fb)
    print(f"first_error_ps = {errors[0] * 1e12:.1f}")
    if not 0.5 * PHASE_STEP < errors[0] < 1.2 * PHASE_STEP:
        raise SystemExit(f"the first compared pair is {errors[0] * 1e12:.0f} ps apart, not the {PHASE_STEP * 1e12:.0f} ps set up")
    t_start, t_end = measure.last_cycles(ref, WINDOW)
    settled = measure.settled_cycle(errors * 1e12, SETTLE_PS, SETTLE_HOLD)

    freq = abs(measure.freq_error_ppm(out, t_start, t_end, F_OUT))
    phase = measure.phase_error_ps(ref, fb, WINDOW)
    power = measure.power_mw(time, waves["i(vsupply)"], vdd, t_start, t_end)
    spur = measure.spur_dbc(time, waves["v(clk_out)"], t_start, t_end, F_REF, F_OUT)

    # DAC code held through each compared cycle, from the logic's trace
    trace = np.genfromtxt(workdir / "logic_trace.csv", delimiter=",", names=True)
    if trace.size < len(ref):
        raise SystemExit("logic trace is shorter than the run")
    trace_times = trace["time_ps"] * 1e-12
    with open(workdir / "lock.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_ns", "phase_error_ps", "dac_code"])
        for cycle, (t_ref, error) in enumerate(zip(ref, errors)):
            row = int(np.argmin(np.abs(trace_times - t_ref)))
            writer.writerow([cycle, f"{t_ref * 1e9:.4f}", f"{error * 1e12:.3f}", int(trace["dac"][row])])

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"settled_cycle = {settled if settled is not None else -1}")
    print(f"compared_cycles = {len(errors)}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    print(f"freq_error_ppm = {freq:.3f}")
    print(f"phase_error_ps = {phase:.3f}")
    print(f"power_mw = {power:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
