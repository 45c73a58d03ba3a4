// dly: delay from its input to its output by code
#include "delay_line.hpp"

namespace rxm {

DelayLine::DelayLine(const Params& params) : delays_(params.delayCode) {}

double DelayLine::delay(int code) const { return delays_.at(static_cast<std::size_t>(code)); }

}  // namespace rxm
