// Four StrongARM samplers with their offsets and input noise
#include "sampler.hpp"

namespace rxm {

Sampler::Sampler(const Params& params, std::uint64_t seed)
    : offset_(params.sampler.offset), noise_(params.sampler.noiseRms), draw_(seed) {}

int Sampler::decide(int which, double volts) {
  double noise = noise_ > 0 ? noise_ * draw_() : 0.0;
  return volts + noise - offset_[static_cast<std::size_t>(which)] > 0 ? 1 : 0;
}

}  // namespace rxm
