// Reference clock, logic and core stepped together, with a record of every reference cycle
#pragma once

#include <cmath>
#include <functional>
#include <limits>
#include <utility>
#include <vector>

#include "core.hpp"

namespace comiro {

class Controller {
 public:
  virtual ~Controller() = default;
  // HELD is what the core presented before the edge, SAMPLED what the samplers took at it
  virtual Pins rising(const CoreOutputs& held, const CoreOutputs& sampled) = 0;
  virtual Pins falling(const CoreOutputs& now) = 0;
  virtual bool lock() const { return false; }
};

struct Cycle {
  double ref = 0.0;    // rising reference edge
  double phase = 0.0;  // ring phase there, in cycles
  int dac = 0;
  int band = 0;
  bool lock = false;
  bool pfd_en = false;
};

class Loop {
 public:
  static constexpr double kNone = std::numeric_limits<double>::quiet_NaN();

  Loop(const Params& params, const Tweaks& tweaks, Controller& controller);

  void run(long cycles);
  long cycle() const { return static_cast<long>(cycles_.size()); }
  double period() const { return 1.0 / params_.fref; }

  // reference phase, from a given cycle on
  void step_reference(long from, double shift);
  void modulate_reference(long from, double amplitude, double frequency);

  std::function<void(long)> before_cycle;

  Core& core() { return core_; }
  const Core& core() const { return core_; }
  const std::vector<Cycle>& cycles() const { return cycles_; }
  double reference_time(long k) const;
  double phase_error(long k) const;  // fb at the pfd less the reference edge, NaN if none
  double frequency(long k) const;    // mean output frequency over period k - 1 to k

 private:
  const Params& params_;
  Core core_;
  Controller& controller_;
  std::vector<Cycle> cycles_;
  std::vector<std::pair<long, double>> steps_;
  long modulation_from_ = std::numeric_limits<long>::max();
  double modulation_amplitude_ = 0.0;
  double modulation_frequency_ = 0.0;
};

}  // namespace comiro
