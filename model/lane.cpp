// The receive lane: data path, detector, loop filter, ring and samplers, stepped a UI at a time
#include "lane.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace rxm {

namespace {

constexpr double kQuarter = M_PI / 2;
constexpr double kEighth = M_PI / 4;
// crossings the eye-centre estimate averages over
constexpr double kCentreMemory = 256;

double wrapUi(double x) { return x - std::floor(x + 0.5); }

}  // namespace

Controls Controls::unpack(std::uint32_t word) {
  Controls c;
  c.band = static_cast<int>(word & 0xf);
  c.dly = static_cast<int>((word >> 4) & 0x3f);
  c.rd = static_cast<int>((word >> 10) & 3);
  c.cs = static_cast<int>((word >> 12) & 3);
  c.gm = static_cast<int>((word >> 14) & 3);
  c.pdEn = (word >> 16) & 1;
  c.fllUp = (word >> 17) & 1;
  c.fllDn = (word >> 18) & 1;
  c.lfRst = (word >> 19) & 1;
  c.rstb = (word >> 20) & 1;
  return c;
}

std::uint32_t Controls::pack() const {
  return static_cast<std::uint32_t>(band) | static_cast<std::uint32_t>(dly) << 4 | static_cast<std::uint32_t>(rd) << 10 |
         static_cast<std::uint32_t>(cs) << 12 | static_cast<std::uint32_t>(gm) << 14 | std::uint32_t{pdEn} << 16 |
         std::uint32_t{fllUp} << 17 | std::uint32_t{fllDn} << 18 | std::uint32_t{lfRst} << 19 | std::uint32_t{rstb} << 20;
}

std::uint64_t stream(std::uint64_t seed, std::uint64_t which) { return mix(mix(seed) + which); }

DriverSetup victimDriver(const Params& params, const LaneOptions& options) {
  DriverSetup setup;
  setup.pattern = Pattern::prbs(7);
  setup.start = kDriverStart;
  setup.ui = params.ui / (1 + options.ppm * 1e-6);
  setup.jitterRms = kDriverJitter;
  setup.jitterSeed = stream(options.seed, 1);
  return setup;
}

DriverSetup aggressorDriver(const Params& params, const LaneOptions& options) {
  DriverSetup setup;
  setup.pattern = Pattern::prbs(15, static_cast<std::uint32_t>(stream(options.seed, 5) & 0x7fff));
  setup.start = kAggressorStart;
  setup.ui = params.ui;
  setup.jitterRms = kDriverJitter;
  setup.jitterSeed = stream(options.seed, 2);
  return setup;
}

Lane::Lane(const Params& params, const LaneOptions& options)
    : Lane(params, options, victimDriver(params, options), aggressorDriver(params, options)) {}

Lane::Lane(const Params& params, const LaneOptions& options, DriverSetup victim, DriverSetup aggressor)
    : params_(params),
      options_(options),
      ui_(params.ui),
      dt_(params.channel.dt),
      channel_(params_, std::move(victim), std::move(aggressor), options.aggressor),
      commonMode_(params_),
      frontend_(params_),
      delayLine_(params_),
      pd_(params_, delayLine_),
      loopFilter_(params_),
      ring_(params_),
      clockPath_(params_),
      sampler_(params_, stream(options.seed, 3)),
      ringNoise_(stream(options.seed, 4)),
      wave_(kBuffer, 0.0) {
  double slowest = 0;
  for (const auto* list : {&params.frontend.ctleZeros, &params.frontend.ctlePoles, &params.frontend.limPoles})
    for (double f : *list) slowest = std::max(slowest, 1 / (2 * M_PI * f));
  warmupUi_ = std::min<long long>(20000, std::max<long long>(64, static_cast<long long>(std::ceil(10 * slowest / ui_))));

  commonMode_.start(options.cmStartGiven ? options.cmStart : params.commonMode.finalV, 0);
  loopFilter_.setGmOffset(options.gmOffset);
  ring_.setScale(options.ringScale);
  ring_.setKvcoScale(options.kvcoScale);
  clockPath_.setShift(options.sampleShiftUi);
  if (!options.samplerNoise) sampler_.setNoise(0);
  loopFilter_.set(params.gmlf.resetV, params.gmlf.resetV);
  ringControl_ = loopFilter_.vctrl();
  pd_.set(-loopFilter_.inputOffset(controls_.gm));
  findStableZero();
  resyncSamples();
}

void Lane::findStableZero() {
  int count = 0;
  for (const auto& zero : pd_.zeros(loopFilter_.inputOffset(controls_.gm)))
    if (zero.slope * params_.gmlf.sign < 0) {
      stableZero_ = zero.phase;
      ++count;
    }
  if (count != 1) stableZero_ = std::numeric_limits<double>::quiet_NaN();
}

void Lane::setControls(const Controls& controls) {
  bool wasFast = fast();
  int gm = controls_.gm;
  controls_ = controls;
  if (controls_.gm != gm) findStableZero();
  if (wasFast && !fast()) restartData();
}

void Lane::setOption(const std::string& key, double value) {
  if (!std::isfinite(value)) throw std::invalid_argument("option " + key + " is not finite");
  if (key == "seed") {
    if (value < 0 || value != std::floor(value)) throw std::invalid_argument("option seed must be a whole number");
    auto seed = static_cast<std::uint64_t>(value);
    options_.seed = seed;
    channel_.reseed(stream(seed, 1), stream(seed, 2));
    sampler_.reseed(stream(seed, 3));
    ringNoise_.reseed(stream(seed, 4));
  } else if (key == "ppm") {
    if (std::abs(value) >= 1e5) throw std::invalid_argument("option ppm out of range");
    options_.ppm = value;
    channel_.setVictimRate(ui_ / (1 + value * 1e-6));
  } else if (key == "aggressor") {
    if (value != 0 && value != 1) throw std::invalid_argument("option aggressor must be 0 or 1");
    channel_.setAggressor(value != 0);
  } else if (key == "cm_start_v") {
    commonMode_.start(value, t_);
  } else if (key == "gm_offset_v") {
    loopFilter_.setGmOffset(value);
    findStableZero();
  } else if (key == "ring_scale") {
    if (value <= 0) throw std::invalid_argument("option ring_scale must be positive");
    ring_.setScale(value);
  } else if (key == "kvco_scale") {
    ring_.setKvcoScale(value);
  } else if (key == "sample_shift_ui") {
    clockPath_.setShift(value);
  } else {
    throw std::invalid_argument("unknown option " + key);
  }
}

// data path

void Lane::restartData() {
  dataRunning_ = true;
  settleNext_ = true;
  nextChunk_ = static_cast<long long>(std::floor(t_ / ui_)) - warmupUi_;
  produced_ = nextChunk_ * kSamplesPerUi;
  crossings_.clear();
  updates_.clear();
  channel_.restart();
  produce(t_);
  while (!crossings_.empty() && crossings_.front() < t_) crossings_.pop_front();
}

void Lane::produce(double until) {
  while (static_cast<double>(produced_) * dt_ + frontend_.latency() < until) chunk();
}

void Lane::chunk() {
  double pads[kSamplesPerUi];
  double start = static_cast<double>(nextChunk_) * ui_;
  if (padSource_)
    padSource_(start, pads);
  else
    channel_.padVoltage(start, pads);
  if (!commonMode_.passes(start)) std::fill(pads, pads + kSamplesPerUi, 0.0);
  if (settleNext_) {
    frontend_.settle(pads[0]);
    double first = pads[0];
    frontend_.run(&first, 1);
    lastVolts_ = first;
    settleNext_ = false;
  }
  frontend_.run(pads, kSamplesPerUi);
  for (int i = 0; i < kSamplesPerUi; ++i) {
    double volts = pads[i];
    long long index = produced_ + i;
    wave_[static_cast<std::size_t>(index & (kBuffer - 1))] = volts;
    double t = static_cast<double>(index) * dt_ + frontend_.latency();
    if ((volts > 0) != (lastVolts_ > 0))
      crossings_.push_back(t - dt_ * volts / (volts - lastVolts_));
    if (keepWave_) {
      waveTime_.push_back(t);
      waveVolts_.push_back(volts);
    }
    lastVolts_ = volts;
  }
  produced_ += kSamplesPerUi;
  ++nextChunk_;
}

void Lane::runDataTo(double t) {
  if (!dataRunning_) restartData();
  produce(t);
}

void Lane::takeKept(std::vector<double>& time, std::vector<double>& volts, std::vector<Decision>& decisions) {
  time.clear();
  volts.clear();
  decisions.clear();
  time.swap(waveTime_);
  volts.swap(waveVolts_);
  decisions.swap(decisions_);
}

double Lane::waveAt(double t) const {
  double position = (t - frontend_.latency()) / dt_;
  auto index = static_cast<long long>(std::floor(position));
  if (index < produced_ - kBuffer + 1 || index + 1 >= produced_)
    throw std::logic_error("sampling instant outside the kept waveform");
  double a = wave_[static_cast<std::size_t>(index & (kBuffer - 1))];
  double b = wave_[static_cast<std::size_t>((index + 1) & (kBuffer - 1))];
  return a + (b - a) * (position - static_cast<double>(index));
}

// clock side

LoopFilter::Mode Lane::mode() const {
  if (controls_.lfRst) return LoopFilter::Mode::Reset;
  if (controls_.fllUp || controls_.fllDn) return LoopFilter::Mode::Pump;
  if (controls_.pdEn) return LoopFilter::Mode::Track;
  return LoopFilter::Mode::Hold;
}

double Lane::gmInput() const {
  if (controls_.fllUp || controls_.fllDn) return (controls_.fllUp - controls_.fllDn) * params_.gmlf.fllV;
  return pd_.output();
}

void Lane::resyncSamples() {
  nextSample_ = static_cast<long long>(std::floor((theta_ - kEighth) / kQuarter)) + 1;
  nextRise_ = static_cast<long long>(std::floor(theta_ / (4 * M_PI))) + 1;
}

Lane::Period Lane::clk250() {
  while (static_cast<double>(nextRise_) * 4 * M_PI <= theta_) ++nextRise_;
  double stop = static_cast<double>(nextRise_) * 4 * M_PI;
  double start = t_;
  Period period{0, 0, 0};
  fallTime_ = -1;
  if (fast()) {
    fastPeriod(stop, period);
  } else {
    advance(std::numeric_limits<double>::infinity(), stop);
    double fall = fallTime_ >= 0 ? fallTime_ : start;
    period.high = fall - start;
    period.low = t_ - fall;
  }
  ++nextRise_;
  period.bits = deserialiser_.launch(controls_.rstb);
  return period;
}

void Lane::fastPeriod(double thetaStop, Period& period) {
  dataRunning_ = false;
  updates_.clear();
  loopFilter_.advance(0, LoopFilter::Mode::Reset, 0, controls_.gm);
  double f = ringFrequency();
  double fall = thetaStop - 2 * M_PI;
  double high = std::max(0.0, fall - theta_) / (2 * M_PI * f);
  double low = (thetaStop - std::max(fall, theta_)) / (2 * M_PI * f);
  if (options_.ringNoise) {
    if (high > 0) high = std::max(0.0, high + ring_.periodJitter(0.5) * ringNoise_());
    low = std::max(0.0, low + ring_.periodJitter(0.5) * ringNoise_());
  }
  period.high = high;
  period.low = low;
  loopFilter_.advance(high + low, LoopFilter::Mode::Reset, 0, controls_.gm);
  followRing(high + low);
  t_ += high + low;
  theta_ = thetaStop;
  nextSample_ = 8 * nextRise_;
  deserialiser_.launch(false);
}

// The ring's frequency follows vctrl through its tail bias node. The measured pole and delay are taken
// here as one first-order lag of their sum, which has the same phase lag at the loop's crossover.
void Lane::followRing(double h) {
  double tau = 1 / (2 * M_PI * params_.ring.controlPole) + params_.ring.controlDelay;
  ringControl_ += (loopFilter_.vctrl() - ringControl_) * -std::expm1(-h / tau);
}

void Lane::runFor(double seconds) {
  if (fast()) throw std::logic_error("runFor needs rstb high or lf_rst low");
  if (!dataRunning_) restartData();
  advance(t_ + seconds, std::numeric_limits<double>::infinity());
}

Lane::Stop Lane::advance(double tEnd, double thetaStop) {
  if (!dataRunning_) restartData();
  while (true) {
    double stepEnd = std::min(tEnd, t_ + ui_);
    produce(stepEnd + lookahead());
    double f = ringFrequency();
    noiseRate_ = options_.ringNoise ? ring_.phaseNoise(ui_, f) * ringNoise_() / ui_ : 0.0;

    while (true) {
      double next = stepEnd;
      if (!crossings_.empty()) next = std::min(next, crossings_.front());
      if (!updates_.empty()) next = std::min(next, updates_.front().time);
      next = std::max(next, t_);
      if (advanceClock(next, thetaStop) == Stop::Phase) return Stop::Phase;
      while (!crossings_.empty() && crossings_.front() <= t_) {
        crossing(crossings_.front());
        crossings_.pop_front();
      }
      while (!updates_.empty() && updates_.front().time <= t_) {
        pd_.pulse(updates_.front().target, controls_.rd, controls_.cs);
        updates_.pop_front();
      }
      if (t_ >= stepEnd) break;
    }
    if (t_ >= tEnd) return Stop::Time;
  }
}

Lane::Stop Lane::advanceClock(double tEnd, double thetaStop) {
  double h = tEnd - t_;
  double f = ringFrequency();
  double rate = 2 * M_PI * f + noiseRate_;
  double end = theta_ + rate * h;
  Stop stop = Stop::Time;
  if (end >= thetaStop) {
    end = thetaStop;
    h = (thetaStop - theta_) / rate;
    stop = Stop::Phase;
  }

  double fall = static_cast<double>(nextRise_) * 4 * M_PI - 2 * M_PI;
  if (theta_ < fall && end >= fall) fallTime_ = t_ + (fall - theta_) / rate;
  while (true) {
    double phase = kEighth + static_cast<double>(nextSample_) * kQuarter;
    if (phase > end || (stop == Stop::Phase && phase >= end)) break;
    sample(t_ + (phase - theta_) / rate, nextSample_);
    ++nextSample_;
  }

  loopFilter_.advance(h, mode(), gmInput(), controls_.gm);
  followRing(h);
  t_ = stop == Stop::Phase ? t_ + h : tEnd;
  theta_ = end;
  return stop;
}

void Lane::sample(double edge, long long index) {
  double instant = edge + clockPath_.sampleDelay();
  int which = static_cast<int>(((index % 4) + 4) % 4);
  int bit = 0;
  if (dataRunning_) {
    bit = sampler_.decide(which, waveAt(instant));
    if (controls_.rstb && commonMode_.passes(instant)) compare(instant, bit);
    if (keepWave_) decisions_.push_back({instant, bit, victim().position(instant)});
  }
  lastSampleTime_ = instant;
  deserialiser_.push(bit);
}

void Lane::crossing(double t) {
  double f = ringFrequency();
  double since = std::fmod(theta_, kQuarter);
  if (since < 0) since += kQuarter;
  double e = since / (2 * M_PI * f) / ui_;
  e -= std::floor(e);
  double phase = e + pd_.codeShift(controls_.dly);
  if (controls_.rstb && commonMode_.passes(t)) {
    phaseSum_ += wrapUi(phase - stableZero_);
    ++phaseCount_;
  }
  Update update{t + pd_.latency(controls_.dly), pd_.target(e, controls_.dly)};
  auto at = updates_.end();
  while (at != updates_.begin() && std::prev(at)->time > update.time) --at;
  updates_.insert(at, update);

  double after = wrapUi((t - lastSampleTime_) / ui_);
  crossingMean_ += (std::polar(1.0, 2 * M_PI * after) - crossingMean_) / kCentreMemory;
}

void Lane::compare(double t, int bit) {
  // The bit is named by rounding against the sampling instants' mean phase to the driver's boundaries,
  // so that an instant close to a boundary does not flip between two bits with jitter.
  // The mean phase is unwrapped, since a mean near half a UI would otherwise flip the bit named.
  double position = victim().position(t);
  sampleMean_ += (std::polar(1.0, 2 * M_PI * (position - std::floor(position))) - sampleMean_) / kCentreMemory;
  double phase = std::arg(sampleMean_) / (2 * M_PI);
  samplePhase_ = phase + std::round(samplePhase_ - phase);
  // The lags cover 128 bits, a whole PRBS7 period, because the smoothed phase can gain whole UI while
  // the ring runs far off the data rate (band search), and the name then trails the bit sampled.
  auto k = static_cast<long long>(std::llround(position - samplePhase_));
  if (k < 128) return;
  if (k == sentBoundary_ + 1) {
    sent_ = sent_ << 1 | static_cast<unsigned __int128>(victim().bit(k));
  } else if (k != sentBoundary_) {
    sent_ = 0;
    for (long long lag = 127; lag >= 0; --lag) sent_ = sent_ << 1 | static_cast<unsigned __int128>(victim().bit(k - lag));
  }
  sentBoundary_ = k;

  counter_.add(bit, sent_);
}

void Lane::resetCounts() {
  counter_.reset();
  phaseSum_ = 0;
  phaseCount_ = 0;
}

double Lane::phaseError() const {
  if (phaseCount_ == 0) return std::numeric_limits<double>::quiet_NaN();
  return phaseSum_ / static_cast<double>(phaseCount_);
}

double Lane::samplingOffset() const {
  if (std::abs(crossingMean_) == 0) return std::numeric_limits<double>::quiet_NaN();
  double crossing = std::arg(crossingMean_) / (2 * M_PI);
  return wrapUi(-crossing - 0.5);
}

int Lane::bestCode() const {
  double offset = samplingOffset();
  if (std::isnan(offset)) return controls_.dly;
  int best = controls_.dly;
  double nearest = std::numeric_limits<double>::infinity();
  for (int code = 0; code < kCodes; ++code) {
    double moved = std::abs(wrapUi(offset + (delayLine_.delay(code) - delayLine_.delay(controls_.dly)) / ui_));
    if (moved < nearest) nearest = moved, best = code;
  }
  return best;
}

double Lane::s1Phase() const {
  double phase = std::fmod(theta_, 2 * M_PI);
  return phase < 0 ? phase + 2 * M_PI : phase;
}

void Lane::lockTo(double vctrl, std::size_t wanted) {
  loopFilter_.set(vctrl, vctrl);
  ringControl_ = loopFilter_.vctrl();
  pd_.set(-loopFilter_.inputOffset(controls_.gm));
  if (std::isnan(stableZero_)) throw std::runtime_error("the detector curve has no single stable zero to lock to");
  if (!dataRunning_) restartData();
  if (wanted == 0) return;

  // circular mean of the first crossings' phase, taken from the data path ahead of the clock
  double horizon = t_;
  for (int count = 0; crossings_.size() < wanted; ++count) {
    if (count > 4000) throw std::runtime_error("no data reached the sampler inputs to lock to");
    horizon += ui_;
    produce(horizon);
  }
  double driverUi = victim().ui();
  std::complex<double> sum{0, 0};
  for (std::size_t i = 0; i < wanted; ++i) sum += std::polar(1.0, 2 * M_PI * crossings_[i] / driverUi);
  double mean = std::arg(sum) / (2 * M_PI) * driverUi;
  double first = crossings_.front();
  double crossingTime = mean + std::round((first - mean) / driverUi) * driverUi;

  double lockPhase = stableZero_ - pd_.codeShift(controls_.dly);
  double boundary = crossingTime - lockPhase * ui_;
  double f = ring_.frequency(controls_.band, vctrl);
  double phase = std::fmod(2 * M_PI * f * (t_ - boundary), kQuarter);
  if (phase < 0) phase += kQuarter;
  theta_ = std::floor(theta_ / (2 * M_PI)) * 2 * M_PI + phase;
  resyncSamples();
}

}  // namespace rxm
