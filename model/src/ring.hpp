// Ring oscillator and its control node: phase in cycles, advanced between events
#pragma once

#include <limits>

#include "params.hpp"

namespace comiro {

// Changes applied on top of the fitted parameters (drift after calibration, injected faults)
struct Tweaks {
  double kp_scale = 1.0;        // pump's frequency gain, run over calibration
  double dac_gain_scale = 1.0;  // Hz a code, run over calibration
  double dac_pivot = 512.0;     // code whose frequency the DAC gain change keeps
  double iro_scale = 1.0;
  double iro_mismatch = 0.0;   // (f_fwd - f_bwd) / mean, added to the fitted pair
  double pump_mismatch = 0.0;  // (I_up - I_dn) / mean, added to the fitted pair
  double drift_per_s = 0.0;    // relative ring frequency change a second, from drift_start
  double drift_start = 0.0;
  double drift_limit = 0.0;    // largest relative change the drift reaches (0: none)
};

class Ring {
 public:
  static constexpr double kNever = std::numeric_limits<double>::infinity();

  Ring(const Params& params, const Tweaks& tweaks);

  double frequency(int band, double code, double current, double time) const;
  double kp_per_amp(double code) const;

  void set_band(int band) { band_ = band; }
  void set_code(double code) { code_target_ = code; }
  void set_current(double amps) { current_target_ = amps; }
  void set_running(bool on, double time);
  void set_tweaks(const Tweaks& tweaks) { tweaks_ = tweaks; }

  // Moves to END, or stops early where the phase reaches TARGET; returns true in that case
  bool advance(double end, double target = kNever);

  double phase() const { return phase_; }
  double time() const { return time_; }
  bool running() const { return on_; }
  int band() const { return band_; }
  double code() const { return code_; }
  double current() const { return current_; }
  double instant_frequency() const { return frequency(band_, code_, current_, time_); }

  // Sets the control node to its targets at once (preset runs start from a settled node)
  void settle() {
    code_ = code_target_;
    current_ = current_target_;
  }

 private:
  double shape(int band, double code) const;
  double drift_scale(double time) const;
  double phase_gain(double span) const;
  void relax(double span);
  bool settled() const;

  const Params& params_;
  Tweaks tweaks_;
  int band_ = 0;
  double code_ = 512.0, code_target_ = 512.0;
  double current_ = 0.0, current_target_ = 0.0;
  double phase_ = 0.0;
  double time_ = 0.0;
  double start_at_ = 0.0;
  bool on_ = false;
};

}  // namespace comiro
