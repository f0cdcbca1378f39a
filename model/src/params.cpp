#include "params.hpp"

#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace comiro {

namespace {

using Table = std::map<std::string, std::vector<double>>;

Table read_table(const std::string& text, const std::string& source) {
  Table table;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;

    auto where = source + ":" + std::to_string(number);
    auto equals = line.find('=');
    if (equals == std::string::npos) throw ParamError(where + ": no '=' in \"" + line + "\"");
    std::istringstream key_stream(line.substr(0, equals));
    std::string key, extra;
    key_stream >> key;
    if (key.empty() || (key_stream >> extra)) throw ParamError(where + ": bad key");
    if (table.count(key)) throw ParamError(where + ": " + key + " given twice");

    std::istringstream values(line.substr(equals + 1));
    std::vector<double> numbers;
    std::string word;
    while (values >> word) {
      std::size_t used = 0;
      double value = 0.0;
      try {
        value = std::stod(word, &used);
      } catch (const std::exception&) {
        used = 0;
      }
      if (used != word.size() || !std::isfinite(value))
        throw ParamError(where + ": " + key + ": \"" + word + "\" is not a number");
      numbers.push_back(value);
    }
    if (numbers.empty()) throw ParamError(where + ": " + key + " has no value");
    table[key] = numbers;
  }
  return table;
}

class Reader {
 public:
  Reader(Table table, std::string source) : table_(std::move(table)), source_(std::move(source)) {}

  std::vector<double> list(const std::string& key, std::size_t count = 0) {
    auto found = table_.find(key);
    if (found == table_.end()) throw ParamError(source_ + ": " + key + " is missing");
    used_.insert(key);
    if (count && found->second.size() != count)
      throw ParamError(source_ + ": " + key + " has " + std::to_string(found->second.size()) +
                       " values, " + std::to_string(count) + " expected");
    return found->second;
  }

  double one(const std::string& key) { return list(key, 1)[0]; }

  template <std::size_t K>
  std::array<double, K> array(const std::string& key) {
    auto values = list(key, K);
    std::array<double, K> out{};
    for (std::size_t k = 0; k < K; ++k) out[k] = values[k];
    return out;
  }

  void finish() {
    for (const auto& entry : table_)
      if (!used_.count(entry.first)) throw ParamError(source_ + ": unknown key " + entry.first);
  }

 private:
  Table table_;
  std::string source_;
  std::set<std::string> used_;
};

void require(bool condition, const std::string& source, const std::string& what) {
  if (!condition) throw ParamError(source + ": " + what);
}

}  // namespace

Params parse_params(const std::string& text, const std::string& source) {
  Reader reader(read_table(text, source), source);
  Params p;
  p.fref = reader.one("fref");
  p.f_mid = reader.array<kBands>("ring.f_mid");
  p.shape_bands = reader.list("ring.shape_bands");
  auto shapes = p.shape_bands.size();
  p.shape_h1 = reader.list("ring.shape_h1", shapes);
  p.shape_h2 = reader.list("ring.shape_h2", shapes);
  p.shape_h3 = reader.list("ring.shape_h3", shapes);
  p.kp_lin = reader.array<2>("ring.kp_lin");
  p.kp_quad = reader.array<2>("ring.kp_quad");
  p.tau_code = reader.one("ring.tau_code");
  p.tau_pump = reader.one("ring.tau_pump");
  p.start_delay = reader.one("ring.start_delay");
  p.pump_up = reader.array<kPumpCodes>("pump.up");
  p.pump_dn = reader.array<kPumpCodes>("pump.dn");
  p.pfd_delay = reader.one("pfd.delay");
  p.pfd_reset = reader.one("pfd.reset");
  p.fb_delay = reader.one("div.fb_delay");
  p.mid_delay = reader.one("div.mid_delay");
  p.first_fb = static_cast<int>(reader.one("div.first_fb"));
  p.iro_f_fwd = reader.one("iro.f_fwd");
  p.iro_f_bwd = reader.one("iro.f_bwd");
  p.iro_ref_delay = reader.one("iro.ref_delay");
  p.iro_mid_delay = reader.one("iro.mid_delay");
  p.bias_startup = reader.one("bias.startup");
  p.logic_delay = reader.one("logic.delay");
  reader.finish();

  require(p.fref > 0, source, "fref must be positive");
  for (double f : p.f_mid) require(f > 0, source, "ring.f_mid must be positive");
  require(!p.shape_bands.empty(), source, "ring.shape_bands is empty");
  for (std::size_t k = 1; k < shapes; ++k)
    require(p.shape_bands[k] > p.shape_bands[k - 1], source, "ring.shape_bands must rise");
  require(p.tau_code > 0 && p.tau_pump > 0, source, "ring time constants must be positive");
  require(p.first_fb >= 1 && p.first_fb <= 8, source, "div.first_fb must be 1 to 8");
  require(p.iro_f_fwd > 0 && p.iro_f_bwd > 0, source, "IRO frequencies must be positive");
  require(p.pfd_reset >= 0 && p.bias_startup >= 0 && p.logic_delay >= 0, source,
          "delays must not be negative");
  for (int code = 0; code < kPumpCodes; ++code)
    require(p.pump_up[code] >= 0 && p.pump_dn[code] >= 0, source, "pump currents must not be negative");
  return p;
}

Params load_params(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw ParamError("cannot read " + path);
  std::stringstream text;
  text << file.rdbuf();
  return parse_params(text.str(), path);
}

}  // namespace comiro
