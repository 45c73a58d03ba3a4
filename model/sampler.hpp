// Four StrongARM samplers with their offsets and input noise
#pragma once

#include <cstdint>
#include <vector>

#include "params.hpp"
#include "random.hpp"

namespace rxm {

class Sampler {
 public:
  Sampler(const Params& params, std::uint64_t seed);

  int decide(int which, double volts);
  void reseed(std::uint64_t seed) { draw_.reseed(seed); }
  void setNoise(double rms) { noise_ = rms; }

 private:
  std::vector<double> offset_;
  double noise_;
  Gaussian draw_;
};

}  // namespace rxm
