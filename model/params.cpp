// params.json reader
#include "params.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

#include <nlohmann/json.hpp>

namespace rxm {

namespace {

using nlohmann::json;

const std::string kNonFinite = "non-finite ";

// Python's json module writes NaN, Infinity and -Infinity as bare words, which JSON does not know. We
// turn each into a marked string outside quoted text, so that the reader can name its key.
std::string markNonFinite(const std::string& text) {
  std::string out;
  out.reserve(text.size());
  bool quoted = false;
  for (std::size_t i = 0; i < text.size(); ++i) {
    char c = text[i];
    if (quoted) {
      out += c;
      if (c == '\\' && i + 1 < text.size()) {
        out += text[++i];
      } else if (c == '"') {
        quoted = false;
      }
      continue;
    }
    if (c == '"') quoted = true;
    bool matched = false;
    for (const char* word : {"-Infinity", "Infinity", "NaN"}) {
      std::size_t length = std::char_traits<char>::length(word);
      if (text.compare(i, length, word) == 0) {
        out += "\"" + kNonFinite + word + "\"";
        i += length - 1;
        matched = true;
        break;
      }
    }
    if (!matched) out += c;
  }
  return out;
}

class Reader {
 public:
  explicit Reader(const json& root) : root_(root) {}

  const json& node(const std::string& key) const {
    const json* at = &root_;
    std::size_t start = 0;
    while (true) {
      std::size_t dot = key.find('.', start);
      std::string part = key.substr(start, dot == std::string::npos ? std::string::npos : dot - start);
      if (!at->is_object() || !at->contains(part)) fail(key, "missing");
      at = &(*at)[part];
      if (dot == std::string::npos) return *at;
      start = dot + 1;
    }
  }

  double number(const std::string& key) const { return finite(key, node(key)); }

  double positive(const std::string& key) const {
    double value = number(key);
    if (value <= 0) fail(key, "must be positive");
    return value;
  }

  int integer(const std::string& key, int low, int high) const { return integerOf(key, node(key), low, high); }

  std::string text(const std::string& key) const {
    const json& value = node(key);
    if (!value.is_string()) fail(key, "must be a string");
    return value.get<std::string>();
  }

  std::vector<double> vector(const std::string& key, std::size_t length = 0, std::size_t least = 1) const {
    return vectorOf(key, node(key), length, least);
  }

  std::vector<double> positiveVector(const std::string& key, std::size_t length = 0) const {
    auto values = vector(key, length);
    for (std::size_t i = 0; i < values.size(); ++i)
      if (values[i] <= 0) fail(key + "[" + std::to_string(i) + "]", "must be positive");
    return values;
  }

  static double finite(const std::string& key, const json& value) {
    if (value.is_string() && value.get<std::string>().rfind(kNonFinite, 0) == 0) fail(key, "is not finite");
    if (!value.is_number()) fail(key, "must be a number");
    double number = value.get<double>();
    if (!std::isfinite(number)) fail(key, "is not finite");
    return number;
  }

  static int integerOf(const std::string& key, const json& value, int low, int high) {
    double number = finite(key, value);
    if (number != std::floor(number) || number < low || number > high)
      fail(key, "must be an integer in " + std::to_string(low) + ".." + std::to_string(high));
    return static_cast<int>(number);
  }

  static std::vector<double> vectorOf(const std::string& key, const json& value, std::size_t length,
                                      std::size_t least) {
    if (!value.is_array()) fail(key, "must be a list of numbers");
    if (length && value.size() != length)
      fail(key, "has " + std::to_string(value.size()) + " entries, wanted " + std::to_string(length));
    if (value.size() < least)
      fail(key, "has " + std::to_string(value.size()) + " entries, wanted at least " + std::to_string(least));
    std::vector<double> values;
    for (std::size_t i = 0; i < value.size(); ++i) values.push_back(finite(key + "[" + std::to_string(i) + "]", value[i]));
    return values;
  }

  [[noreturn]] static void fail(const std::string& key, const std::string& what) {
    throw ParamError("params: key " + key + " " + what);
  }

 private:
  const json& root_;
};

void rising(const std::string& key, const std::vector<double>& values) {
  for (std::size_t i = 1; i < values.size(); ++i)
    if (values[i] <= values[i - 1]) Reader::fail(key, "must rise strictly");
}

}  // namespace

Params loadParams(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw ParamError("params: cannot open " + path);
  std::stringstream text;
  text << file.rdbuf();
  json root;
  try {
    root = json::parse(markNonFinite(text.str()));
  } catch (const json::exception& error) {
    throw ParamError("params: " + path + " is not JSON: " + error.what());
  }
  Reader in(root);
  Params p;

  p.format = in.integer("format", 1, 1);
  p.corner = in.text("corner");
  p.vdd = in.positive("vdd");
  p.tempC = in.number("temp_c");
  p.source = in.text("source");
  if (p.source != "schematic" && p.source != "extracted") Reader::fail("source", "must be schematic or extracted");
  p.ui = in.positive("ui_s");

  p.channel.dt = in.positive("channel.dt_s");
  if (std::abs(p.channel.dt * kSamplesPerUi / p.ui - 1) > 1e-6) Reader::fail("channel.dt_s", "must be ui_s / 32");
  p.channel.thru = in.vector("channel.thru_v", 0, 2 * kSamplesPerUi);
  p.channel.next = in.vector("channel.next_v", 0, 2 * kSamplesPerUi);
  p.driverSwing = in.positive("driver.swing_v");

  p.commonMode.finalV = in.number("common_mode.final_v");
  p.commonMode.tau = in.positive("common_mode.tau_s");
  p.commonMode.ctleMinV = in.number("common_mode.ctle_min_v");

  p.frontend.ctleGain = in.positive("frontend.ctle_gain");
  p.frontend.ctleZeros = in.positiveVector("frontend.ctle_zeros_hz");
  p.frontend.ctlePoles = in.positiveVector("frontend.ctle_poles_hz");
  if (p.frontend.ctleZeros.size() > p.frontend.ctlePoles.size())
    Reader::fail("frontend.ctle_zeros_hz", "has more zeros than frontend.ctle_poles_hz has poles");
  p.frontend.limGain = in.positive("frontend.lim_gain");
  p.frontend.limVsat = in.positive("frontend.lim_vsat_v");
  p.frontend.limPoles = in.positiveVector("frontend.lim_poles_hz");
  p.frontend.latency = in.number("frontend.latency_s");
  if (p.frontend.latency < 0) Reader::fail("frontend.latency_s", "must not be negative");

  p.delayCode = in.positiveVector("delay.code_s", kCodes);

  p.pd.curvePhase = in.vector("pd.curve_phase_ui", 0, 3);
  p.pd.curveV = in.vector("pd.curve_v", p.pd.curvePhase.size());
  rising("pd.curve_phase_ui", p.pd.curvePhase);
  if (p.pd.curvePhase.front() < 0 || p.pd.curvePhase.back() >= 1) Reader::fail("pd.curve_phase_ui", "must lie in [0, 1)");
  p.pd.curveCode = in.integer("pd.curve_code", 0, kCodes - 1);
  p.pd.curveRd = in.integer("pd.curve_rd", 0, kFields - 1);
  p.pd.curveCs = in.integer("pd.curve_cs", 0, kFields - 1);
  p.pd.width = in.positive("pd.width_s");
  p.pd.tPg = in.number("pd.t_pg_s");
  p.pd.rd = in.positiveVector("pd.rd_ohm", kFields);
  p.pd.cs = in.positiveVector("pd.cs_f", kFields);
  p.pd.kpd = in.number("pd.kpd_v_per_rad");
  p.pd.update = in.number("pd.update");
  if (p.pd.update <= 0 || p.pd.update >= 1) Reader::fail("pd.update", "must lie in (0, 1)");

  p.gmlf.gm = in.positiveVector("gmlf.gm_a_per_v", kFields);
  p.gmlf.pole = in.positiveVector("gmlf.pole_hz", kFields);
  p.gmlf.offset = in.vector("gmlf.offset_v", kFields);
  p.gmlf.droop = in.number("gmlf.droop_v_per_s");
  p.gmlf.r = in.positive("gmlf.r_ohm");
  p.gmlf.c1 = in.positive("gmlf.c1_f");
  p.gmlf.c2 = in.positive("gmlf.c2_f");
  p.gmlf.resetV = in.number("gmlf.reset_v");
  p.gmlf.fllV = in.number("gmlf.fll_v");
  p.gmlf.sign = in.integer("gmlf.sign", -1, 1);
  if (p.gmlf.sign == 0) Reader::fail("gmlf.sign", "must be +1 or -1");
  p.gmlf.vctrlMin = in.number("gmlf.vctrl_min_v");
  p.gmlf.vctrlMax = in.number("gmlf.vctrl_max_v");
  if (p.gmlf.vctrlMax <= p.gmlf.vctrlMin) Reader::fail("gmlf.vctrl_max_v", "must exceed gmlf.vctrl_min_v");

  const json& bands = in.node("ring.bands");
  if (!bands.is_array() || bands.size() != kBands)
    Reader::fail("ring.bands", "must be a list of " + std::to_string(kBands) + " entries");
  p.ring.bands.resize(kBands);
  std::vector<bool> seen(kBands, false);
  for (std::size_t i = 0; i < bands.size(); ++i) {
    std::string key = "ring.bands[" + std::to_string(i) + "]";
    const json& entry = bands[i];
    if (!entry.is_object()) Reader::fail(key, "must be an object");
    for (const char* field : {"band", "vctrl_v", "f_hz"})
      if (!entry.contains(field)) Reader::fail(key + "." + field, "missing");
    RingBand band;
    band.band = Reader::integerOf(key + ".band", entry["band"], 0, kBands - 1);
    if (seen[band.band]) Reader::fail(key + ".band", "repeats band " + std::to_string(band.band));
    seen[band.band] = true;
    band.vctrl = Reader::vectorOf(key + ".vctrl_v", entry["vctrl_v"], 0, 2);
    band.f = Reader::vectorOf(key + ".f_hz", entry["f_hz"], band.vctrl.size(), 2);
    rising(key + ".vctrl_v", band.vctrl);
    for (double f : band.f)
      if (f <= 0) Reader::fail(key + ".f_hz", "must be positive");
    p.ring.bands[band.band] = band;
  }
  p.ring.stageJitter = in.number("ring.stage_jitter_s");
  if (p.ring.stageJitter < 0) Reader::fail("ring.stage_jitter_s", "must not be negative");
  p.ring.controlPole = in.positive("ring.control_pole_hz");
  p.ring.controlDelay = in.number("ring.control_delay_s");
  if (p.ring.controlDelay < 0) Reader::fail("ring.control_delay_s", "must not be negative");

  p.clockPath.tTap = in.number("clock_path.t_tap_s");
  p.clockPath.tCkbuf = in.number("clock_path.t_ckbuf_s");
  p.clockPath.tAp = in.number("clock_path.t_ap_s");

  p.sampler.offset = in.vector("sampler.offset_v", kFields);
  p.sampler.noiseRms = in.number("sampler.noise_v_rms");
  if (p.sampler.noiseRms < 0) Reader::fail("sampler.noise_v_rms", "must not be negative");
  return p;
}

}  // namespace rxm
