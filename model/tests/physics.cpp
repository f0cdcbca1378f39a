// Known-answer tests of the loop model's blocks, with a scripted controller in place of the logic

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>

#include "../src/loop.hpp"
#include "../src/measure.hpp"
#include "../src/params.hpp"

using namespace comiro;

namespace {

int failures = 0;
int checks = 0;

void check(bool condition, const std::string& what) {
  ++checks;
  if (!condition) {
    ++failures;
    std::printf("FAIL %s\n", what.c_str());
  }
}

void near(double value, double expected, double tolerance, const std::string& what) {
  bool good = std::abs(value - expected) <= tolerance;
  ++checks;
  if (!good) {
    ++failures;
    std::printf("FAIL %s: %.9g, expected %.9g within %.3g\n", what.c_str(), value, expected, tolerance);
  }
}

Params plain() {
  Params p;
  p.fref = 50e6;
  for (int band = 0; band < kBands; ++band) p.f_mid[band] = 1.2e9;
  p.shape_bands = {0.0};
  p.shape_h1 = {0.0};
  p.shape_h2 = {0.0};
  p.shape_h3 = {0.0};
  p.kp_lin = {5000.0, 5000.0};
  p.kp_quad = {0.0, 0.0};
  p.tau_code = 1e-12;
  p.tau_pump = 1e-12;
  for (int code = 0; code < kPumpCodes; ++code) p.pump_up[code] = p.pump_dn[code] = 2.5e-6 * code;
  p.iro_f_fwd = p.iro_f_bwd = 1e9;
  return p;
}

// Pins from a function of the cycle and the edge
class Scripted : public Controller {
 public:
  using Plan = std::function<Pins(long, bool)>;
  explicit Scripted(Plan plan) : plan_(std::move(plan)) {}
  Pins rising(const CoreOutputs&, const CoreOutputs& sampled) override {
    samples.push_back(sampled);
    return plan_(cycle_, true);
  }
  Pins falling(const CoreOutputs&) override { return plan_(cycle_++, false); }
  std::vector<CoreOutputs> samples;

 private:
  Plan plan_;
  long cycle_ = 0;
};

Pins running(int code, int icp, int n) {
  Pins pins;
  pins.u = code >= 32 ? (1u << (code / 32)) - 1u : 0u;
  pins.d = static_cast<unsigned>(code % 32);
  pins.band = 16;
  pins.icp = static_cast<unsigned>(icp);
  pins.n = static_cast<unsigned>(n);
  pins.ring_en = true;
  pins.iro_run = true;
  pins.cnt_rst = false;
  pins.fc_clear = false;
  return pins;
}

// Logic's TDC decode: 18 (F - B) + fine modulo 288, step wrapped into -144..143
int unwrapped(const CoreOutputs& out) {
  unsigned s = out.q ^ 0xAAu;
  int ones = static_cast<int>(__builtin_popcount(s));
  int fine = (s & 1u) ? ones - 1 : 17 - ones;
  auto count = [](unsigned w) {
    int ones = static_cast<int>(__builtin_popcount(w));
    return (w & 1u) ? ones : (16 - ones) % 16;
  };
  int turns = ((count(out.wf) - count(out.wb)) % 16 + 16) % 16;
  return (18 * turns + fine) % 288;
}

int step_code(int from, int to) {
  int step = to - from;
  if (step >= 144) step -= 288;
  if (step < -144) step += 288;
  return step;
}

void test_encoding() {
  for (int fine = 0; fine < 18; ++fine) {
    CoreOutputs out;
    out.q = tap_lines(fine);
    check(unwrapped(out) == fine, "taps of fine phase " + std::to_string(fine));
  }
  for (int count = 0; count < 16; ++count) {
    CoreOutputs out;
    out.q = tap_lines(0);
    out.wf = johnson_lines(count);
    check(unwrapped(out) == (18 * count) % 288, "Johnson count " + std::to_string(count));
  }
}

void test_ring_frequency() {
  Params p = plain();
  for (int band = 0; band < kBands; ++band) p.f_mid[band] = 0.6e9 * std::pow(1.025, band);
  p.shape_bands = {0.0, 31.0};
  p.shape_h1 = {0.06, 0.08};
  p.shape_h2 = {-0.01, -0.01};
  p.shape_h3 = {0.0, 0.0};
  Ring ring(p, Tweaks{});
  double x = (1023.0 - 512.0) / 512.0;
  near(ring.frequency(31, 1023, 0.0, 0.0), p.f_mid[31] * (1 + 0.08 * x - 0.01 * x * x), 1.0,
       "ring f(31, 1023)");
  near(ring.frequency(0, 0, 0.0, 0.0), p.f_mid[0] * (1 - 0.06 - 0.01), 1.0, "ring f(0, 0)");
  near(ring.frequency(16, 512, 40e-6, 0.0), p.f_mid[16] * 1.2, 1.0, "ring f with 40 uA");

  // a free-running ring counts its cycles
  Scripted logic([](long, bool) { return running(512, 0, 24); });
  p.f_mid[16] = 1.234e9;
  Loop loop(p, Tweaks{}, logic);
  loop.run(60);
  near(loop.frequency(40), 1.234e9, 10.0, "free-running ring over one period");
  near(loop.cycles()[59].phase - loop.cycles()[9].phase, 1.234e9 * 50 * 20e-9, 1e-6,
       "ring cycles over 50 periods");
}

void test_divider() {
  Params p = plain();
  p.fb_delay = 300e-12;
  p.mid_delay = 320e-12;
  for (int n : {12, 14, 24}) {
    Params q = p;
    for (int band = 0; band < kBands; ++band) q.f_mid[band] = n * 50e6;
    Scripted logic([n](long, bool) { return running(512, 0, n); });
    Loop loop(q, Tweaks{}, logic);
    loop.run(30);
    const auto& fb = loop.core().fb_edges();
    const auto& mid = loop.core().mid_edges();
    check(fb.size() > 20 && mid.size() > 20, "divider edges at N = " + std::to_string(n));
    near(fb[12] - fb[11], 20e-9, 1e-15, "fb period at N = " + std::to_string(n));
    near(mid[11] - fb[11], 10e-9 + 20e-12, 1e-15, "fb to mid at N = " + std::to_string(n));
  }
}

void test_counter() {
  Params p = plain();
  // ring 1.2 GHz with the counter held: the prescaler gives f/2
  Scripted held([](long k, bool) {
    Pins pins = running(512, 0, 24);
    pins.cnt_rst = true;
    pins.fc_gate = k >= 10 && k < 18;
    return pins;
  });
  Loop loop(p, Tweaks{}, held);
  loop.run(24);
  check(loop.core().windows().size() == 1, "one prescaler count window");
  if (!loop.core().windows().empty())
    near(loop.core().windows()[0].value, 96, 1, "prescaler edges over 8 periods at 1.2 GHz");

  // IRO held forward at 1 GHz: 20 turns a period
  Scripted forward([](long k, bool) {
    Pins pins = running(512, 0, 24);
    pins.cnt_rst = true;
    pins.fwd = true;
    pins.fc_sel = true;
    pins.fc_gate = k >= 10 && k < 26;
    return pins;
  });
  Loop iro(p, Tweaks{}, forward);
  iro.run(30);
  check(iro.core().windows().size() == 1, "one IRO count window");
  if (!iro.core().windows().empty()) {
    near(iro.core().windows()[0].value, 320, 1, "IRO p0 edges over 16 periods at 1 GHz");
    check(iro.core().windows()[0].kind == CountKind::iro_forward, "window kind iro_forward");
  }

  // IRO backward: ref sets backward with order 0, and no mid edges
  Scripted backward([](long k, bool) {
    Pins pins = running(512, 0, 24);
    pins.cnt_rst = true;
    pins.order = false;
    pins.fc_sel = true;
    pins.fc_gate = k >= 10 && k < 26;
    return pins;
  });
  Params slow = p;
  slow.iro_f_bwd = 0.9e9;
  Loop back(slow, Tweaks{}, backward);
  back.run(30);
  if (!back.core().windows().empty())
    near(back.core().windows()[0].value, 288, 1, "IRO p0 edges backward over 16 periods at 0.9 GHz");

  // an injected count offset reaches the logic
  Loop shifted(p, Tweaks{}, held);
  shifted.core().set_count_offset(CountKind::other, 1);
  shifted.run(24);
  if (!shifted.core().windows().empty())
    near(shifted.core().windows()[0].value, 97, 1, "count with one added");
}

// mean TDC code over many periods against 18 (f_f + f_b) Tin' - 18 f_b Ts, Tin' = Tin + skew
void tdc_case(double f_fwd, double f_bwd, double mid_delay, double skew, const std::string& label) {
  Params p = plain();
  p.iro_f_fwd = f_fwd;
  p.iro_f_bwd = f_bwd;
  p.mid_delay = mid_delay;
  p.iro_ref_delay = 50e-12;
  p.iro_mid_delay = 50e-12 + skew;
  Scripted logic([](long, bool) { return running(512, 0, 24); });
  Loop loop(p, Tweaks{}, logic);
  long periods = 400;
  loop.run(periods + 20);

  // Tin from the reference edge to the mid edge, both as the IRO controller sees them
  const auto& mids = loop.core().mid_edges();
  double ref = loop.cycles()[100].ref;
  double tin = 0;
  for (double mid : mids)
    if (mid > ref) {
      tin = mid - ref;
      break;
    }
  double ts = 20e-9;
  double expected = 18.0 * (f_fwd + f_bwd) * (tin + skew) - 18.0 * f_bwd * ts;
  double sum = 0;
  for (long k = 20; k < 20 + periods; ++k)
    sum += step_code(unwrapped(logic.samples[k - 1]), unwrapped(logic.samples[k]));
  near(sum / periods, expected, 0.01, "mean TDC code, " + label);
}

void test_tdc() {
  // Tin - Ts/2 comes out of the divider's release; the delays move it by a known amount
  tdc_case(1e9, 1e9, 0.0, 0.0, "equal directions");
  tdc_case(1e9, 1e9, 180e-12, 0.0, "mid 180 ps late");
  tdc_case(1e9, 1e9, 180e-12, 20e-12, "mid 180 ps late, 20 ps skew");
  tdc_case(1.02e9, 0.98e9, 180e-12, 0.0, "forward 2 % fast");

  // with equal directions, one LSB is 1/(36 f_iro): 180 ps more gives 6.48 LSB more
  Params p = plain();
  auto mean = [&](double delay) {
    Params q = p;
    q.mid_delay = delay;
    Scripted logic([](long, bool) { return running(512, 0, 24); });
    Loop loop(q, Tweaks{}, logic);
    loop.run(420);
    double sum = 0;
    for (long k = 20; k < 420; ++k)
      sum += step_code(unwrapped(logic.samples[k - 1]), unwrapped(logic.samples[k]));
    return sum / 400;
  };
  near(mean(180e-12) - mean(0.0), 36 * 1e9 * 180e-12, 0.01, "TDC gain 36 f_iro");
}

// ring slow by SHORTFALL with up pulses every cycle; measures |H| at the frequencies given
std::vector<double> proportional_response(const Params& p, double shortfall,
                                          const std::vector<double>& frequencies) {
  std::vector<double> magnitudes;
  for (double f : frequencies) {
    Params q = p;
    for (int band = 0; band < kBands; ++band) q.f_mid[band] = 24 * 50e6 * (1.0 - shortfall);
    Scripted logic([](long k, bool rising) {
      Pins pins = running(512, 16, 24);
      pins.pfd_en = k > 2 || (k == 2 && !rising);
      return pins;
    });
    Loop loop(q, Tweaks{}, logic);
    loop.modulate_reference(150, 30e-12, f);
    long periods = std::max(2L, static_cast<long>(std::ceil(200 * f / 50e6)));
    long span = static_cast<long>(std::llround(periods * 50e6 / f));
    loop.run(150 + 100 + span);
    magnitudes.push_back(std::abs(transfer(loop, 250, 250 + span, f)));
  }
  return magnitudes;
}

void test_proportional_loop() {
  Params p = plain();
  double kp = 5000.0 * 40e-6;  // 0.2
  // Each up pulse ends at a feedback edge that it has already pulled in, so the gain per cycle
  // is Kp / (1 + Kp) with up pulses alone.
  double effective = kp / (1 + kp);
  double c = (1 + (1 - effective) * (1 - effective) - 2 * effective * effective) / (2 * (1 - effective));
  double f3db = std::acos(c) / (2 * M_PI) * 50e6;

  std::vector<double> frequencies;
  for (double f = 0.4e6; f < 8e6; f *= 1.15) frequencies.push_back(f);
  auto magnitudes = proportional_response(p, 0.002, frequencies);
  Bandwidth bw = bandwidth(frequencies, magnitudes);
  check(bw.found, "proportional loop has a -3 dB point");
  near(bw.f3db / f3db, 1.0, 0.03, "proportional loop bandwidth against Kp/(1+Kp) analysis");
  near(bw.peaking_db, 0.0, 0.1, "proportional loop has no peaking");

  // the gain per cycle, from a step
  Params q = p;
  for (int band = 0; band < kBands; ++band) q.f_mid[band] = 24 * 50e6 * 0.998;
  Scripted logic([](long k, bool rising) {
    Pins pins = running(512, 16, 24);
    pins.pfd_en = k > 2 || (k == 2 && !rising);
    return pins;
  });
  Loop loop(q, Tweaks{}, logic);
  loop.run(150);
  double before = loop.phase_error(149);
  loop.step_reference(150, -50e-12);
  loop.run(2);
  double first = loop.phase_error(150) - before;
  double second = loop.phase_error(151) - before;
  near(first, 50e-12 / (1 + kp), 0.2e-12, "the step's own pulse already pulls in the first fb");
  near(second / first, 1 - effective, 0.005, "step shrinks by 1 - Kp/(1+Kp) a cycle");
}

void test_pump_pulse() {
  // a dn pulse ends at the reference edge, so it moves the edges by Kp times its width
  Params p = plain();
  Scripted logic([](long k, bool rising) {
    Pins pins = running(512, 16, 24);
    pins.pfd_en = k > 2 || (k == 2 && !rising);
    return pins;
  });
  for (int band = 0; band < kBands; ++band) p.f_mid[band] = 24 * 50e6 * 1.002;
  Loop loop(p, Tweaks{}, logic);
  loop.run(150);
  double settled = loop.phase_error(149);
  near(settled, -20e-9 * 0.002 / 0.2, 0.5e-12, "fast ring settles with fb leading by 200 ps");
}

// 200 ppm fast until cycle 100, exact after: a window of 8 periods holding 4 fast ones reads 100 ppm
void test_lock_time() {
  Params p = plain();
  p.f_mid[16] = 1.2e9 * (1 + 200e-6);
  p.f_mid[17] = 1.2e9;
  Scripted logic([](long k, bool) {
    Pins pins = running(512, 0, 24);
    pins.band = k >= 100 ? 17 : 16;
    return pins;
  });
  Loop loop(p, Tweaks{}, logic);
  loop.run(400);
  LockFigure lock = lock_time(loop, 1.2e9, 0, 8, 100.0, 100);
  check(lock.locked, "lock after a band change");
  near(lock.cycle, 105, 1, "first window within 100 ppm");
  LockFigure strict = lock_time(loop, 1.2e9 * (1 + 150e-6), 0, 8, 100.0, 100);
  check(!strict.locked, "no lock against a target 150 ppm away");
  LockFigure short_run = lock_time(loop, 1.2e9, 0, 8, 100.0, 400);
  check(!short_run.locked, "no lock when too few windows follow");
}

void test_params() {
  auto fails = [](const std::string& text, const std::string& what) {
    try {
      parse_params(text, "case");
    } catch (const ParamError&) {
      check(true, what);
      return;
    }
    check(false, what + " is refused");
  };
  std::string good = "fref = 5e7\nring.f_mid =";
  for (int band = 0; band < kBands; ++band) good += " 1e9";
  good += "\nring.shape_bands = 0 31\nring.shape_h1 = 0.1 0.1\nring.shape_h2 = 0 0\nring.shape_h3 = 0 0\n";
  good += "ring.kp_lin = 5000 5000\nring.kp_quad = 0 0\nring.tau_code = 1e-9\nring.tau_pump = 1e-9\nring.start_delay = 0\n";
  std::string pump;
  for (int code = 0; code < kPumpCodes; ++code) pump += " " + std::to_string(2.5e-6 * code);
  good += "pump.up =" + pump + "\npump.dn =" + pump + "\n";
  good += "pfd.delay = 1e-10\npfd.reset = 1.5e-10\ndiv.fb_delay = 3e-10\ndiv.mid_delay = 3e-10\n";
  good += "div.first_fb = 2\niro.f_fwd = 1e9\niro.f_bwd = 1e9\niro.ref_delay = 5e-11\n";
  good += "iro.mid_delay = 5e-11\nbias.startup = 2e-7\nlogic.delay = 3e-10\n";
  try {
    Params p = parse_params(good, "good");
    near(p.f_mid[3], 1e9, 0, "parsed band frequency");
    near(p.pump_up[16], 40e-6, 1e-12, "parsed pump current");
  } catch (const ParamError& error) {
    check(false, std::string("good parameters: ") + error.what());
  }
  fails(good + "ring.extra = 1\n", "unknown key");
  fails(good.substr(0, good.find("logic.delay")), "missing key");
  std::string garbled = good;
  garbled.replace(garbled.find("1.5e-10"), 7, "1.5e-1x");
  fails(garbled, "garbled number");
  std::string short_list = good;
  short_list.replace(short_list.find("ring.kp_lin = 5000 5000"), 23, "ring.kp_lin = 5000");
  fails(short_list, "list of the wrong length");
  fails(good + "fref = 5e7\n", "repeated key");
  fails("", "empty file");
  std::string negative = good;
  negative.replace(negative.find("ring.tau_pump = 1e-9"), 20, "ring.tau_pump = -1e-9");
  fails(negative, "negative time constant");
}

}  // namespace

int main() {
  test_encoding();
  test_params();
  test_ring_frequency();
  test_divider();
  test_counter();
  test_tdc();
  test_pump_pulse();
  test_proportional_loop();
  test_lock_time();
  std::printf("%d passed, %d failed\n", checks - failures, failures);
  return failures ? 1 : 0;
}
