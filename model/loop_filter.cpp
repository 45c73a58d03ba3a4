// gmlf: transconductor into R + C1 with C2 shunt
#include "loop_filter.hpp"

#include <algorithm>
#include <cmath>

namespace rxm {

LoopFilter::LoopFilter(const Params& params)
    : r_(params.gmlf.r),
      c1_(params.gmlf.c1),
      c2_(params.gmlf.c2),
      resetV_(params.gmlf.resetV),
      droop_(params.gmlf.droop),
      vmin_(params.gmlf.vctrlMin),
      vmax_(params.gmlf.vctrlMax),
      sign_(params.gmlf.sign),
      tau_(params.gmlf.r * params.gmlf.c1 * params.gmlf.c2 / (params.gmlf.c1 + params.gmlf.c2)),
      vz_(params.gmlf.resetV) {
  for (int i = 0; i < kFields; ++i) {
    gm_[i] = params.gmlf.gm[static_cast<std::size_t>(i)];
    pole_[i] = 2 * M_PI * params.gmlf.pole[static_cast<std::size_t>(i)];
    offset_[i] = params.gmlf.offset[static_cast<std::size_t>(i)];
  }
}

void LoopFilter::set(double vctrl, double vz) {
  vz_ = vz;
  across_ = vctrl - vz;
  clamp();
}

double LoopFilter::current(Mode mode, double input, int gmField) const {
  // in hold and reset both gm inputs sit on vcm and its output is steered off the filter
  bool driven = mode == Mode::Pump || mode == Mode::Track;
  return sign_ * gm_[gmField] * ((driven ? input : 0) + inputOffset(gmField));
}

void LoopFilter::advance(double h, Mode mode, double input, int gmField) {
  // gm output through its pole, exact for an input held over the step
  double settledCurrent = current(mode, input, gmField);
  double decay = std::exp(-h * pole_[gmField]);
  double mean = h > 0 ? settledCurrent + (lagged_ - settledCurrent) * (1 - decay) / (h * pole_[gmField]) : lagged_;
  lagged_ = settledCurrent + (lagged_ - settledCurrent) * decay;

  if (mode == Mode::Reset) {
    vz_ = resetV_ + (vz_ - resetV_) * std::exp(-h / (r_ * c1_));
    across_ = resetV_ - vz_;
    return;
  }

  // total charge takes the current; the voltage across R relaxes with R (C1 series C2)
  double i = mode == Mode::Hold ? 0 : mean;
  double charge = c1_ * vz_ + c2_ * vctrl() + i * h;
  double settled = i * tau_ / c2_;
  across_ = settled + (across_ - settled) * std::exp(-h / tau_);
  vz_ = (charge - c2_ * across_) / (c1_ + c2_);
  if (mode == Mode::Hold) vz_ += droop_ * h;
  clamp();
}

void LoopFilter::clamp() {
  vz_ = std::clamp(vz_, vmin_, vmax_);
  across_ = std::clamp(vz_ + across_, vmin_, vmax_) - vz_;
}

}  // namespace rxm
