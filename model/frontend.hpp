// CTLE and limiter at UI/32
#pragma once

#include <algorithm>
#include <cmath>
#include <vector>

#include "params.hpp"

namespace rxm {

// (1 + s/z) / (1 + s/p), or 1 / (1 + s/p) without a zero, exact for an input linear between samples
class RealSection {
 public:
  RealSection(double poleHz, double zeroHz, double dt);
  void run(double* x, int count) {
    double state = state_, previous = previous_;
    for (int i = 0; i < count; ++i) {
      double input = x[i];
      state = a_ * state + b0_ * previous + b1_ * input;
      previous = input;
      x[i] = direct_ * input + lag_ * state;
    }
    state_ = state;
    previous_ = previous;
  }
  void settle(double input);

 private:
  double direct_, lag_;
  double a_, b0_, b1_;
  double state_ = 0, previous_ = 0;
};

class Frontend {
 public:
  explicit Frontend(const Params& params);

  // Pads to sampler inputs, in place, for samples dt apart
  void run(double* x, int count) {
    ctle(x, count);
    for (int i = 0; i < count; ++i) x[i] = limiter(x[i]);
    for (auto& section : lim_) section.run(x, count);
  }
  // The linear part alone: CTLE gain, zeros and poles
  void ctle(double* x, int count) {
    for (int i = 0; i < count; ++i) x[i] *= ctleGain_;
    for (auto& section : ctle_) section.run(x, count);
  }
  // States at their DC values for a constant input
  void settle(double pads);
  double latency() const { return latency_; }
  double limiter(double x) const { return limVsat_ * tanh(limGain_ * x / limVsat_); }

 private:
  // tanh from a table and its slope, cubic Hermite between points, within 1e-9 of std::tanh
  static constexpr double kTanhStep = 1.0 / 64;
  static constexpr double kTanhEnd = 20.0;
  double tanh(double x) const {
    double magnitude = std::min(std::abs(x), kTanhEnd);
    double position = magnitude * (1 / kTanhStep);
    auto index = static_cast<std::size_t>(position);
    double u = position - static_cast<double>(index);
    double y0 = tanh_[index], y1 = tanh_[index + 1];
    double d0 = (1 - y0 * y0) * kTanhStep, d1 = (1 - y1 * y1) * kTanhStep;
    double value = y0 + u * (d0 + u * (3 * (y1 - y0) - 2 * d0 - d1 + u * (2 * (y0 - y1) + d0 + d1)));
    return std::copysign(value, x);
  }

  double ctleGain_, limGain_, limVsat_, latency_;
  std::vector<double> tanh_;
  std::vector<RealSection> ctle_, lim_;
};

}  // namespace rxm
