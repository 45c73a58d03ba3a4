// dly: delay from its input to its output by code
#pragma once

#include <vector>

#include "params.hpp"

namespace rxm {

class DelayLine {
 public:
  explicit DelayLine(const Params& params);
  double delay(int code) const;

 private:
  std::vector<double> delays_;
};

}  // namespace rxm
