// Bench drivers and the channel's pulse responses, superposed edge by edge
#pragma once

#include <cstdint>
#include <deque>
#include <vector>

#include "params.hpp"
#include "pattern.hpp"
#include "random.hpp"

namespace rxm {

struct DriverSetup {
  Pattern pattern = Pattern::prbs(7);
  double start = 1e-9;
  double ui = 500e-12;
  double jitterRms = 3e-12;
  std::uint64_t jitterSeed = 11;
  std::vector<double> edges;
  double sjAmplitude = 0;
  double sjFrequency = 0;
};

class Driver {
 public:
  Driver(DriverSetup setup, double amplitude);

  double boundary(long long k) const;
  double level(long long k) const;
  int bit(long long k) const { return setup_.pattern.bit(k); }
  long long boundaryBefore(double t) const;
  // Nominal boundary index at t, with its fraction
  double position(double t) const;
  void setRate(double ui, long long fromBoundary);
  void reseed(std::uint64_t seed) { jitter_.reseed(seed); }
  double ui() const { return segments_.back().ui; }

 private:
  struct Segment {
    long long first;
    double start, ui;
  };
  double nominal(long long k) const;

  DriverSetup setup_;
  double amplitude_;
  mutable GaussianStream jitter_;
  std::vector<Segment> segments_;
};

// Response to a +1 V driver step whose ramp starts at x = 0, from the sum of one-UI pulse responses.
// A pulse response whose first sample is not zero makes the step jump by that sample every UI; we keep
// that staircase apart from the smooth rest, so that spans of the rest can be read at their two ends.
class StepResponse {
 public:
  StepResponse(const std::vector<double>& pulse, int perUi, double dt, double tolerance);

  double operator()(double x) const;
  double smooth(double x) const {
    double position = x * perDt_;
    auto index = static_cast<long long>(position + kLead) - kLead;
    const double* at = smoothGrid(index);
    return at[0] + (at[1] - at[0]) * (position - static_cast<double>(index));
  }
  double jump() const { return jump_; }
  double settled() const { return settled_; }
  double length() const { return length_; }
  // From here on the step stays within the tolerance of its settled value.
  double quiet() const { return quiet_; }
  // The smooth part over a UI-long span starting at x follows its chord within the tolerance.
  bool straight(double x) const {
    auto cell = static_cast<long long>(x * perUiTime_ + 1);
    return cell >= 0 && cell < static_cast<long long>(straight_.size()) && straight_[static_cast<std::size_t>(cell)] != 0;
  }
  // The same over a span of kAnchor UI
  bool straightLong(double x) const {
    auto cell = static_cast<long long>(x * perUiTime_ + 1);
    return cell >= 0 && cell < static_cast<long long>(straightLong_.size()) &&
           straightLong_[static_cast<std::size_t>(cell)] != 0;
  }
  const double* smoothGrid(long long index) const { return &smooth_[static_cast<std::size_t>(index + kLead)]; }

  static constexpr long long kLead = 64;
  static constexpr int kAnchor = 4;

 private:
  std::vector<double> smooth_;
  std::vector<char> straight_, straightLong_;
  double dt_, ui_, length_, settled_, jump_, quiet_;
  double perDt_, perUiTime_;
  int perUi_;
};

class Channel {
 public:
  Channel(const Params& params, DriverSetup victim, DriverSetup aggressor, bool aggressorOn);

  // Pad voltage at 32 samples from `start`, a multiple of the UI.
  void padVoltage(double start, double* out);
  void restart();
  void setAggressor(bool on) { aggressorOn_ = on; }
  void setVictimRate(double ui);
  void reseed(std::uint64_t victimSeed, std::uint64_t aggressorSeed);
  Driver& victim() { return victim_.driver; }

 private:
  struct Edge {
    double start;
    double step;
    long long boundary;
    double carried = 0;
    bool straight = false;
    // an edge on a long straight stretch, summed with the others there every kAnchor UI
    bool far = false;
    double first = 0, last = 0, level = 0, count = 0, fraction = 0;
    int before = 0;
  };
  struct Far {
    double first = 0, last = 0, flat = 0, level = 0;
    double steps[kSamplesPerUi + 1] = {};
  };
  struct Stream {
    Stream(Driver source, StepResponse step) : driver(std::move(source)), response(std::move(step)) {}
    Driver driver;
    StepResponse response;
    std::deque<Edge> edges;
    long long next = 0;
    double base = 0;
    bool fresh = true;
    int sinceAnchor = 0;
    Far far;
  };
  void add(Stream& stream, double start, double* out, double* steps);
  void anchor(Stream& stream, double start);
  void leave(Far& far, const Edge& edge);

  Stream victim_, aggressor_;
  bool aggressorOn_;
  double ui_, dt_, perDt_, rampHalf_, horizon_ = 0;
};

}  // namespace rxm
