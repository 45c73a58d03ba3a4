// rxmodel: lane model runs from the command line
#include <algorithm>
#include <chrono>
#include <complex>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "lane.hpp"
#include "loop.hpp"
#include "params.hpp"

namespace {

using namespace rxm;

// Q for a bit error ratio of 1e-12
constexpr double kQ = 7.03;
constexpr double kClockJitter = 3e-12;
constexpr long long kSettleBits = 1000;
constexpr std::uint32_t kAggressorPattern = 0x1ACE;

class UsageError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

class Arguments {
 public:
  Arguments(int argc, char** argv, int first) {
    for (int i = first; i < argc; ++i) {
      std::string word = argv[i];
      if (word.rfind("--", 0) == 0) {
        if (i + 1 >= argc) throw UsageError("option " + word + " needs a value");
        values_[word.substr(2)] = argv[++i];
      } else {
        positional_.push_back(word);
      }
    }
  }

  const std::string& params() const {
    if (positional_.size() != 1) throw UsageError("give exactly one parameter file");
    return positional_[0];
  }

  bool has(const std::string& key) const { return values_.count(key) != 0; }

  std::string text(const std::string& key) const {
    auto found = values_.find(key);
    if (found == values_.end()) throw UsageError("missing --" + key);
    return found->second;
  }

  double number(const std::string& key) const {
    std::string value = text(key);
    std::size_t used = 0;
    double number = 0;
    try {
      number = std::stod(value, &used);
    } catch (const std::exception&) {
      used = 0;
    }
    if (used == 0 || used != value.size() || !std::isfinite(number))
      throw UsageError("--" + key + " is not a number: " + value);
    return number;
  }

  double number(const std::string& key, double fallback) const { return has(key) ? number(key) : fallback; }

  int integer(const std::string& key, int low, int high) const {
    double value = number(key);
    if (value != std::floor(value) || value < low || value > high)
      throw UsageError("--" + key + " must be an integer in " + std::to_string(low) + ".." + std::to_string(high));
    return static_cast<int>(value);
  }

  int integer(const std::string& key, int low, int high, int fallback) const {
    return has(key) ? integer(key, low, high) : fallback;
  }

  void only(std::initializer_list<const char*> known) const {
    for (const auto& entry : values_)
      if (std::none_of(known.begin(), known.end(), [&](const char* name) { return entry.first == name; }))
        throw UsageError("unknown option --" + entry.first);
  }

 private:
  std::map<std::string, std::string> values_;
  std::vector<std::string> positional_;
};

void print(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }

void count(const char* name, long long value) { std::printf("%s = %lld\n", name, value); }

int check(const Arguments& args) {
  args.only({});
  Params params = loadParams(args.params());
  DelayLine delayLine(params);
  PulsePd pd(params, delayLine);

  // Training has not chosen the gm field yet, so every field's offset must leave one stable zero. The
  // figures are those of the field with the least restoring range.
  Restoring found;
  int weakest = -1;
  for (int gm = 0; gm < kFields; ++gm) {
    Restoring field = pd.restoring(params.gmlf.offset[static_cast<std::size_t>(gm)], params.gmlf.sign);
    if (field.stable != 1) {
      count("model.stable_zeros", field.stable);
      std::fprintf(stderr, "check: %d stable zeros in one UI with the offset of gm field %d, wanted exactly one\n",
                   field.stable, gm);
      return 3;
    }
    if (weakest < 0 || std::min(field.early, field.late) < std::min(found.early, found.late)) {
      found = field;
      weakest = gm;
    }
  }
  count("model.stable_zeros", found.stable);
  count("model.weakest_gm", weakest);
  print("model.stable_zero_ui", found.zero);
  print("model.kpd_v_per_rad", std::abs(found.slope) / (M_PI / 2));
  print("model.restore_early_mv", found.early * 1e3);
  print("model.restore_late_mv", found.late * 1e3);
  double weaker = std::min(found.early, found.late);
  print("model.restore_weaker_mv", weaker * 1e3);
  if (weaker < 0.020) {
    std::fprintf(stderr, "check: %.1f mV of restoring range on the weaker side, wanted at least 20 mV\n", weaker * 1e3);
    return 3;
  }
  return 0;
}

struct LoopArguments {
  int band, gm, rd, cs, code;
  double vctrl;
};

LoopArguments loopArguments(const Arguments& args, const Params& params) {
  LoopArguments loop;
  loop.band = args.integer("band", 0, kBands - 1);
  loop.vctrl = args.number("vctrl");
  loop.gm = args.integer("gm", 0, kFields - 1, 2);
  loop.rd = args.integer("rd", 0, kFields - 1, 1);
  loop.cs = args.integer("cs", 0, kFields - 1, 1);
  loop.code = args.integer("code", 0, kCodes - 1, params.pd.curveCode);
  return loop;
}

LoopSetup setupFor(const Params& params, const LoopArguments& loop) {
  DelayLine delayLine(params);
  PulsePd pd(params, delayLine);
  Ring ring(params);
  return loopSetup(params, ring, pd, loop.band, loop.vctrl, loop.gm, loop.rd, loop.cs, loop.code);
}

int loop(const Arguments& args) {
  args.only({"band", "vctrl", "gm", "rd", "cs", "code"});
  Params params = loadParams(args.params());
  LoopArguments chosen = loopArguments(args, params);
  LoopSetup setup = setupFor(params, chosen);
  double fc = crossover(setup);
  print("model.crossover_mhz", fc / 1e6);
  print("model.phase_margin_deg", phaseMargin(setup));
  print("model.kpd_v_per_rad", setup.kpd);
  print("model.kvco_mhz_per_v", setup.kvco / 1e6);
  print("model.zero_mhz", 1 / (2 * M_PI * setup.r * setup.c1) / 1e6);
  print("model.c2_total_ff", setup.c2 * 1e15);
  print("model.c2_pole_mhz", filterPole(setup) / 1e6);
  print("model.update_pole_mhz", setup.updatePole / (2 * M_PI) / 1e6);
  print("model.gm_pole_mhz", setup.gmPole / (2 * M_PI) / 1e6);
  print("model.ring_pole_mhz", setup.ringPole / (2 * M_PI) / 1e6);
  print("model.loop_delay_ns", setup.delay * 1e9);
  std::printf("# update pole and hold lag at transition density %.2f\n", kLoopDensity);
  return 0;
}

int jitter(const Arguments& args) {
  args.only({"band", "vctrl", "gm", "rd", "cs", "code"});
  Params params = loadParams(args.params());
  LoopArguments chosen = loopArguments(args, params);
  LoopSetup setup = setupFor(params, chosen);
  Ring ring(params);
  double f = ring.frequency(chosen.band, chosen.vctrl);
  double rate = 8 * params.ring.stageJitter * params.ring.stageJitter * f;
  double high = 0.5 / params.ui;
  double rms = clockJitter(setup, rate, 1e3, high);
  print("model.clock_jitter_ps", rms * 1e12);
  std::printf("# ring phase noise: random walk from ring.stage_jitter_s = %.3g s, 8 stage crossings a period at %.4g MHz\n",
              params.ring.stageJitter, f / 1e6);
  std::printf("# no flicker noise; high-passed by the closed loop (crossover %.3g MHz), integrated 1 kHz to %.3g GHz\n",
              crossover(setup) / 1e6, high / 1e9);
  std::printf("# driver jitter, sampler noise and supply noise not included\n");
  return 0;
}

Controls lockedControls(const Arguments& args) {
  Controls controls;
  controls.band = args.integer("band", 0, kBands - 1);
  controls.dly = args.integer("code", 0, kCodes - 1);
  controls.gm = args.integer("gm", 0, kFields - 1, 2);
  controls.rd = args.integer("rd", 0, kFields - 1, 1);
  controls.cs = args.integer("cs", 0, kFields - 1, 1);
  controls.pdEn = true;
  controls.lfRst = false;
  controls.rstb = true;
  return controls;
}

void assumptions(const Params& params, const LaneOptions& options) {
  std::printf("# driver %.3g ps rms random edge jitter, %s, ring stage jitter %.3g fs rms, sampler noise %.3g mV rms\n",
              kDriverJitter * 1e12, options.aggressor ? "aggressor on" : "aggressor off",
              options.ringNoise ? params.ring.stageJitter * 1e15 : 0.0,
              options.samplerNoise ? params.sampler.noiseRms * 1e3 : 0.0);
}

int run(const Arguments& args) {
  args.only({"band", "code", "vctrl", "bits", "gm", "rd", "cs", "ppm", "seed"});
  Params params = loadParams(args.params());
  LaneOptions options;
  options.ppm = args.number("ppm", options.ppm);
  double seed = args.number("seed", 1);
  if (seed < 0 || seed != std::floor(seed)) throw UsageError("--seed must be a whole number");
  options.seed = static_cast<std::uint64_t>(seed);
  double bits = args.number("bits");
  if (bits < 256 || bits != std::floor(bits)) throw UsageError("--bits must be a whole number of at least 256");

  DriverSetup aggressor = aggressorDriver(params, options);
  aggressor.pattern = Pattern::prbs(15, kAggressorPattern);
  Lane lane(params, options, victimDriver(params, options), aggressor);
  lane.setControls(lockedControls(args));
  lane.lockTo(args.number("vctrl"));
  lane.runFor(kSettleBits * params.ui);
  lane.resetCounts();

  // counts come in blocks of 256 decisions, so we run until the last block is complete
  auto started = std::chrono::steady_clock::now();
  lane.runFor(bits * params.ui);
  for (int guard = 0; lane.bitsCompared() < static_cast<long long>(bits); ++guard) {
    if (guard > 64) throw std::runtime_error("the lane stopped comparing bits");
    lane.runFor(64 * params.ui);
  }
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

  count("model.errors", lane.bitErrors());
  count("model.bits", lane.bitsCompared());
  print("model.vctrl_v", lane.vctrl());
  print("model.ring_mhz", lane.ringFrequency() / 1e6);
  print("model.phase_error_ui", lane.phaseError());
  print("model.sampling_offset_ui", lane.samplingOffset());
  count("model.best_code", lane.bestCode());
  assumptions(params, options);
  std::printf("# PRBS7 at %+g ppm, %lld bits of settling before the count\n", options.ppm, kSettleBits);
  std::printf("# wall time %.3g us a UI\n", wall / bits * 1e6);
  return 0;
}

std::vector<double> readNumbers(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw UsageError("cannot open " + path);
  std::vector<double> values;
  std::string word;
  while (file >> word) {
    std::replace(word.begin(), word.end(), ',', ' ');
    std::istringstream parts(word);
    std::string part;
    while (parts >> part) {
      std::size_t used = 0;
      double value = 0;
      try {
        value = std::stod(part, &used);
      } catch (const std::exception&) {
        used = 0;
      }
      if (used == 0 || used != part.size() || !std::isfinite(value))
        throw UsageError(path + ": not a number: " + part);
      values.push_back(value);
    }
  }
  if (values.empty()) throw UsageError(path + ": no values");
  return values;
}

std::vector<std::uint8_t> readBits(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw UsageError("cannot open " + path);
  std::vector<std::uint8_t> bits;
  char c;
  while (file.get(c)) {
    if (c == '0' || c == '1') {
      bits.push_back(static_cast<std::uint8_t>(c - '0'));
    } else if (!(c == ' ' || c == '\n' || c == '\r' || c == '\t' || c == ',')) {
      throw UsageError(path + ": holds a character other than 0, 1, separators");
    }
  }
  if (bits.empty()) throw UsageError(path + ": no bits");
  return bits;
}

// The lag (in bits) that maps decisions onto the sent bits with the fewest errors over [first, first + count)
struct Alignment {
  long long lag = 0, errors = 0, bits = 0;
};

// Bit of a decision before the lag, rounded against the decisions' mean phase to the driver's boundaries
std::vector<long long> bitIndex(const std::vector<Decision>& decisions) {
  std::complex<double> sum{0, 0};
  for (const auto& decision : decisions) sum += std::polar(1.0, 2 * M_PI * decision.position);
  double phase = std::arg(sum) / (2 * M_PI);
  std::vector<long long> index;
  for (const auto& decision : decisions) index.push_back(std::llround(decision.position - phase));
  return index;
}

Alignment align(const std::vector<Decision>& decisions, const std::vector<long long>& index, const Pattern& pattern,
                long long first, long long count) {
  Alignment best{0, -1, 0};
  for (long long lag = 0; lag < 128; ++lag) {
    long long errors = 0, bits = 0;
    for (std::size_t i = 0; i < decisions.size(); ++i) {
      const Decision& decision = decisions[i];
      long long k = index[i] - lag;
      if (k < first || k >= first + count) continue;
      ++bits;
      errors += decision.bit != pattern.bit(k);
    }
    if (bits == count && (best.errors < 0 || errors < best.errors)) best = {lag, errors, bits};
  }
  if (best.errors < 0) throw std::runtime_error("the run did not reach every compared bit");
  return best;
}

int eye(const Arguments& args) {
  args.only({"band", "code", "vctrl", "bits-file", "start", "settle", "compare", "out", "gm", "rd", "cs", "edges-file"});
  Params params = loadParams(args.params());
  auto bits = readBits(args.text("bits-file"));
  double start = args.number("start");
  double settleNumber = args.number("settle"), compareNumber = args.number("compare");
  if (settleNumber < 0 || settleNumber != std::floor(settleNumber)) throw UsageError("--settle must be a whole number");
  if (compareNumber < 2 || compareNumber != std::floor(compareNumber)) throw UsageError("--compare must be a whole number");
  auto settle = static_cast<long long>(settleNumber), compare = static_cast<long long>(compareNumber);
  if (settle + compare > static_cast<long long>(bits.size()))
    throw UsageError("--settle plus --compare exceeds the bits in the file");

  LaneOptions options;
  options.ppm = 0;
  DriverSetup victim;
  victim.pattern = Pattern::explicitBits(bits);
  victim.start = start;
  victim.ui = params.ui;
  victim.jitterRms = kDriverJitter;
  victim.jitterSeed = kVictimJitterSeed;
  if (args.has("edges-file")) {
    victim.edges = readNumbers(args.text("edges-file"));
    if (victim.edges.size() < bits.size()) throw UsageError("--edges-file holds fewer edges than bits");
  }
  DriverSetup aggressor = aggressorDriver(params, options);
  aggressor.pattern = Pattern::prbs(15, kAggressorPattern);
  aggressor.jitterSeed = kAggressorJitterSeed;
  Pattern sent = victim.pattern;

  Lane lane(params, options, victim, aggressor);
  lane.setControls(lockedControls(args));
  lane.keepWaveform(true);
  lane.lockTo(args.number("vctrl"));

  // hand-off state at the driver's first compared bit
  double handoff = start + static_cast<double>(settle) * params.ui;
  lane.runFor(handoff - lane.time());
  double lockRate = 2 * M_PI / (4 * params.ui);
  double ringPhase = std::remainder(lane.theta() - lockRate * lane.time(), 2 * M_PI);
  double vctrl = lane.vctrl(), vz = lane.vz();

  for (int guard = 0; lane.decisions().empty() || lane.decisions().back().position < settle + compare + 130; ++guard) {
    if (guard > 100000) throw std::runtime_error("the lane made no decisions past the compared bits");
    lane.runFor(64 * params.ui);
  }
  auto index = bitIndex(lane.decisions());
  Alignment found = align(lane.decisions(), index, sent, settle, compare);

  std::ofstream out(args.text("out"));
  if (!out) throw UsageError("cannot write " + args.text("out"));
  out << "# kind,time_s,value: kind wave is v(dp) - v(dn) at the sampler inputs every UI/32 in V, "
         "kind sample is a sampling instant of a compared bit with the sent bit as value\n";
  std::vector<std::pair<const Decision*, long long>> compared;
  for (std::size_t i = 0; i < index.size(); ++i) {
    long long k = index[i] - found.lag;
    if (k >= settle && k < settle + compare) compared.emplace_back(&lane.decisions()[i], k);
  }
  double from = compared.front().first->time - 2 * params.ui, to = compared.back().first->time + 2 * params.ui;
  char line[96];
  const auto& times = lane.waveTime();
  const auto& volts = lane.waveVolts();
  for (std::size_t i = 0; i < times.size(); ++i)
    if (times[i] >= from && times[i] <= to) {
      std::snprintf(line, sizeof line, "wave,%.9e,%.6e\n", times[i], volts[i]);
      out << line;
    }
  for (const auto& [decision, k] : compared) {
    std::snprintf(line, sizeof line, "sample,%.9e,%d\n", decision->time, sent.bit(k));
    out << line;
  }
  out.close();
  if (!out) throw std::runtime_error("writing " + args.text("out") + " failed");

  count("model.eye_errors", found.errors);
  count("model.eye_bits", found.bits);
  count("model.eye_lag_bits", found.lag);
  print("handoff.ring_phase_rad", ringPhase);
  print("handoff.vctrl_v", vctrl);
  print("handoff.vz_v", vz);
  assumptions(params, options);
  std::printf("# driver jitter from the model's own seeded draws%s\n",
              args.has("edges-file") ? " replaced by the edges file" : " (seed 11), not numpy's");
  return 0;
}

struct Margin {
  double worst;
  long long errors, bits;
};

Margin jtolRun(const Params& params, const Arguments& args, double uipp, double frequency, long long settle,
               long long compare) {
  LaneOptions options;
  options.ppm = 0;
  options.ringNoise = false;
  options.samplerNoise = false;
  DriverSetup victim = victimDriver(params, options);
  victim.jitterRms = 0;
  victim.sjAmplitude = uipp / 2 * params.ui;
  victim.sjFrequency = frequency;
  DriverSetup aggressor = aggressorDriver(params, options);
  aggressor.pattern = Pattern::prbs(15, kAggressorPattern);

  Lane lane(params, options, victim, aggressor);
  lane.setControls(lockedControls(args));
  lane.lockTo(args.number("vctrl"));
  lane.runFor(static_cast<double>(settle) * params.ui);
  lane.resetCounts();
  lane.keepWaveform(true);
  lane.runFor(static_cast<double>(compare) * params.ui);

  // crossings of the kept waveform, then each sampling instant's distance to its nearer one
  const auto& times = lane.waveTime();
  const auto& volts = lane.waveVolts();
  std::vector<double> crossings;
  for (std::size_t i = 1; i < times.size(); ++i)
    if ((volts[i] > 0) != (volts[i - 1] > 0))
      crossings.push_back(times[i] - (times[i] - times[i - 1]) * volts[i] / (volts[i] - volts[i - 1]));
  double worst = params.ui;
  for (const auto& decision : lane.decisions()) {
    auto after = std::lower_bound(crossings.begin(), crossings.end(), decision.time);
    if (after != crossings.end()) worst = std::min(worst, *after - decision.time);
    if (after != crossings.begin()) worst = std::min(worst, decision.time - *(after - 1));
  }
  return {worst, lane.bitErrors(), lane.bitsCompared()};
}

int jtol(const Arguments& args) {
  args.only({"band", "code", "vctrl", "freq", "gm", "rd", "cs"});
  Params params = loadParams(args.params());
  double frequency = args.number("freq", 4e6);
  if (frequency <= 0) throw UsageError("--freq must be positive");
  const long long settle = 4000, compare = 4000;
  const int steps = 12;
  const double ceiling = 16;
  double sigma = std::hypot(kDriverJitter, kClockJitter);
  auto passes = [&](double uipp, Margin& margin) {
    margin = jtolRun(params, args, uipp, frequency, settle, compare);
    return margin.errors == 0 && margin.bits > 0 && margin.worst - kQ * sigma > 0;
  };

  Margin margin{};
  // A loop with no margin before any sinusoidal jitter tolerates none: that is a result, not a failed run.
  if (!passes(0, margin)) {
    print("model.jtol_uipp", 0);
    std::printf("# no margin without sinusoidal jitter: %.2f ps against %.2f ps, %g errors\n", margin.worst * 1e12,
                kQ * sigma * 1e12, double(margin.errors));
    return 0;
  }
  double low = 0, high = ceiling;
  if (passes(high, margin)) {
    low = high;
  } else {
    for (int i = 0; i < steps; ++i) {
      double middle = 0.5 * (low + high);
      (passes(middle, margin) ? low : high) = middle;
    }
  }
  print("model.jtol_uipp", low);
  std::printf("# sinusoidal jitter at %.4g MHz on the data; %s\n", frequency / 1e6,
              low == ceiling ? "passes at the search's ceiling" : "bisection");
  std::printf("# %.3g ps rms random jitter at the driver and %.3g ps rms on the recovered clock, added as Q = %.2f "
              "(BER 1e-12) against the timing margin to the nearest data crossing at 0 V\n",
              kDriverJitter * 1e12, kClockJitter * 1e12, kQ);
  std::printf("# %d bisection steps of %lld bits settling and %lld bits compared, ceiling %.0f UIpp; ring and sampler "
              "noise off in the runs, sampler offsets on\n",
              steps, settle, compare, ceiling);
  return 0;
}

void usage() {
  std::fprintf(stderr,
               "usage: rxmodel check PARAMS\n"
               "       rxmodel loop PARAMS --band B --vctrl V --gm G --rd R --cs C\n"
               "       rxmodel run PARAMS --band B --code D --vctrl V --bits N [--gm G --rd R --cs C --ppm P --seed S]\n"
               "       rxmodel eye PARAMS --band B --code D --vctrl V --bits-file F --start T0 --settle N --compare M "
               "--out CSV [--edges-file E]\n"
               "       rxmodel jtol PARAMS --band B --code D --vctrl V [--freq 4e6]\n"
               "       rxmodel jitter PARAMS --band B --vctrl V --gm G --rd R --cs C\n");
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    usage();
    return 2;
  }
  std::string command = argv[1];
  try {
    Arguments args(argc, argv, 2);
    if (command == "check") return check(args);
    if (command == "loop") return loop(args);
    if (command == "run") return run(args);
    if (command == "eye") return eye(args);
    if (command == "jtol") return jtol(args);
    if (command == "jitter") return jitter(args);
    usage();
    return 2;
  } catch (const ParamError& error) {
    std::fprintf(stderr, "%s\n", error.what());
    return 2;
  } catch (const UsageError& error) {
    std::fprintf(stderr, "rxmodel %s: %s\n", command.c_str(), error.what());
    usage();
    return 2;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "rxmodel %s: %s\n", command.c_str(), error.what());
    return 1;
  }
}
