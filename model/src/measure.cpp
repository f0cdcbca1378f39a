#include "measure.hpp"

#include <algorithm>
#include <cmath>

namespace comiro {

LockFigure lock_time(const Loop& loop, double target_hz, long start, int window, double ppm,
                     long min_judged) {
  LockFigure figure;
  long last = loop.cycle() - 1;
  const auto& cycles = loop.cycles();
  long first_end = std::max(start + window, static_cast<long>(window));
  if (last < first_end) return figure;

  // walk back from the end while every window stays inside
  long earliest = -1;
  double worst = 0.0;
  for (long end = last; end >= first_end; --end) {
    double span = cycles[end].ref - cycles[end - window].ref;
    double turns = cycles[end].phase - cycles[end - window].phase;
    double error = 1e6 * (turns / span / target_hz - 1.0);
    if (std::abs(error) > ppm) break;
    worst = std::max(worst, std::abs(error));
    earliest = end;
  }
  if (earliest < 0 || last - earliest + 1 < min_judged) return figure;
  figure.locked = true;
  figure.cycle = earliest;
  figure.time = cycles[earliest].ref;
  figure.worst_ppm = worst;
  figure.drift_ps_per_cycle = phase_drift(loop, earliest, last + 1);
  return figure;
}

double phase_drift(const Loop& loop, long from, long to) {
  double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
  for (long k = from; k < to; ++k) {
    double error = loop.phase_error(k);
    if (std::isnan(error)) continue;
    double x = static_cast<double>(k - from);
    double y = error * 1e12;
    n += 1;
    sx += x;
    sy += y;
    sxx += x * x;
    sxy += x * y;
  }
  double denominator = n * sxx - sx * sx;
  if (n < 3 || denominator <= 0) return std::nan("");
  return (n * sxy - sx * sy) / denominator;
}

std::complex<double> transfer(const Loop& loop, long from, long to, double frequency) {
  double period = loop.period();
  std::complex<double> in = 0.0, out = 0.0;
  double fb_mean = 0.0, ref_mean = 0.0;
  long count = 0;
  for (long k = from; k < to; ++k) {
    double error = loop.phase_error(k);
    if (std::isnan(error)) return std::nan("");
    double ref = loop.reference_time(k) - (k + 0.5) * period;
    fb_mean += ref + error;
    ref_mean += ref;
    ++count;
  }
  if (count == 0) return std::nan("");
  fb_mean /= count;
  ref_mean /= count;
  for (long k = from; k < to; ++k) {
    double ref = loop.reference_time(k) - (k + 0.5) * period;
    double fb = ref + loop.phase_error(k);
    std::complex<double> turn = std::polar(1.0, -2.0 * M_PI * frequency * k * period);
    in += (ref - ref_mean) * turn;
    out += (fb - fb_mean) * turn;
  }
  return out / in;
}

Bandwidth bandwidth(const std::vector<double>& frequencies, const std::vector<double>& magnitudes) {
  Bandwidth result;
  if (frequencies.size() != magnitudes.size() || frequencies.size() < 2) return result;
  double peak = -1e9;
  std::size_t at = 0;
  for (std::size_t k = 0; k < magnitudes.size(); ++k) {
    if (!(magnitudes[k] > 0) || !std::isfinite(magnitudes[k])) return result;
    double db = 20.0 * std::log10(magnitudes[k]);
    if (db > peak) {
      peak = db;
      at = k;
    }
  }
  result.peaking_db = std::max(peak, 0.0);
  double corner = -3.0103;
  for (std::size_t k = std::max<std::size_t>(at, 1); k < magnitudes.size(); ++k) {
    double high = 20.0 * std::log10(magnitudes[k]);
    double low = 20.0 * std::log10(magnitudes[k - 1]);
    if (high <= corner && low > corner) {
      double share = (low - corner) / (low - high);
      double f = std::exp(std::log(frequencies[k - 1]) +
                          share * (std::log(frequencies[k]) - std::log(frequencies[k - 1])));
      result.found = true;
      result.f3db = f;
      return result;
    }
  }
  return result;
}

}  // namespace comiro
