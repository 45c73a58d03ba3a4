// Pads' common mode, charging through the termination's divider
#include "common_mode.hpp"

#include <cmath>

namespace rxm {

CommonMode::CommonMode(const Params& params)
    : final_(params.commonMode.finalV),
      tau_(params.commonMode.tau),
      ctleMin_(params.commonMode.ctleMinV),
      startLevel_(params.commonMode.finalV) {}

void CommonMode::start(double level, double from) {
  startLevel_ = level;
  startTime_ = from;
}

double CommonMode::level(double t) const {
  return final_ + (startLevel_ - final_) * std::exp(-(t - startTime_) / tau_);
}

}  // namespace rxm
