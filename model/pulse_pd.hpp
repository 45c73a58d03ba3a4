// Charge-sampling phase detector: pulse per data crossing, V_CS sampled through R_D
#pragma once

#include <vector>

#include "delay_line.hpp"
#include "params.hpp"

namespace rxm {

struct CurveZero {
  double phase;  // UI
  double slope;  // V/UI
};

struct Restoring {
  int stable = 0;
  double zero = 0, slope = 0;  // UI, V/UI
  double early = 0, late = 0;  // V
};

class PulsePd {
 public:
  PulsePd(const Params& params, const DelayLine& delayLine);

  // Settled output at detector phase e (UI), periodic in 1 UI
  double curve(double e) const;
  // Phase shift of the curve at delay code `code` against the characterised code, in UI
  double codeShift(int code) const;
  double target(double e, int code) const { return curve(e + codeShift(code)); }
  // Zeros of curve + offset over one UI, with their slopes
  std::vector<CurveZero> zeros(double offset) const;
  // Stable zeros for the loop's sign, and for a single one the largest restoring output on each side of
  // it up to the unstable zero that bounds that side
  Restoring restoring(double offset, int sign) const;

  double fraction(int rd, int cs) const;
  void pulse(double target, int rd, int cs) { output_ += (target - output_) * fraction(rd, cs); }
  void set(double output) { output_ = output; }
  double output() const { return output_; }

  // From a crossing at the sampler inputs to the end of its pulse
  double latency(int code) const;
  double width() const { return width_; }
  double pulseStart(int code) const { return delayLine_.delay(code) + tPg_; }

 private:
  std::vector<double> phase_, value_;
  int curveCode_, curveRd_, curveCs_;
  double update_;
  double width_, tPg_, ui_;
  std::vector<double> rd_, cs_;
  const DelayLine& delayLine_;
  double output_ = 0;
};

}  // namespace rxm
