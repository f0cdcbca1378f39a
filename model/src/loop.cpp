#include "loop.hpp"

#include <algorithm>

namespace comiro {

Loop::Loop(const Params& params, const Tweaks& tweaks, Controller& controller)
    : params_(params), core_(params, tweaks), controller_(controller) {}

void Loop::step_reference(long from, double shift) { steps_.push_back({from, shift}); }

void Loop::modulate_reference(long from, double amplitude, double frequency) {
  modulation_from_ = from;
  modulation_amplitude_ = amplitude;
  modulation_frequency_ = frequency;
}

double Loop::reference_time(long k) const {
  double t = (static_cast<double>(k) + 0.5) * period();
  for (const auto& step : steps_)
    if (k >= step.first) t += step.second;
  if (k >= modulation_from_) {
    double x = 2.0 * M_PI * modulation_frequency_ * (k - modulation_from_) * period();
    t += modulation_amplitude_ * std::sin(x);
  }
  return t;
}

void Loop::run(long count) {
  for (long j = 0; j < count; ++j) {
    long k = cycle();
    if (before_cycle) before_cycle(k);

    double rise = reference_time(k);
    core_.advance_to(rise);
    CoreOutputs held = core_.outputs();
    core_.reference_edge(rise);
    CoreOutputs sampled = core_.outputs();
    Cycle record;
    record.ref = rise;
    record.phase = core_.ring().phase();
    record.dac = core_.pins().dac_code();
    record.band = static_cast<int>(core_.pins().band);
    record.pfd_en = core_.pins().pfd_en;
    Pins pins = controller_.rising(held, sampled);
    record.lock = controller_.lock();
    cycles_.push_back(record);
    core_.schedule_pins(pins, rise + params_.logic_delay);

    double fall = rise + 0.5 * period();
    core_.advance_to(fall);
    pins = controller_.falling(core_.outputs());
    core_.schedule_pins(pins, fall + params_.logic_delay);
  }
  core_.advance_to(reference_time(cycle()) - 0.25 * period());
}

double Loop::phase_error(long k) const {
  if (k < 0 || k >= cycle()) return kNone;
  const auto& edges = core_.fb_edges();
  double ref = cycles_[k].ref;
  double half = 0.5 * period();
  auto found = std::lower_bound(edges.begin(), edges.end(), ref - half);
  if (found == edges.end() || *found >= ref + half) return kNone;
  return *found - ref;
}

double Loop::frequency(long k) const {
  if (k < 1 || k >= cycle()) return kNone;
  return (cycles_[k].phase - cycles_[k - 1].phase) / (cycles_[k].ref - cycles_[k - 1].ref);
}

}  // namespace comiro
