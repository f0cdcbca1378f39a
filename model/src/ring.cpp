#include "ring.hpp"

#include <algorithm>
#include <cmath>

namespace comiro {

namespace {

// three-point Gauss-Legendre on [0, 1]
constexpr double kNodes[3] = {0.5 - 0.3872983346207417, 0.5, 0.5 + 0.3872983346207417};
constexpr double kWeights[3] = {5.0 / 18.0, 8.0 / 18.0, 5.0 / 18.0};

double interpolate(const std::vector<double>& xs, const std::vector<double>& ys, double x) {
  if (x <= xs.front()) return ys.front();
  if (x >= xs.back()) return ys.back();
  std::size_t k = 1;
  while (xs[k] < x) ++k;
  double share = (x - xs[k - 1]) / (xs[k] - xs[k - 1]);
  return ys[k - 1] + share * (ys[k] - ys[k - 1]);
}

}  // namespace

Ring::Ring(const Params& params, const Tweaks& tweaks) : params_(params), tweaks_(tweaks) {}

double Ring::shape(int band, double code) const {
  double x = (code - 512.0) / 512.0;
  double h1 = interpolate(params_.shape_bands, params_.shape_h1, band);
  double h2 = interpolate(params_.shape_bands, params_.shape_h2, band);
  double h3 = interpolate(params_.shape_bands, params_.shape_h3, band);
  return 1.0 + x * (h1 + x * (h2 + x * h3));
}

double Ring::kp_per_amp(double code) const {
  double share = std::clamp(code / kTopCode, 0.0, 1.0);
  return tweaks_.kp_scale * (params_.kp_lin[0] + share * (params_.kp_lin[1] - params_.kp_lin[0]));
}

double Ring::drift_scale(double time) const {
  if (tweaks_.drift_per_s == 0.0 || time <= tweaks_.drift_start) return 1.0;
  double change = tweaks_.drift_per_s * (time - tweaks_.drift_start);
  if (tweaks_.drift_limit > 0.0) change = std::clamp(change, -tweaks_.drift_limit, tweaks_.drift_limit);
  return 1.0 + change;
}

double Ring::frequency(int band, double code, double current, double time) const {
  band = std::clamp(band, 0, kBands - 1);
  double base = params_.f_mid[band];
  double h = shape(band, code);
  if (tweaks_.dac_gain_scale != 1.0) {
    double pivot = shape(band, tweaks_.dac_pivot);
    h = pivot + tweaks_.dac_gain_scale * (h - pivot);
  }
  double share = std::clamp(code / kTopCode, 0.0, 1.0);
  double a = kp_per_amp(code);
  double b = tweaks_.kp_scale * tweaks_.kp_scale *
             (params_.kp_quad[0] + share * (params_.kp_quad[1] - params_.kp_quad[0]));
  double pump = 1.0 + current * (a + current * b);
  return std::max(base * h * pump * drift_scale(time), 1e6);
}

void Ring::set_running(bool on, double time) {
  if (on == on_) return;
  if (on) {
    start_at_ = time + params_.start_delay;
  } else {
    // a stopped ring holds its output low, half a cycle after a rising edge
    phase_ = std::floor(phase_) + 0.5;
  }
  on_ = on;
}

bool Ring::settled() const {
  if (code_ == code_target_ && current_ == current_target_) return true;
  double now = frequency(band_, code_, current_, time_);
  double then = frequency(band_, code_target_, current_target_, time_);
  return std::abs(now - then) * std::max(params_.tau_code, params_.tau_pump) < 1e-9;
}

void Ring::relax(double span) {
  code_ = code_target_ + (code_ - code_target_) * std::exp(-span / params_.tau_code);
  current_ = current_target_ + (current_ - current_target_) * std::exp(-span / params_.tau_pump);
}

// Phase gained over SPAN from the present state
double Ring::phase_gain(double span) const {
  if (span <= 0.0) return 0.0;
  if (code_ == code_target_ && current_ == current_target_ && tweaks_.drift_per_s == 0.0)
    return frequency(band_, code_, current_, time_) * span;
  double sum = 0.0;
  for (int j = 0; j < 3; ++j) {
    double x = kNodes[j] * span;
    double code = code_target_ + (code_ - code_target_) * std::exp(-x / params_.tau_code);
    double current = current_target_ + (current_ - current_target_) * std::exp(-x / params_.tau_pump);
    sum += kWeights[j] * frequency(band_, code, current, time_ + x);
  }
  return sum * span;
}

bool Ring::advance(double end, double target) {
  while (time_ < end) {
    if (!on_) {
      relax(end - time_);
      time_ = end;
      break;
    }
    if (time_ < start_at_) {
      double wait = std::min(end, start_at_);
      relax(wait - time_);
      time_ = wait;
      continue;
    }

    if (settled()) {
      code_ = code_target_;
      current_ = current_target_;
    }
    double span = end - time_;
    bool still = code_ == code_target_ && current_ == current_target_;
    if (!still) span = std::min(span, 0.25 * std::min(params_.tau_code, params_.tau_pump));
    if (tweaks_.drift_per_s != 0.0) span = std::min(span, 1e-9);

    double gain = phase_gain(span);
    if (phase_ + gain >= target) {
      // Newton on the crossing within this span, kept inside it by bisection
      double need = target - phase_;
      double low = 0.0, high = span;
      double x = std::clamp(need / std::max(frequency(band_, code_, current_, time_), 1e6), 0.0, span);
      for (int iteration = 0; iteration < 60; ++iteration) {
        double error = phase_gain(x) - need;
        if (std::abs(error) < 1e-12) break;
        if (error > 0) high = x;
        else low = x;
        double slope = frequency(band_, code_target_ + (code_ - code_target_) * std::exp(-x / params_.tau_code),
                                 current_target_ + (current_ - current_target_) * std::exp(-x / params_.tau_pump),
                                 time_ + x);
        double next = x - error / slope;
        x = (next > low && next < high) ? next : 0.5 * (low + high);
        if (high - low < 1e-18) break;
      }
      relax(x);
      time_ += x;
      phase_ = target;
      return true;
    }
    phase_ += gain;
    relax(span);
    time_ += span;
  }
  return false;
}

}  // namespace comiro
