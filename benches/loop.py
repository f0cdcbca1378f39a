#!/usr/bin/env python3
"""Loop bench at N = 24: the model's settling run, then the whole transistor loop started in lock, and a phase step."""

import argparse
import csv
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from spice import SpiceError  # noqa: E402

ROOT = spice.ROOT

F_REF = 50e6
T_REF = 1 / F_REF
N = 24
F_OUT = N * F_REF
STEPS_PER_CYCLE = 50  # time steps an output cycle, as in the ring run that gives the preset

# sources and loads
REF_EDGE = 100e-12
REF_OHMS = 500
LOGIC_OHMS = 1e3
LOGIC_LOAD = 5e-15
CLOCK_LOAD = 0.5e-12
T_RESET = 10e-9
FIRST_EDGE = 12e-9
PRESET_PERIOD = 2.5e-9  # reference period while the logic takes its preset writes
RING_LEAD = 12e-9  # the ring runs this long before the counter restarts
HOLD_RELEASE = 5e-9  # the deck's hold of the preset lines ends here, after the wrapper drives them

# gains of the manual start, the nominal calibration result (doc/loop_gains.rst)
ICP = 16
KI_MANTISSA = 16
KI_SHIFT = 8
CHOP_HOLD = 16

# run plan
PHASE_ERROR = 1e-9  # start of the settling runs
HANDOVER_START = 15e-9  # the hand-over times the ring from this long after the counter's restart, once it has settled
HANDOVER_STOP = 1.5 * T_REF  # to this long after it, past the first feedback edge
SETTLING_CYCLES = 4  # compared cycles ahead of the judged window, never judged
LOCK_CYCLES = 20  # compared cycles in lock, all judged, and the step's baseline
STEP = 100e-12  # reference moved this much earlier, so fb lags more
STEP_CYCLES = 10  # compared after the step, closed by one more edge
SETTLE_BAND_PS = 10.0  # band around the judged mean for the settled cycle
ACQUIRE_CYCLES = 160
DRIFT_LIMIT = 0.4  # ps a cycle over the judged window; a moving window is never judged
JUDGED_IN_LOCK = ("freq_error_ppm", "phase_error_ps", "kp_transistor", "kp_model", "kp_difference_pct",
                  "step_error_pct")

LOGIC_IN = (["ref_in", "rst_n"] + [f"q{k}" for k in range(9)] + [f"wf{k}" for k in range(8)]
            + [f"wb{k}" for k in range(8)] + [f"c{k}" for k in range(12)])
LOGIC_OUT = ([f"u{k}" for k in range(31)] + [f"d{k}" for k in range(5)] + [f"b{k}" for k in range(5)]
             + [f"i{k}" for k in range(5)] + [f"n{k}" for k in range(5)]
             + ["pfd_en", "force", "order", "fwd", "iro_run", "ring_en", "cnt_rst", "fc_gate",
                "fc_clear", "fc_sel", "pd"])
CORE_PORTS = ["ref_in", "clk_out"] + LOGIC_OUT + LOGIC_IN[2:] + ["vpwr", "0"]
SAVED = ["v(ref_in)", "v(xcore.fb)", "v(clk_out)", "i(vsupply)"]


class LoopError(RuntimeError):
    pass


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


# logic

def rtl_sources():
    """The logic's sources, package first and the co-simulation wrapper last."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    first = [path for path in sources if path.name.endswith("_pkg.sv")]
    last = [path for path in sources if path.name == "comiro_cosim.sv"]
    if not last:
        raise LoopError("rtl/comiro_cosim.sv is missing")
    return first + [path for path in sources if path not in first + last] + last


def presets_for(band, dac, fraction, offset, int_hold=0, trace=0):
    """Parameters of the co-simulation wrapper for a manual start from these codes."""
    return {
        "BAND": band, "DAC": dac, "ACC_FRACTION": fraction, "ICP": ICP,
        "KI_MANTISSA": KI_MANTISSA, "KI_SHIFT": KI_SHIFT, "N": N,
        "CHOP": 1, "CHOP_HOLD": CHOP_HOLD, "ESTIMATOR": 1, "OFFSET": offset, "INT_HOLD": int_hold,
        "MANUAL": 1, "WRITE_CYCLE": 0, "BIAS_CYCLES": 1, "SETTLE_CYCLES": 2, "START_CYCLES": 2,
        "HOLD_CODES": 1, "TRACE": trace,
    }


def build_logic(workdir, name, presets):
    """Icarus build of the wrapper with PRESETS as its parameters."""
    output = Path(workdir) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", "comiro_cosim", "-o", str(output)]
    for key, value in presets.items():
        command += ["-P", f"comiro_cosim.{key}={int(value)}"]
    done = subprocess.run(command + [str(path) for path in rtl_sources()], capture_output=True, text=True)
    if done.returncode != 0:
        raise LoopError(f"iverilog failed on the logic: {done.stderr.strip()[:400]}")
    return output


def timeline(workdir, presets):
    """(ready, restart, release): the reference edges, counted from 0 after reset, from which the
    ring runs at its preset codes, at which the counter restarts, and at which the first pair is
    compared.

    They come from an Icarus run of the same build with an ideal clock, so the bench follows the
    logic's own sequence.
    """
    workdir = Path(workdir)
    text = "\n".join([
        "`timescale 1ps / 1ps",
        "module timeline_tb;",
        "  logic clk = 1'b0, rst_n = 1'bx;",
        "  wire [0:31] out_low;",
        "  wire [0:29] out_high;",
        "  integer edge_count;",
        "  comiro_cosim #(" + ", ".join(f".{key}({int(value)})" for key, value in presets.items() if key != "TRACE")
        + ") logic_under_test (.in_0_31({clk, rst_n, 30'd0}), .in_32_38(7'd0), .out_0_31(out_low), .out_32_61(out_high));",
        "  initial begin",
        "    #100 rst_n = 1'b0;",
        "    #4900 rst_n = 1'b1;",
        "    for (edge_count = 0; edge_count < 400; edge_count = edge_count + 1) begin",
        "      #5000 clk = 1'b1;",
        "      #1 $display(\"rise %0d %b%b\", edge_count, out_low, out_high);",
        "      #4999 clk = 1'b0;",
        "      #1 $display(\"fall %0d %b%b\", edge_count, out_low, out_high);",
        "    end",
        "    $finish;",
        "  end",
        "endmodule",
    ])
    (workdir / "timeline_tb.sv").write_text(text + "\n")
    program = workdir / "timeline.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "timeline_tb", "-o", str(program), str(workdir / "timeline_tb.sv")]
                          + [str(path) for path in rtl_sources()], capture_output=True, text=True)
    if done.returncode != 0:
        raise LoopError(f"iverilog failed on the timeline bench: {done.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=workdir, timeout=120)
    return parse_timeline(done.stdout)


def parse_timeline(text):
    """Edges from the timeline bench's lines: 'rise|fall EDGE BITS', BITS the outputs in LOGIC_OUT order."""
    pin = {name: LOGIC_OUT.index(name) for name in ("ring_en", "cnt_rst", "pfd_en")}
    codes = slice(0, LOGIC_OUT.index("pfd_en"))
    rises, restart, release = [], None, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("rise", "fall"):
            continue
        if len(words) != 3 or not words[1].isdigit() or len(words[2]) != len(LOGIC_OUT) \
                or set(words[2]) - set("01xz"):
            raise LoopError(f"garbled line from the timeline bench: {line!r}")
        edge, bits = int(words[1]), words[2]
        if words[0] == "rise":
            rises.append(bits)
            if restart is None and bits[pin["ring_en"]] == "1" and bits[pin["cnt_rst"]] == "0":
                restart = edge
        elif restart is not None and release is None and bits[pin["pfd_en"]] == "1":
            release = edge + 1
    if restart is None or release is None:
        raise LoopError(f"the logic did not start the loop from its presets (counter restart at edge {restart}, "
                        f"first compared edge {release})")

    # the ring runs at the codes it keeps from READY to the restart
    ready = restart
    while ready > 0 and rises[ready - 1][pin["ring_en"]] == "1" and rises[ready - 1][codes] == rises[restart][codes]:
        ready -= 1
    if ready == restart:
        raise LoopError(f"the ring starts or its codes change at the counter's restart (edge {restart})")
    return ready, restart, release


# testbench

def reference_edges(ready, restart, count, shifts=()):
    """COUNT rising reference edges: PRESET_PERIOD apart until the ring runs at its preset codes,
    RING_LEAD shared among the edges up to the counter's restart, then T_REF apart.

    SHIFTS holds (edge, seconds) pairs, each moving that edge and every later one.
    """
    edges, now = [], FIRST_EDGE
    for edge in range(count):
        edges.append(now)
        if edge < ready:
            now += PRESET_PERIOD
        elif edge < restart:
            now += max(PRESET_PERIOD, RING_LEAD / (restart - ready))
        else:
            now += T_REF
    edges = np.array(edges)
    for first, seconds in shifts:
        edges[first:] += seconds
    return edges


def reference_pwl(rises, vdd):
    """Reference high for the first half of each period, with REF_EDGE edges."""
    points = [(0.0, 0.0)]
    for index, rise in enumerate(rises):
        following = rises[index + 1] if index + 1 < len(rises) else rise + T_REF
        for time_point, level in ((rise, vdd), (0.5 * (rise + following), 0.0)):
            points += [(time_point - REF_EDGE / 2, points[-1][1]), (time_point + REF_EDGE / 2, level)]
    return "pwl(" + " ".join(f"{t:.7e} {v:g}" for t, v in points) + ")"


def deck(vvp, vdd, rises, t_stop, title, pfd_parked=False, saved=SAVED, held=None):
    """The whole core, logic in d_cosim, from an operating point with the bias already up.

    HELD maps DAC and band lines to the levels they take at the operating point.
    """
    pins = {net: net for net in LOGIC_OUT}
    # The logic powers the bias down in reset and up after its preset writes, which would add
    # some 150 ns of start-up that this bench does not judge. The bias stays on from the
    # operating point instead, and the logic's pd only drives a load.
    pins["pd"] = "pd_logic"
    if pfd_parked:
        pins["pfd_en"] = "pfd_en_logic"
    held = held or {}
    inputs = " ".join(f"d_{net}" for net in LOGIC_IN)
    outputs = " ".join(f"g_{net}" if net in held else f"l_{net}" for net in LOGIC_OUT)
    lines = [
        f"* {title}",
        spice.signoff_header().rstrip(),
        f".include {ROOT / 'top/pll_core.spice'}",
        # reltol 2e-3 saves 6 % of the Newton iterations and moved the ring by 8 ppm and the
        # phase error by 1.5 ps against reltol 1e-3, where the 50-step rule itself is 460 ppm
        ".options num_threads=1 method=trap klu reltol=2e-3",
        "",
        # The supply net is not called vdd, because the header's .param vdd disconnected a
        # top-level node of that name in ngspice 45
        f"vsupply vpwr 0 {vdd}",
        f"cload clk_out 0 {CLOCK_LOAD:g}",
        "",
        "* reference and reset through a driver's source impedance",
        f"vref ref_src 0 {reference_pwl(rises, vdd)}",
        f"rref ref_src ref_in {REF_OHMS}",
        f"vrst rst_src 0 pwl(0 0 {T_RESET:.4e} 0 {T_RESET + REF_EDGE:.4e} {vdd})",
        f"rrst rst_src rst_n {LOGIC_OHMS:g}",
        "",
        "xcore " + " ".join(CORE_PORTS) + " pll_core",
        f"rpd_held pd 0 {LOGIC_OHMS:g}",
        "",
        "* logic in d_cosim between bridges that read a mid-rail level as unknown",
        f".model to_digital adc_bridge(in_low={0.3 * vdd:.4g} in_high={0.7 * vdd:.4g} rise_delay=1p fall_delay=1p)",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4g} t_rise=100p t_fall=100p)",
        f".model logic d_cosim(simulation=\"ivlng\" sim_args=[\"{vvp.name}\"] delay=10p)",
        f"ain [{' '.join(LOGIC_IN)}] [{inputs}] to_digital",
        f"acosim [{inputs}] [{outputs}] null logic",
        f"aout [{' '.join(f'l_{net}' for net in LOGIC_OUT)}] [{' '.join(f'a_{net}' for net in LOGIC_OUT)}] to_analog",
    ]
    if held:
        # d_cosim drives nothing at the operating point, so its lines would start at code 0 and
        # band 0 and step to the presets at time 0. A hold level, high at the operating point and
        # low once the logic's wrapper drives the same presets, gives the lines their preset levels
        # there instead.
        lines += [
            "",
            "* preset codes at the operating point",
            f"vhold hold_src 0 pwl(0 {vdd} {HOLD_RELEASE:.4e} {vdd} {HOLD_RELEASE + REF_EDGE:.4e} 0)",
            f"ahold [hold_src] [d_hold] to_digital",
            "ahold_n d_hold d_hold_n hold_not",
            ".model hold_not d_inverter(rise_delay=1p fall_delay=1p)",
            ".model hold_high d_or(rise_delay=1p fall_delay=1p)",
            ".model hold_low d_and(rise_delay=1p fall_delay=1p)",
        ]
        lines += [f"ahold_{net} [g_{net} d_hold] l_{net} hold_high" if level
                  else f"ahold_{net} [g_{net} d_hold_n] l_{net} hold_low" for net, level in held.items()]
    lines += [f"c_{net} {net} 0 {LOGIC_LOAD:g}" for net in LOGIC_IN]
    lines += [f"r_{net} a_{net} {pins[net]} {LOGIC_OHMS:g}" for net in LOGIC_OUT]
    lines += [f"c_{pins[net]} {pins[net]} 0 {LOGIC_LOAD:g}" for net in ("pd", "pfd_en") if pins[net] != net]
    if pfd_parked:
        lines.append(f"rpfd_parked pfd_en 0 {LOGIC_OHMS:g}")
    step = 1 / (STEPS_PER_CYCLE * F_OUT)
    lines += [
        "",
        ".save " + " ".join(saved),
        f".tran {step:.4e} {t_stop:.7e} 0 {step:.4e}",
        ".control",
        # XSPICE drops trtol to 1 for its bridges, which took 58 % more Newton iterations for a
        # 53 ppm change of the ring; the maximum step bounds the error
        "set xtrtol=7",
        "run",
        "wrdata waves.txt " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(text, workdir, name, saved=SAVED):
    spice.run(text, workdir, name)
    waves_path = Path(workdir) / f"{name}_waves.txt"
    (Path(workdir) / "waves.txt").replace(waves_path)
    return spice.read_wrdata(waves_path, saved)


# hand-over

def fitted_frequency(params, band, code):
    """The model's ring frequency at BAND and CODE with no pump current (doc/model.rst)."""
    x = (np.asarray(code, dtype=float) - 512) / 512
    h1, h2, h3 = (np.interp(band, params["ring.shape_bands"], params[f"ring.shape_h{k}"]) for k in (1, 2, 3))
    return params["ring.f_mid"][band] * (1 + x * (h1 + x * (h2 + x * h3)))


def fitted_code(params, band, target_hz):
    """The code, with a fraction, at which the model's ring runs at TARGET_HZ."""
    codes = np.arange(1024)
    table = fitted_frequency(params, band, codes)
    if np.any(np.diff(table) <= 0) or not table[0] <= target_hz <= table[-1]:
        raise LoopError(f"the fitted ring of band {band} does not cover {target_hz / 1e9:g} GHz monotonically")
    return float(np.interp(target_hz, table, codes))


def split_code(code):
    """DAC code and accumulator fraction in 1/256 (a multiple of 4, as the DAC register holds it)."""
    whole = math.floor(code)
    fraction = int(round((code - whole) * 64)) * 4
    if fraction == 256:
        whole, fraction = whole + 1, 0
    if not 0 <= whole <= 1023:
        raise LoopError(f"code {code:.2f} lies outside the DAC")
    return whole, fraction


def handover(workdir, vdd, band, code, offset, params):
    """The loop deck at BAND, CODE with the PFD parked in reset, to just past the first feedback edge.

    Returns the code (with a fraction) that gives N fref in the loop's own conditions, and the
    first feedback edge after the counter's restart with what is needed to move it to another code.
    """
    import fit

    presets = presets_for(band, code, 128, offset)
    ready, restart, release = timeline(workdir, presets)
    rises = reference_edges(ready, restart, release + 1)
    vvp = build_logic(workdir, "handover", presets)
    t_stop = rises[restart] + HANDOVER_STOP
    time_points, waves = run_deck(deck(vvp, vdd, rises, t_stop, "comiro loop hand-over", True,
                                       held=fit.line_levels(code, band)), workdir, "handover")

    half = vdd / 2
    fb = measure.crossings(time_points, waves["v(xcore.fb)"], half)
    fb = fb[fb > rises[restart]]
    if fb.size == 0:
        raise LoopError("the hand-over run gave no feedback edge after the counter's restart")
    out = measure.crossings(time_points, waves["v(clk_out)"], half)
    frequency = measure.output_frequency(out, rises[restart] + HANDOVER_START, t_stop - 0.5e-9)
    slope = float(fitted_frequency(params, band, code + 8) - fitted_frequency(params, band, code - 8)) / 16
    if not slope > 0:
        raise LoopError(f"the fitted DAC gain at band {band}, code {code} is not positive")
    return dict(code=code + (F_OUT - frequency) / slope, preset=code, frequency=frequency, slope=slope,
                first_fb=float(fb[0]), ring_start=float(rises[ready]), timeline=(ready, restart, release))


def first_compared(state, code, start_error):
    """Shift of the reference from the first compared edge on, so that fb lags it by START_ERROR.

    The first feedback edge is moved by the frequency change of CODE against the hand-over's code
    over the time the ring has run.
    """
    ready, restart, release = state["timeline"]
    change = state["slope"] * (code - state["preset"]) / F_OUT
    first_fb = state["first_fb"] - change * (state["first_fb"] - state["ring_start"])
    return first_fb - start_error - reference_edges(ready, restart, release + 1)[release]


# runs in lock

def run_loop(workdir, vdd, band, code, offset, start_error, state, compared, shifts=(), int_hold=0, name="lock"):
    """The loop from CODE with fb START_ERROR behind the first compared edge, for COMPARED cycles
    closed by one more edge. SHIFTS are (compared cycle, seconds) moves of the reference.

    Returns the compared reference edges, the phase errors (ps), the output edges, the waves and
    the DAC code of each compared cycle.
    """
    import fit

    whole, fraction = split_code(code)
    presets = presets_for(band, whole, fraction, offset, int_hold, trace=1)
    ready, restart, release = timeline(workdir, presets)
    if (ready, restart, release) != state["timeline"]:
        raise LoopError("the logic's timeline differs from the hand-over run's")
    moves = [(release, first_compared(state, code, start_error))]
    moves += [(release + cycle, seconds) for cycle, seconds in shifts]
    rises = reference_edges(ready, restart, release + compared + 1, moves)

    vvp = build_logic(workdir, name, presets)
    # two output periods past the last compared edge, so that its cycle can be counted
    time_points, waves = run_deck(deck(vvp, vdd, rises, rises[-1] + 2e-9, f"comiro transistor loop, {name}",
                                       held=fit.line_levels(whole, band)), workdir, name)
    half = vdd / 2
    ref = measure.crossings(time_points, waves["v(ref_in)"], half)
    # the first compared edge can follow the counter's restart by a few ns
    ref = ref[ref > 0.5 * (rises[release - 1] + rises[release])]
    if ref.size != compared + 1:
        raise LoopError(f"{ref.size} compared reference edges, {compared + 1} expected")
    fb = measure.crossings(time_points, waves["v(xcore.fb)"], half)
    out = measure.crossings(time_points, waves["v(clk_out)"], half)
    errors = measure.phase_errors(ref[:-1], fb) * 1e12
    codes = dac_codes(workdir / "logic_trace.csv", ref[:-1])
    write_lock_csv(workdir / f"{name}.csv", ref[:-1], errors, codes)
    return ref, errors, out, time_points, waves, codes


def dac_codes(trace_path, ref):
    """The DAC code that the logic holds at each reference edge, from its trace."""
    try:
        trace = np.genfromtxt(trace_path, delimiter=",", names=True)
    except (OSError, ValueError) as error:
        raise LoopError(f"no logic trace: {error}") from None
    if trace.ndim != 1 or trace.size < 2 or not {"time_ps", "dac"} <= set(trace.dtype.names or ()):
        raise LoopError(f"{trace_path} holds no DAC trace")
    times = trace["time_ps"] * 1e-12
    rows = np.clip(np.searchsorted(times, ref), 0, times.size - 1)
    return trace["dac"][rows].astype(int)


def write_lock_csv(path, ref, errors, codes):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_ns", "phase_error_ps", "dac_code"])
        for cycle, (t_ref, error, code) in enumerate(zip(ref, errors, codes)):
            writer.writerow([cycle, f"{t_ref * 1e9:.4f}", f"{error:.3f}", int(code)])


def lock_figures(ref, errors, out, time_points, waves, codes, vdd, window=LOCK_CYCLES):
    """Lock figures over the last WINDOW compared cycles, which REF closes with one more edge."""
    if len(errors) < window or len(ref) != len(errors) + 1:
        raise LoopError(f"{len(errors)} compared cycles and {len(ref)} reference edges for a window of {window}")
    judged = errors[-window:]
    t_start, t_end = ref[-window - 1], ref[-1]
    counts = measure.cycle_counts(ref, out)
    figures = {
        "freq_error_ppm": abs(measure.freq_error_ppm(out, t_start, t_end, F_OUT)),
        "phase_error_ps": abs(float(np.mean(judged))),
        "drift_ps_per_cycle": abs(measure.drift_ps_per_cycle(judged)),
        "drift_signed_ps_per_cycle": measure.drift_ps_per_cycle(judged),
        "settled_cycle": measure.settled_cycle(errors - np.mean(judged), SETTLE_BAND_PS, window),
        "count_min": int(counts.min()),
        "count_max": int(counts.max()),
        "dac_min": int(codes[-window:].min()),
        "dac_max": int(codes[-window:].max()),
        "spur_dbc": measure.spur_dbc(time_points, waves["v(clk_out)"], t_start, t_end, F_REF, F_OUT),
        "power_mw": measure.power_mw(time_points, waves["i(vsupply)"], vdd, t_start, t_end),
    }
    # the chop's fref/32 line needs a whole sequence of 2 CHOP_HOLD cycles
    span = ref[-1] - ref[0]
    if span >= 2 * CHOP_HOLD * T_REF * 0.999:
        sequence, half = measure.chop_lines_dbc(time_points, waves["v(clk_out)"], ref[-1] - 2 * CHOP_HOLD * T_REF,
                                                ref[-1], F_REF, F_OUT, CHOP_HOLD)
        figures["line_fref32_dbc"] = sequence
    else:
        half = max(measure.sidebands(time_points, waves["v(clk_out)"], t_start, t_end, F_OUT, [F_REF / 2], F_REF / 2)[0])
    figures["line_fref2_dbc"] = half
    return figures, counts


def judged(figures, limit=DRIFT_LIMIT):
    """The figures as printed for judgement. The lock and step figures keep their names only when the
    lock window's phase drift is within LIMIT, and otherwise go out as unsettled_*. The spur goes out
    as spur_schematic_dbc, because its row is judged with the extracted IRO."""
    drift = figures.get("drift_ps_per_cycle")
    if drift is None or not np.isfinite(drift):
        raise LoopError("no drift figure for the lock window")
    settled = abs(drift) <= limit
    out = {}
    for name, value in figures.items():
        if name == "spur_dbc":
            out["spur_schematic_dbc"] = value
        elif name in JUDGED_IN_LOCK and not settled:
            out[f"unsettled_{name}"] = value
        else:
            out[name] = value
    out["settled"] = int(settled)
    return out


def print_figures(figures):
    for name, value in figures.items():
        if value is None:
            print(f"{name}: none", file=sys.stderr)
        elif isinstance(value, float):
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value}")


# model

def model_state(workdir, params, band, code):
    """The model's settling run from preset codes with a 1 ns phase error, and its step response."""
    import fit
    import model

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "model_params.txt"
    fit.write_params(params, path, ["Generated by benches/loop.py from the block fits at this corner"])
    binary = model.build(workdir / "build")
    gains = dict(icp=ICP, ki_mantissa=KI_MANTISSA, ki_shift=KI_SHIFT)
    settled = model.settle(path, N, band, code, phase_error=PHASE_ERROR, binary=binary, **gains)
    if not settled.get("settled"):
        raise LoopError(f"the model did not settle from {PHASE_ERROR * 1e9:g} ns (status {settled.get('status')})")
    _, response, _ = model.step_response(path, N, band, code, step=STEP, compared=STEP_CYCLES + 2, binary=binary,
                                         phase_error=PHASE_ERROR, **gains)
    register = int(settled["dac_register"])
    return dict(code=(register >> 6) + (register & 63) / 64, offset=int(settled["offset_register"]),
                phase_error=float(settled["phase_error_ps"]) * 1e-12, settled_cycle=settled["settled_cycle"],
                drift=float(settled["drift_ps_per_cycle"]), response=np.asarray(response, dtype=float))


def prepare(workdir, failures):
    """Fits, preset, the model's settled state and the hand-over: what a run in lock starts from."""
    import fit

    # A failed block fit leaves the model out, and the ring's own fit still sets the preset.
    try:
        params, fitted = fit.corner(workdir / "fit"), True
    except fit.FitError as error:
        failures.append(f"block fits: {error}")
        params, fitted = fit.fit_ring(workdir / "fit"), False
    band, code, f_near = fit.ring_code_near(F_OUT, workdir / "near", params)
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"preset_ppm = {(f_near / F_OUT - 1) * 1e6:.1f}")

    try:
        if not fitted:
            raise LoopError("no parameters for the model")
        model = model_state(workdir / "model", params, band, code)
        offset_codes = model["code"] - fitted_code(params, band, F_OUT)
        print(f"model_settled_cycle = {model['settled_cycle']}")
        print(f"model_phase_error_ps = {model['phase_error'] * 1e12:.2f}")
        print(f"model_drift_ps_per_cycle = {model['drift']:.4f}")
        print(f"model_code_offset = {offset_codes:.3f}")
    except Exception as error:  # the model is its own part: its failure is reported and the transistors still run
        failures.append(f"model settling run: {type(error).__name__}: {error}")
        model, offset_codes = None, 0.0
    print(f"model_cpu_s = {cpu_seconds():.0f}")

    offset = model["offset"] if model else 0
    state = handover(workdir, spice.supply(), band, code, offset, params)
    print(f"handover_ppm = {(state['frequency'] / F_OUT - 1) * 1e6:.1f}")
    print(f"handover_code = {state['code']:.3f}")
    print(f"handover_cpu_s = {cpu_seconds():.0f}")
    start = dict(band=band, code=state["code"] + offset_codes, offset=offset,
                 error=model["phase_error"] if model else 0.0)
    return params, model, state, start


def step_figures(errors, model):
    """The transistor loop's response to the step against the model's, from the lock window's mean."""
    response = measure.step_response_ps(errors, LOCK_CYCLES, LOCK_CYCLES) / (STEP * 1e12)
    figures = {"kp_transistor": measure.fitted_kp(response, STEP_CYCLES)}
    if model is not None:
        figures["kp_model"] = measure.fitted_kp(model["response"], STEP_CYCLES)
        figures["kp_difference_pct"] = 100 * abs(figures["kp_transistor"] / figures["kp_model"] - 1)
        figures["step_error_pct"] = measure.step_error_pct(response, model["response"], 1.0, STEP_CYCLES)
    return figures, response


def lock_bench(workdir):
    """The transistor loop from the handed-over state: SETTLING_CYCLES, LOCK_CYCLES judged in lock,
    then the step."""
    failures = []
    vdd = spice.supply()
    params, model, state, start = prepare(workdir, failures)
    first = SETTLING_CYCLES
    ref, errors, out, time_points, waves, codes = run_loop(
        workdir, vdd, start["band"], start["code"], start["offset"], start["error"], state,
        first + LOCK_CYCLES + STEP_CYCLES, shifts=[(first + LOCK_CYCLES, -STEP)], name="step")
    lock = slice(first, first + LOCK_CYCLES)
    write_lock_csv(workdir / "lock.csv", ref[lock], errors[lock], codes[lock])

    figures, _ = lock_figures(ref[first:first + LOCK_CYCLES + 1], errors[lock], out, time_points, waves,
                              codes[lock], vdd)
    step, response = step_figures(errors[first:], model)
    counts = measure.cycle_counts(ref, out)
    figures.update(step)
    figures["count_min"], figures["count_max"] = int(counts.min()), int(counts.max())
    figures["settled_cycle"] = measure.settled_cycle(errors[:first + LOCK_CYCLES] - np.mean(errors[lock]),
                                                     SETTLE_BAND_PS, LOCK_CYCLES)
    print(f"first_error_ps = {errors[0]:.2f}")
    print(f"window_first_error_ps = {errors[first]:.2f}")
    print_figures(judged(figures))
    print("step_response = " + " ".join(f"{value:.3f}" for value in response), file=sys.stderr)
    if model is not None:
        print("model_response = " + " ".join(f"{value:.3f}" for value in model["response"]), file=sys.stderr)

    if figures["count_min"] != N or figures["count_max"] != N:
        failures.append(f"output cycles per reference cycle ran from {counts.min()} to {counts.max()}, not {N}")
    if figures["kp_transistor"] <= 0:
        failures.append(f"the transistor loop corrected the step the wrong way (fitted Kp {figures['kp_transistor']:.3f})")
    return failures


def acquire_bench(workdir, cycles):
    """The transistor loop from the preset code with a 1 ns phase error, CYCLES compared cycles."""
    import fit

    failures = []
    vdd = spice.supply()
    params = fit.corner(workdir / "fit")
    band, code, f_near = fit.ring_code_near(F_OUT, workdir / "near", params)
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"preset_ppm = {(f_near / F_OUT - 1) * 1e6:.1f}")
    state = handover(workdir, vdd, band, code, 0, params)
    print(f"handover_ppm = {(state['frequency'] / F_OUT - 1) * 1e6:.1f}")
    ref, errors, out, time_points, waves, codes = run_loop(workdir, vdd, band, code, 0, PHASE_ERROR, state, cycles,
                                                           int_hold=CHOP_HOLD, name="acquire")
    figures, counts = lock_figures(ref, errors, out, time_points, waves, codes, vdd, window=20)
    figures["settled_cycle"] = measure.settled_cycle(errors - np.mean(errors[-20:]), SETTLE_BAND_PS, 20)
    print(f"first_error_ps = {errors[0]:.2f}")
    print_figures(figures)
    if figures["count_min"] != N or figures["count_max"] != N:
        failures.append(f"output cycles per reference cycle ran from {counts.min()} to {counts.max()}, not {N}")
    if figures["settled_cycle"] is None:
        failures.append(f"the phase error had not settled within {SETTLE_BAND_PS:g} ps of its final mean by the end")
    return failures


def outside_signoff(corner, workdir):
    """Header, netlist and start-up file for a run outside signoff, as signoff would give them."""
    import fit

    fit.outside_signoff(corner, workdir)
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    os.environ["SPICE_USERINIT_DIR"] = str(workdir)
    os.environ["SIGNOFF_DIR"] = str(workdir)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--acquire", type=int, nargs="?", const=ACQUIRE_CYCLES, metavar="CYCLES",
                        help=f"run from the preset code with a 1 ns phase error for CYCLES compared cycles "
                             f"(default {ACQUIRE_CYCLES})")
    parser.add_argument("--corner", help="a corner of the limits, for a run outside signoff")
    parser.add_argument("--work", help="work folder of a run outside signoff")
    arguments = parser.parse_args()
    workdir = Path(arguments.work or os.environ.get("SIGNOFF_DIR", ".")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.corner:
            outside_signoff(arguments.corner, workdir)
        if arguments.acquire:
            failures = acquire_bench(workdir, arguments.acquire)
        else:
            failures = lock_bench(workdir)
    except (ImportError, AttributeError, KeyError, SpiceError, measure.MeasureError, LoopError, RuntimeError) as error:
        failures = [f"{type(error).__name__}: {error}"]
    print(f"cpu_s = {cpu_seconds():.0f}")
    for failure in failures:
        print(f"loop bench failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
