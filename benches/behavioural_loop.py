#!/usr/bin/env python3
"""Behavioural lock run of comiro at N = 24 with the logic in d_cosim, the twins' gains and checks."""

import argparse
import csv
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
TWINS = ROOT / "benches" / "behavioural"
RTL = ["rtl/comiro_pkg.sv", "rtl/tdc_decode.sv", "rtl/comiro_ctrl.sv", "rtl/comiro_cosim.sv"]

F_REF = 50e6
T_REF = 1 / F_REF
N = 24
F_OUT = N * F_REF
VDD = 1.8
T_FIRST = 5e-9  # first reference edge
T_RESET = 1e-9  # logic reset released
WINDOW = 20  # cycles judged at the end
SETTLE_PS = 20.0  # settled once |phase error| stays below this for the rest of the run
MAX_STEP = 20e-12  # keeps the twins' sampling windows a few time steps long

# Loop settings, from doc/loop_gains.rst
SETTINGS = {
    "BAND": 16,
    "DAC": 512,
    "ICP": 4,
    "N": N,
    "KI_SHIFT_A": 4,
    "KI_SHIFT_B": 15,
    "CHOP": 1,
    "CHOP_HOLD": 16,
    "RING_EN_CYCLE": 0,
    "CNT_REL_CYCLE": 1,
    "PFD_EN_CYCLE": 2,
    "INT_EN_CYCLE": 19,
}

# Twin parameters that differ from the defaults in the twin files, as {block: {name: value}}
TWIN_PARAMETERS = {}

LOGIC_IN = (["ref_in", "rst_n"] + [f"q{k}" for k in range(9)] + [f"wf{k}" for k in range(8)]
            + [f"wb{k}" for k in range(8)] + [f"c{k}" for k in range(12)])
LOGIC_OUT = ([f"u{k}" for k in range(31)] + [f"d{k}" for k in range(5)] + [f"b{k}" for k in range(5)]
             + [f"i{k}" for k in range(4)] + [f"n{k}" for k in range(5)]
             + ["pfd_en", "force", "order", "fwd", "iro_run", "ring_en", "cnt_rst", "fc_gate",
                "fc_clear", "pd"])
CORE_PORTS = (["ref_in", "clk_out"] + LOGIC_OUT + [f"q{k}" for k in range(9)]
              + [f"wf{k}" for k in range(8)] + [f"wb{k}" for k in range(8)]
              + [f"c{k}" for k in range(12)] + ["vdd", "vss"])
SAVED = ["v(ref_in)", "v(xcore.fb)", "v(clk_out)", "v(dac_code)", "v(xcore.vctrl)"]


def bus(name, width):
    return " ".join(f"{name}{k}" for k in range(width))


def options(block):
    return " ".join(f"{key}={value}" for key, value in TWIN_PARAMETERS.get(block, {}).items())


def core():
    """The twins in the arrangement of top/pll_core.spice."""
    return f"""
.subckt pll_core {" ".join(CORE_PORTS)}

* bias, DAC and oscillator
xbias pd ib_dac ib_cp ib_iro vdd vss bias
xidac {bus("u", 31)} {bus("d", 5)} ib_dac pd md vdd vss idac {options("idac")}
xring md vctrl {bus("b", 5)} ring_en ring_out vdd vss ring {options("ring")}
xoutbuf ring_out clk_out vdd vss outbuf

* proportional path
xpfd ref_in fb pfd_en up upb dn dnb vdd vss pfd
xcpump up upb dn dnb force {bus("i", 4)} ib_cp vctrl vdd vss cpump

* divider and frequency counter
xprescaler ring_out mc pre_out vdd vss prescaler
xcounter pre_out {bus("n", 5)} cnt_rst fb mid mc vdd vss counter
xfreq_counter pre_out fc_gate fc_clear {bus("c", 12)} vdd vss freq_counter

* IRO-TDC
xiro_ctrl ref_in mid order fwd iro_en iro_enb vdd vss iro_ctrl
xiro iro_en iro_enb iro_run ib_iro {bus("p", 9)} vdd vss iro {options("iro")}
xsampler ref_in {bus("p", 9)} {bus("q", 9)} vdd vss sampler
xwrap_counter ref_in p0 p4 {bus("wf", 8)} {bus("wb", 8)} vdd vss wrap_counter

* wire loads between blocks
cw_ring_out ring_out vss 5f
cw_pre_out pre_out vss 5f
cw_fb fb vss 3f
cw_mid mid vss 3f
cw_mc mc vss 2f
cw_iro_en iro_en vss 3f
cw_iro_enb iro_enb vss 3f
cw_vctrl vctrl vss 5f
cw_md md vss 5f
.ends pll_core
"""


def compile_logic(workdir, name, settings):
    """Icarus build of the logic with this run's presets."""
    command = ["iverilog", "-g2012", "-s", "comiro_cosim", "-o", str(workdir / f"{name}.vvp")]
    for key, value in settings.items():
        command += ["-P", f"comiro_cosim.{key}={value}"]
    command += [str(ROOT / path) for path in RTL]
    subprocess.run(command, check=True, capture_output=True, text=True)
    return f"{name}.vvp"


def reference_pwl(rises, edge=100e-12):
    """Reference with its falling edges half way between the rising ones."""
    events = []
    for k, rise in enumerate(rises):
        events.append((rise, 1))
        if k + 1 < len(rises):
            events.append(((rise + rises[k + 1]) / 2, 0))
    points = [(0.0, 0.0)]
    for time, level in events:
        points.append((time - edge / 2, 0.0 if level else VDD))
        points.append((time + edge / 2, VDD if level else 0.0))
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def loop_deck(vvp, rises, t_stop, title):
    bridge_in = " ".join(f"d_{net}" for net in LOGIC_IN)
    bridge_out = " ".join(f"l_{net}" for net in LOGIC_OUT)
    includes = "\n".join(f".include {TWINS / name}.spice" for name in (
        "bias", "idac", "ring", "outbuf", "pfd", "cpump", "prescaler", "counter", "freq_counter",
        "iro_ctrl", "iro", "sampler", "wrap_counter"))
    code = ("32*(" + "+".join(f"(v(u{k})>{VDD / 2})" for k in range(31)) + ")+"
            + "+".join(f"{1 << k}*(v(d{k})>{VDD / 2})" for k in range(5)))
    lines = [
        f"* {title}",
        includes,
        core(),
        ".options num_threads=1 method=trap reltol=2e-3",
        "",
        "* supply and the clock-tree load",
        f"vsupply vdd 0 {VDD}",
        "cload clk_out 0 0.5p",
        "",
        "* reference and reset through a driver's source impedance",
        f"vref ref_src 0 {reference_pwl(rises)}",
        "rref ref_src ref_in 500",
        "cw_ref_in ref_in 0 10f",
        f"vrst rst_src 0 pwl(0 0 {T_RESET:.4e} 0 {T_RESET + 1e-10:.4e} {VDD})",
        "rrst rst_src rst_n 1k",
        "",
        "xcore " + " ".join(CORE_PORTS[:-1]) + " 0 pll_core",
        "",
        "* logic in d_cosim, between bridges",
        f".model to_digital adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay=1p fall_delay=1p)",
        f".model to_analog dac_bridge(out_low=0 out_high={VDD} out_undef=0 t_rise=100p t_fall=100p)",
        f".model logic d_cosim(simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=10p)",
        "ain [" + " ".join(LOGIC_IN) + "] [" + bridge_in + "] to_digital",
        "acosim [" + bridge_in + "] [" + bridge_out + "] null logic",
        "aout [" + bridge_out + "] [" + " ".join(f"a_{net}" for net in LOGIC_OUT) + "] to_analog",
    ]
    lines += [f"r_{net} a_{net} {net} 1k" for net in LOGIC_OUT]
    lines += [
        "",
        "* DAC code as a voltage, one volt a code",
        f"bdac_code dac_code 0 v = {code}",
        "",
        ".save " + " ".join(SAVED),
        ".control",
        f"tran 1p {t_stop:.6e} 0 {MAX_STEP:.4e}",
        "wrdata waves.txt " + " ".join(SAVED),
        "rusage totaltime",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(text, workdir, name):
    log = spice.run(text, workdir, name)
    waves_path = workdir / f"{name}_waves.txt"
    (workdir / "waves.txt").replace(waves_path)
    time, waves = spice.read_wrdata(waves_path, SAVED)
    return log, time, waves


def lock_run(workdir, settings, compared, phase_step):
    """Open-loop start to find the feedback edge, then the closed loop with the reference moved
    so that the first compared feedback edge lags by PHASE_STEP."""
    half = VDD / 2
    first_compared = settings["PFD_EN_CYCLE"] + 1
    first_edge = first_compared + 2  # two synchroniser edges come before cycle 0

    # open loop: PFD and integrator never enabled
    rises = [T_FIRST + k * T_REF for k in range(first_edge + 1)]
    vvp = compile_logic(workdir, "open", dict(settings, PFD_EN_CYCLE=255, INT_EN_CYCLE=255))
    _, time, waves = run_deck(loop_deck(vvp, rises, rises[-1] + T_REF / 2, "comiro twins, open loop"),
                              workdir, "open")
    fb = measure.crossings(time, waves["v(xcore.fb)"], half)
    near = fb[np.abs(fb - rises[first_edge]) < T_REF / 2]
    if near.size != 1:
        raise SystemExit("open loop: no feedback edge near the first compared reference edge")
    delta = near[0] - phase_step - rises[first_edge]

    # closed loop
    count = first_edge + compared
    rises = [T_FIRST + k * T_REF + (delta if k >= first_edge else 0.0) for k in range(count)]
    vvp = compile_logic(workdir, "loop", settings)
    log, time, waves = run_deck(loop_deck(vvp, rises, rises[-1] + 2e-9, "comiro twins, lock run"),
                                workdir, "loop")

    ref = measure.crossings(time, waves["v(ref_in)"], half)
    ref = ref[ref > rises[first_edge] - T_REF / 2]
    fb = measure.crossings(time, waves["v(xcore.fb)"], half)
    out = measure.crossings(time, waves["v(clk_out)"], half)
    errors = measure.phase_errors(ref, fb)
    dac = np.interp(ref - 1e-9, time, waves["v(dac_code)"])
    return dict(ref=ref, out=out, errors=errors, dac=dac, log=log, delta=delta)


def settle(errors_ps, threshold):
    """First cycle from which |error| stays below THRESHOLD to the end, or None."""
    outside = np.nonzero(np.abs(errors_ps) >= threshold)[0]
    if outside.size == 0:
        return 0
    return None if outside[-1] + 1 >= len(errors_ps) else int(outside[-1] + 1)


def report_lock(args):
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    settings = dict(SETTINGS)
    for item in args.set or []:
        key, value = item.split("=")
        if key not in settings:
            raise SystemExit(f"unknown setting {key}")
        settings[key] = int(value)
    result = lock_run(workdir, settings, args.cycles, args.phase_step)
    errors_ps = result["errors"] * 1e12
    settled = settle(errors_ps, SETTLE_PS)
    t_start, t_end = measure.last_cycles(result["ref"], WINDOW)
    freq = measure.freq_error_ppm(result["out"], t_start, t_end, F_OUT)
    phase = float(np.mean(errors_ps[-WINDOW:]))

    with open(workdir / "lock.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_ns", "phase_error_ps", "dac_code"])
        for cycle, (t_ref, error, code) in enumerate(zip(result["ref"], errors_ps, result["dac"])):
            writer.writerow([cycle, f"{t_ref * 1e9:.4f}", f"{error:.3f}", f"{code:.0f}"])

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"settings = {' '.join(f'{k}={v}' for k, v in settings.items())}")
    print(f"first_phase_error_ps = {errors_ps[0]:.1f}")
    print(f"compared_cycles = {len(errors_ps)}")
    print(f"settled_cycle = {settled if settled is not None else -1}")
    print(f"dac_start = {result['dac'][0]:.0f}")
    print(f"dac_end = {result['dac'][-1]:.0f}")
    print(f"dac_peak = {np.max(result['dac']):.0f}")
    print(f"freq_error_ppm = {freq:.2f}")
    print(f"phase_error_ps = {phase:.2f}")
    print(f"phase_error_rms_ps = {float(np.sqrt(np.mean(errors_ps[-WINDOW:] ** 2))):.2f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")

    if settled is None or len(errors_ps) - settled < WINDOW:
        print("not settled with 20 cycles to spare", file=sys.stderr)
        return 1
    return 0


def gains_deck(pulse):
    """Ring with its DAC and bias at the preset, and an ideal pump pulse out of vctrl."""
    code = SETTINGS["DAC"]
    lines = [
        "* comiro twins: proportional gain, DAC step and IRO frequency",
        *(f".include {TWINS / name}.spice" for name in ("idac", "ring", "outbuf", "iro")),
        ".options num_threads=1 method=trap reltol=2e-3",
        f"vdd vdd 0 {VDD}",
        "iib_iro vdd ib_iro 20u",
    ]
    for name, value in (("code", code), ("step", code + 1)):
        bits = ["vdd" if k < value >> 5 else "0" for k in range(31)]
        bits += ["vdd" if (value >> k) & 1 else "0" for k in range(5)]
        lines.append(f"xidac_{name} {' '.join(bits)} ib_dac_{name} 0 md_{name} vdd 0 idac "
                     f"{options('idac')}")
        lines.append(f"iib_{name} vdd ib_dac_{name} 20u")
    band = ["vdd" if (SETTINGS["BAND"] >> k) & 1 else "0" for k in range(5)]
    lines += [
        "vring_en ring_en 0 pwl(0 0 1n 0 1.05n 1.8)",
        f"xring md_code vctrl {' '.join(band)} ring_en ring_out vdd 0 ring {options('ring')}",
        f"xring_step md_step vctrl_step {' '.join(band)} ring_en ring_step vdd 0 ring {options('ring')}",
        "xoutbuf ring_out clk_out vdd 0 outbuf",
        "cload clk_out 0 0.5p",
        f"ipump vctrl 0 pwl(0 0 50n 0 50.01n {pulse} 51.01n {pulse} 51.02n 0)",
        "xiro vdd 0 vdd ib_iro p0 p1 p2 p3 p4 p5 p6 p7 p8 vdd 0 iro " + options("iro"),
        ".control",
        "tran 1p 100n 0 10p",
        "meas tran ring_a when v(ring_out)=0.9 rise=5",
        "meas tran ring_b when v(ring_out)=0.9 rise=55",
        "meas tran step_a when v(ring_step)=0.9 rise=5",
        "meas tran step_b when v(ring_step)=0.9 rise=55",
        "meas tran late_a when v(ring_out)=0.9 rise=80",
        "meas tran late_b when v(ring_out)=0.9 rise=110",
        "meas tran iro_a when v(p0)=0.9 rise=5",
        "meas tran iro_b when v(p0)=0.9 rise=25",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def report_gains(args):
    """Kp from a pump pulse, one DAC LSB in ppm, and the TDC LSB, for the Ki derivation."""
    workdir = Path(args.workdir).resolve()
    icp = 10e-6 * SETTINGS["ICP"]
    found = {}
    for name, pulse in (("quiet", 0.0), ("kick", icp)):
        found[name] = spice.measures(spice.run(gains_deck(pulse), workdir, f"gains_{name}"))
    for name in found:
        missing = [key for key in ("ring_a", "ring_b", "step_a", "step_b", "late_a", "late_b",
                                   "iro_a", "iro_b") if key not in found[name]]
        if missing:
            raise SystemExit(f"gains run {name}: no {', '.join(missing)}")
    quiet, kick = found["quiet"], found["kick"]
    f_ring = 50 / (quiet["ring_b"] - quiet["ring_a"])
    f_step = 50 / (quiet["step_b"] - quiet["step_a"])
    f_iro = 20 / (quiet["iro_b"] - quiet["iro_a"])
    shift = (quiet["late_a"] - kick["late_a"] + quiet["late_b"] - kick["late_b"]) / 2
    kp = shift / 1e-9
    lsb_ppm = (f_step / f_ring - 1) * 1e6
    tdc_lsb = 1 / (36 * f_iro)
    drift = T_REF * lsb_ppm * 1e-6
    ki_target = kp ** 2 / 7 * tdc_lsb / drift
    a, b = SETTINGS["KI_SHIFT_A"], SETTINGS["KI_SHIFT_B"]
    ki = (2.0 ** -a if a <= 8 else 0.0) + (2.0 ** -b if b <= 8 else 0.0)
    print(f"ring_mhz = {f_ring / 1e6:.3f}")
    print(f"icp_ua = {icp * 1e6:.0f}")
    print(f"kp = {kp:.4f}")
    print(f"dac_lsb_ppm = {lsb_ppm:.2f}")
    print(f"iro_mhz = {f_iro / 1e6:.2f}")
    print(f"tdc_lsb_ps = {tdc_lsb * 1e12:.2f}")
    print(f"dac_lsb_drift_ps = {drift * 1e12:.3f}")
    print(f"ki_target = {ki_target:.4f}")
    print(f"ki_set = {ki:.4f}")
    print(f"ki_normalised = {ki * drift / tdc_lsb:.5f}")
    return 0


def twin_checks(workdir):
    """Quick checks of the twins on their own: divide ratios, TDC codes and PFD charge."""
    failures = []
    bits = lambda value, width: " ".join("vdd" if (value >> k) & 1 else "0" for k in range(width))
    period = 1 / F_OUT

    # divider: fb period and fb-to-mid delay in ring cycles
    for n in (24, 22, 18, 14, 12):
        deck = "\n".join([
            f"* comiro twins: divider at N = {n}",
            *(f".include {TWINS / name}.spice" for name in ("prescaler", "counter")),
            ".options num_threads=1 method=trap trtol=1 reltol=2e-3",
            f"vdd vdd 0 {VDD}",
            f"vring ring_src 0 pulse(0 {VDD} 0.3n 60p 60p {period / 2 - 60e-12:.6e} {period:.6e})",
            "rring ring_src ring 1k",
            "cw_ring ring 0 10f",
            f"vrst rst 0 pwl(0 {VDD} 5n {VDD} 5.1n 0)",
            "xprescaler ring mc pre vdd 0 prescaler",
            f"xcounter pre {bits(n, 5)} rst fb mid mc vdd 0 counter",
            "cw_fb fb 0 10f",
            "cw_mid mid 0 10f",
            ".control",
            "tran 1p 120n 0 20p",
            "meas tran fb_a when v(fb)=0.9 rise=2",
            "meas tran fb_b when v(fb)=0.9 rise=4",
            "meas tran mid_a when v(mid)=0.9 rise=2",
            ".endc",
            ".end",
        ]) + "\n"
        found = spice.measures(spice.run(deck, workdir, f"twin_divider_{n}"))
        if not {"fb_a", "fb_b", "mid_a"} <= found.keys():
            failures.append(f"divider N = {n}: edges not measured")
            continue
        ratio = (found["fb_b"] - found["fb_a"]) / 2 / period
        half = (found["mid_a"] - found["fb_a"]) / period
        print(f"divider_{n}_ratio = {ratio:.4f}")
        print(f"divider_{n}_mid = {half:.4f}")
        if abs(ratio - n) > 1e-3 or abs(half - n / 2) > 1e-3:
            failures.append(f"divider N = {n}: ratio {ratio:.4f}, mid {half:.4f}")

    # TDC: mean code against 36 f_iro (Tin - Ts/2), thesis mode and chopped
    taps, samples = bus("p", 9), bus("q", 9)
    names = [f"q{k}" for k in range(9)] + [f"wf{k}" for k in range(8)] + [f"wb{k}" for k in range(8)]
    for offset, chop in ((100e-12, 0), (-1e-9, 0), (200e-12, 1)):
        order = f"vorder order 0 {VDD}"
        if chop:
            points = ["0 1.8"]
            level = VDD
            for k in range(3, 14, 4):
                at = 2e-9 + T_REF * (k + 0.5)
                points.append(f"{at:.6e} {level} {at + 50e-12:.6e} {VDD - level}")
                level = VDD - level
            order = "vorder order 0 pwl(" + " ".join(points) + ")"
        measures = [f"meas tran s_{k}_{name} find v({name}) at={2e-9 + 11e-9 + k * T_REF:.6e}"
                    for k in range(14) for name in names]
        deck = "\n".join([
            "* comiro twins: IRO-TDC",
            *(f".include {TWINS / name}.spice" for name in ("iro_ctrl", "iro", "sampler", "wrap_counter")),
            ".options num_threads=1 method=trap trtol=1 reltol=2e-3",
            f"vdd vdd 0 {VDD}",
            f"vref ref_src 0 pulse(0 {VDD} 2n 100p 100p 9.9n 20n)",
            "rref ref_src ref 1k",
            "cw_ref ref 0 20f",
            f"vmid mid_src 0 pulse(0 {VDD} {2e-9 + T_REF / 2 + offset:.6e} 100p 100p 1.5n 20n)",
            "rmid mid_src mid 1k",
            "cw_mid mid 0 20f",
            order,
            "vrun run 0 pwl(0 0 1n 0 1.05n 1.8)",
            "iib vdd ib 20u",
            "xiro_ctrl ref mid order 0 en enb vdd 0 iro_ctrl",
            f"xiro en enb run ib {taps} vdd 0 iro",
            f"xsampler ref {taps} {samples} vdd 0 sampler",
            f"xwrap_counter ref p0 p4 {bus('wf', 8)} {bus('wb', 8)} vdd 0 wrap_counter",
            ".control",
            f"tran 1p {2e-9 + 14 * T_REF:.6e} 0 20p",
            *measures,
            ".endc",
            ".end",
        ]) + "\n"
        found = spice.measures(spice.run(deck, workdir, "twin_tdc"))
        phases = []
        for k in range(14):
            level = [found.get(f"s_{k}_{name}") for name in names]
            if None in level:
                failures.append(f"TDC offset {offset * 1e12:.0f} ps: sample {k} not measured")
                break
            high = [int(value > VDD / 2) for value in level]
            s = [high[j] ^ (j % 2) for j in range(9)]
            fine = sum(s) - 1 if s[0] else 17 - sum(s)
            johnson = lambda w: sum(w) if w[0] else (16 - sum(w)) % 16
            turns = (johnson(high[9:17]) - johnson(high[17:25])) % 16
            phases.append((18 * turns + fine) % 288)
        else:
            codes = [((phases[k] - phases[k - 1] + 144) % 288) - 144 for k in range(2, 14)]
            signs = [1] * len(codes)
            if chop:
                # the code of sample k covers the period from edge k - 1, whose order is 0 for
                # edges 4 to 7 and 12 and later
                signs = [1 if ((k - 1) // 4) % 2 == 0 else -1 for k in range(2, 14)]
            mean = float(np.mean([c * s for c, s in zip(codes, signs)]))
            expected = 36 * 1e9 * offset
            print(f"tdc_{'chop' if chop else 'thesis'}_{offset * 1e12:.0f}ps_mean_code = {mean:.2f}")
            if abs(mean - expected) > 1.0:
                failures.append(f"TDC offset {offset * 1e12:.0f} ps: mean code {mean:.2f}, "
                                f"expected {expected:.2f} ({codes})")

    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", nargs="?", default="lock", choices=["lock", "gains", "twins"])
    parser.add_argument("--workdir", default="/tmp/comiro_behavioural")
    parser.add_argument("--cycles", type=int, default=60, help="reference cycles compared")
    parser.add_argument("--phase-step", type=float, default=1e-9)
    parser.add_argument("--set", action="append", help="logic setting, e.g. INT_EN_CYCLE=19")
    parser.add_argument("--twin", action="append", help="twin parameter, e.g. ring.rprop=600")
    args = parser.parse_args()
    for item in args.twin or []:
        block, assignment = item.split(".", 1)
        key, value = assignment.split("=")
        TWIN_PARAMETERS.setdefault(block, {})[key] = value
    if args.mode == "gains":
        return report_gains(args)
    if args.mode == "twins":
        return twin_checks(Path(args.workdir).resolve())
    return report_lock(args)


if __name__ == "__main__":
    sys.exit(main())
