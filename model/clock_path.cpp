// Ring to sampling instant: clock buffer and the StrongARM's aperture
#include "clock_path.hpp"

namespace rxm {

// The detector's tap delay is inside its curve, which is taken against the ring's own outputs.
ClockPath::ClockPath(const Params& params)
    : tCkbuf_(params.clockPath.tCkbuf), tAp_(params.clockPath.tAp), ui_(params.ui) {}

}  // namespace rxm
