// The receive lane: data path, detector, loop filter, ring and samplers, stepped a UI at a time
#pragma once

#include <algorithm>
#include <array>
#include <complex>
#include <cstdint>
#include <deque>
#include <functional>
#include <string>
#include <vector>

#include "channel.hpp"
#include "clock_path.hpp"
#include "common_mode.hpp"
#include "delay_line.hpp"
#include "deserialiser.hpp"
#include "error_counter.hpp"
#include "frontend.hpp"
#include "loop_filter.hpp"
#include "params.hpp"
#include "pulse_pd.hpp"
#include "random.hpp"
#include "ring.hpp"
#include "sampler.hpp"

namespace rxm {

struct Controls {
  int band = 0, dly = 0, rd = 1, cs = 1, gm = 2;
  bool pdEn = false, fllUp = false, fllDn = false, lfRst = true, rstb = false;

  static Controls unpack(std::uint32_t word);
  std::uint32_t pack() const;
};

struct LaneOptions {
  std::uint64_t seed = 1;
  double ppm = 200;
  bool aggressor = true;
  double cmStart = 0;
  bool cmStartGiven = false;
  double gmOffset = 0;
  double ringScale = 1, kvcoScale = 1, sampleShiftUi = 0;
  bool ringNoise = true;
  bool samplerNoise = true;
};

struct Decision {
  double time;
  int bit;
  double position;  // driver boundaries since the first, at the sampling instant
};

// Bench driver start and jitter seeds, as the transistor lane deck has them
constexpr double kDriverStart = 1e-9;
constexpr double kAggressorStart = 8e-9;
constexpr double kDriverJitter = 3e-12;
constexpr std::uint64_t kVictimJitterSeed = 11;
constexpr std::uint64_t kAggressorJitterSeed = 12;

std::uint64_t stream(std::uint64_t seed, std::uint64_t which);
DriverSetup victimDriver(const Params& params, const LaneOptions& options);
DriverSetup aggressorDriver(const Params& params, const LaneOptions& options);

class Lane {
 public:
  Lane(const Params& params, const LaneOptions& options, DriverSetup victim, DriverSetup aggressor);
  Lane(const Params& params, const LaneOptions& options);

  void setControls(const Controls& controls);
  // An option of rxm_init by name; throws std::invalid_argument on an unknown key or a bad value.
  void setOption(const std::string& key, double value);

  struct Period {
    std::uint8_t bits;
    double high, low;
  };
  Period clk250();
  void runFor(double seconds);
  // Loop filter at vctrl and the ring at its locked phase against the next `wanted` data crossings
  // (none leaves the ring's phase as it is)
  void lockTo(double vctrl, std::size_t wanted = 64);

  double time() const { return t_; }
  double vctrl() const { return loopFilter_.vctrl(); }
  double vz() const { return loopFilter_.vz(); }
  double detector() const { return pd_.output() + loopFilter_.inputOffset(controls_.gm); }
  // Mean phase error of the crossings since the count began, NaN before the first
  double phaseError() const;
  long long bitsCompared() const { return counter_.bits(); }
  long long bitErrors() const { return counter_.errors(); }
  // the ring follows vctrl through the pole of its control node
  double ringFrequency() const { return ring_.frequency(controls_.band, ringControl_); }
  double commonMode() const { return commonMode_.level(t_); }
  double samplingOffset() const;
  int bestCode() const;
  double s1Phase() const;
  double theta() const { return theta_; }
  void resetCounts();

  void keepWaveform(bool keep) { keepWave_ = keep; }
  const std::vector<double>& waveTime() const { return waveTime_; }
  const std::vector<double>& waveVolts() const { return waveVolts_; }
  const std::vector<Decision>& decisions() const { return decisions_; }
  // Hands the kept waveform and decisions over and clears them, so that a long run keeps little
  void takeKept(std::vector<double>& time, std::vector<double>& volts, std::vector<Decision>& decisions);
  Driver& victim() { return channel_.victim(); }

  // Pads from outside instead of the channel (the AMI library): 32 samples from the UI boundary `start`
  using PadSource = std::function<void(double start, double* out)>;
  void setPadSource(PadSource source) { padSource_ = std::move(source); }
  // The data path alone up to t at the sampler inputs, ahead of the clock
  void runDataTo(double t);
  // How far past the clock the data path must have run before the clock moves
  double lookahead() const { return std::max(0.0, clockPath_.sampleDelay()) + 2 * ui_; }
  double latency() const { return frontend_.latency(); }
  std::size_t crossingsAhead() const { return crossings_.size(); }

 private:
  void followRing(double h);
  struct Update {
    double time, target;
  };
  enum class Stop { Time, Phase };

  void findStableZero();
  void restartData();
  void produce(double until);
  void chunk();
  double waveAt(double t) const;
  LoopFilter::Mode mode() const;
  double gmInput() const;
  bool fast() const { return !controls_.rstb && controls_.lfRst; }
  void fastPeriod(double thetaStop, Period& period);
  Stop advance(double tEnd, double thetaStop);
  Stop advanceClock(double tEnd, double thetaStop);
  void sample(double edge, long long index);
  void crossing(double t);
  void compare(double t, int bit);
  void resyncSamples();

  Params params_;
  LaneOptions options_;
  double ui_, dt_;
  Controls controls_;

  Channel channel_;
  CommonMode commonMode_;
  Frontend frontend_;
  DelayLine delayLine_;
  PulsePd pd_;
  LoopFilter loopFilter_;
  Ring ring_;
  ClockPath clockPath_;
  Sampler sampler_;
  Deserialiser deserialiser_;
  Gaussian ringNoise_;
  PadSource padSource_;

  // data path
  static constexpr long long kBuffer = 1 << 13;
  bool dataRunning_ = false;
  bool settleNext_ = false;
  long long nextChunk_ = 0;
  long long produced_ = 0;
  long long warmupUi_ = 64;
  double lastVolts_ = 0;
  std::vector<double> wave_;
  std::deque<double> crossings_;
  double lookahead_ = 0;

  // clock side
  double t_ = 0, theta_ = 0;
  double ringControl_ = 0;
  double noiseRate_ = 0;
  long long nextSample_ = 0;
  long long nextRise_ = 1;
  double fallTime_ = -1;
  std::deque<Update> updates_;
  double stableZero_ = 0;
  double lastSampleTime_ = 0;
  std::complex<double> crossingMean_{0, 0};

  // error count and phase error over the compared bits
  ErrorCounter counter_;
  std::complex<double> sampleMean_{0, 0};
  double samplePhase_ = 0;
  unsigned __int128 sent_ = 0;
  long long sentBoundary_ = -2;
  double phaseSum_ = 0;
  long long phaseCount_ = 0;

  bool keepWave_ = false;
  std::vector<double> waveTime_, waveVolts_;
  std::vector<Decision> decisions_;
};

}  // namespace rxm
