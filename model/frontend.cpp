// CTLE and limiter at UI/32
#include "frontend.hpp"

#include <cmath>

namespace rxm {

RealSection::RealSection(double poleHz, double zeroHz, double dt) {
  double tau = 1 / (2 * M_PI * poleHz);
  direct_ = zeroHz > 0 ? poleHz / zeroHz : 0.0;
  lag_ = 1 - direct_;
  a_ = std::exp(-dt / tau);
  b1_ = 1 - tau * (1 - a_) / dt;
  b0_ = 1 - a_ - b1_;
}

void RealSection::settle(double input) {
  state_ = input;
  previous_ = input;
}

Frontend::Frontend(const Params& params)
    : ctleGain_(params.frontend.ctleGain),
      limGain_(params.frontend.limGain),
      limVsat_(params.frontend.limVsat),
      latency_(params.frontend.latency) {
  const auto& zeros = params.frontend.ctleZeros;
  const auto& poles = params.frontend.ctlePoles;
  for (std::size_t i = 0; i < poles.size(); ++i)
    ctle_.emplace_back(poles[i], i < zeros.size() ? zeros[i] : 0.0, params.channel.dt);
  for (double pole : params.frontend.limPoles) lim_.emplace_back(pole, 0.0, params.channel.dt);
  for (int i = 0; i * kTanhStep <= kTanhEnd + 2 * kTanhStep; ++i) tanh_.push_back(std::tanh(i * kTanhStep));
}

void Frontend::settle(double pads) {
  double x = ctleGain_ * pads;
  for (auto& section : ctle_) section.settle(x);
  x = limiter(x);
  for (auto& section : lim_) section.settle(x);
}

}  // namespace rxm
