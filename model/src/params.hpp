// Fitted block parameters of the loop model, read from a "key = values" file
#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace comiro {

struct ParamError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

constexpr int kBands = 32;
constexpr int kTopCode = 1023;
constexpr int kPumpCodes = 32;

struct Params {
  double fref = 50e6;

  // ring: f = f_mid[band] * H(band, code) * (1 + a(code) i + b(code) i^2)
  std::array<double, kBands> f_mid{};
  std::vector<double> shape_bands;
  std::vector<double> shape_h1, shape_h2, shape_h3;
  std::array<double, 2> kp_lin{};   // 1/A at codes 0 and 1023
  std::array<double, 2> kp_quad{};  // 1/A^2 at codes 0 and 1023
  double tau_code = 1e-9;  // control node after a DAC step
  double tau_pump = 1e-9;  // control node after a pump current step
  double start_delay = 0.0;

  // pump, A per code
  std::array<double, kPumpCodes> pump_up{};
  std::array<double, kPumpCodes> pump_dn{};

  // pfd
  double pfd_delay = 0.0;
  double pfd_reset = 150e-12;

  // divider
  double fb_delay = 0.0;
  double mid_delay = 0.0;
  int first_fb = 2;  // prescaled rising edges from release to the first fb

  // iro
  double iro_f_fwd = 1e9;
  double iro_f_bwd = 1e9;
  double iro_ref_delay = 0.0;
  double iro_mid_delay = 0.0;

  double bias_startup = 0.0;
  double logic_delay = 0.0;
};

Params load_params(const std::string& path);
Params parse_params(const std::string& text, const std::string& source);

}  // namespace comiro
