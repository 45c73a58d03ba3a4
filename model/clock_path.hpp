// Ring to sampling instant: clock buffer and the StrongARM's aperture
#pragma once

#include "params.hpp"

namespace rxm {

class ClockPath {
 public:
  explicit ClockPath(const Params& params);

  // Sampling instant after the rising zero crossing of the sampler's ring phase
  double sampleDelay() const { return tCkbuf_ + tAp_ + shiftUi_ * ui_; }
  void setShift(double ui) { shiftUi_ = ui; }

 private:
  double tCkbuf_, tAp_, ui_;
  double shiftUi_ = 0;
};

}  // namespace rxm
