// Figures taken from a loop run: lock time, drift, transfer and bandwidth
#pragma once

#include <complex>
#include <vector>

#include "loop.hpp"

namespace comiro {

struct LockFigure {
  bool locked = false;
  double time = 0.0;   // end of the first window from which every later window stays inside
  long cycle = -1;
  double worst_ppm = 0.0;       // over the windows judged after lock
  double drift_ps_per_cycle = 0.0;  // slope of the phase error over the judged windows
};

// Mean output frequency over WINDOW reference periods ending at each cycle, against TARGET_HZ.
// Lock is the first window end after START from which every window to the end of the run is
// within PPM; the run must leave at least MIN_JUDGED windows after it.
LockFigure lock_time(const Loop& loop, double target_hz, long start, int window, double ppm,
                     long min_judged);

// Least-squares slope of the phase error (ps a cycle) over cycles FROM to TO - 1
double phase_drift(const Loop& loop, long from, long to);

// Reference-to-feedback transfer at FREQUENCY from cycles FROM to TO - 1 (lock-in on both)
std::complex<double> transfer(const Loop& loop, long from, long to, double frequency);

struct Bandwidth {
  bool found = false;
  double f3db = 0.0;
  double peaking_db = 0.0;
};

// -3 dB frequency (log interpolation) and peak of |H| from points sorted by frequency
Bandwidth bandwidth(const std::vector<double>& frequencies, const std::vector<double>& magnitudes);

}  // namespace comiro
