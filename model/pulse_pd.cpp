// Charge-sampling phase detector: pulse per data crossing, V_CS sampled through R_D
#include "pulse_pd.hpp"

#include <algorithm>
#include <cmath>

namespace rxm {

PulsePd::PulsePd(const Params& params, const DelayLine& delayLine)
    : phase_(params.pd.curvePhase),
      value_(params.pd.curveV),
      curveCode_(params.pd.curveCode),
      curveRd_(params.pd.curveRd),
      curveCs_(params.pd.curveCs),
      update_(params.pd.update),
      width_(params.pd.width),
      tPg_(params.pd.tPg),
      ui_(params.ui),
      rd_(params.pd.rd),
      cs_(params.pd.cs),
      delayLine_(delayLine) {}

double PulsePd::curve(double e) const {
  e -= std::floor(e);
  std::size_t n = phase_.size();
  std::size_t upper = static_cast<std::size_t>(std::upper_bound(phase_.begin(), phase_.end(), e) - phase_.begin());
  double p0, v0, p1, v1;
  if (upper == 0) {
    p0 = phase_[n - 1] - 1, v0 = value_[n - 1], p1 = phase_[0], v1 = value_[0];
  } else if (upper == n) {
    p0 = phase_[n - 1], v0 = value_[n - 1], p1 = phase_[0] + 1, v1 = value_[0];
  } else {
    p0 = phase_[upper - 1], v0 = value_[upper - 1], p1 = phase_[upper], v1 = value_[upper];
  }
  return v0 + (v1 - v0) * (e - p0) / (p1 - p0);
}

double PulsePd::codeShift(int code) const { return (delayLine_.delay(code) - delayLine_.delay(curveCode_)) / ui_; }

std::vector<CurveZero> PulsePd::zeros(double offset) const {
  std::vector<CurveZero> found;
  std::size_t n = phase_.size();
  for (std::size_t k = 0; k < n; ++k) {
    double p0 = phase_[k], v0 = value_[k] + offset;
    double p1 = phase_[(k + 1) % n] + (k + 1 == n ? 1.0 : 0.0), v1 = value_[(k + 1) % n] + offset;
    if ((v0 == 0 || v0 * v1 < 0) && v0 != v1) {
      double z = p0 + (p1 - p0) * v0 / (v0 - v1);
      found.push_back({z - std::floor(z), (v1 - v0) / (p1 - p0)});
    }
  }
  return found;
}

Restoring PulsePd::restoring(double offset, int sign) const {
  Restoring result;
  auto found = zeros(offset);
  for (const auto& zero : found)
    if (zero.slope * sign < 0) {
      ++result.stable;
      result.zero = zero.phase;
      result.slope = zero.slope;
    }
  if (result.stable != 1) return result;

  auto after = [&](double phase) { return phase - result.zero - std::floor(phase - result.zero); };
  double next = 1.0, previous = 1.0;
  for (const auto& zero : found) {
    if (after(zero.phase) > 0) next = std::min(next, after(zero.phase));
    if (after(zero.phase) > 0) previous = std::min(previous, 1 - after(zero.phase));
  }
  double direction = result.slope > 0 ? 1.0 : -1.0;
  for (std::size_t k = 0; k < phase_.size(); ++k) {
    double value = (value_[k] + offset) * direction, ahead = after(phase_[k]);
    if (ahead > 0 && ahead < next) result.late = std::max(result.late, value);
    if (ahead > 0 && 1 - ahead < previous) result.early = std::max(result.early, -value);
  }
  return result;
}

// The measured update at the curve's fields sets the time constant, because the switches' and the
// followers' resistance add to R_D. Other fields scale it by R_D C_S.
double PulsePd::fraction(int rd, int cs) const {
  double scale = rd_.at(static_cast<std::size_t>(curveRd_)) * cs_.at(static_cast<std::size_t>(curveCs_)) /
                 (rd_.at(static_cast<std::size_t>(rd)) * cs_.at(static_cast<std::size_t>(cs)));
  return 1 - std::pow(1 - update_, scale);
}

double PulsePd::latency(int code) const { return pulseStart(code) + width_; }

}  // namespace rxm
