// Pads' common mode, charging through the termination's divider
#pragma once

#include "params.hpp"

namespace rxm {

class CommonMode {
 public:
  explicit CommonMode(const Params& params);

  // Start charging from `level` at time `from`.
  void start(double level, double from);
  double level(double t) const;
  bool passes(double t) const { return level(t) >= ctleMin_; }

 private:
  double final_, tau_, ctleMin_;
  double startLevel_, startTime_ = 0;
};

}  // namespace rxm
