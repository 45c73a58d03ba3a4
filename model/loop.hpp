// CDR loop in the frequency domain: open-loop gain, crossover, phase margin, clock jitter
#pragma once

#include <complex>

#include "params.hpp"
#include "pulse_pd.hpp"
#include "ring.hpp"

namespace rxm {

struct LoopSetup {
  double kpd = 0;         // V/rad of ring phase
  double gm = 0, r = 0, c1 = 0, c2 = 0;
  double kvco = 0;        // Hz/V
  double updatePole = 0;  // rad/s, 0 for none
  double gmPole = 0;      // rad/s, 0 for none
  double ringPole = 0;    // rad/s, 0 for none
  double delay = 0;       // s, hold lag and latency
};

// Transition density at which the C_S update pole and hold lag are taken
constexpr double kLoopDensity = 0.25;

// Detector gain at the stable zero of curve + offset, 1 UI = pi/2 rad; throws without a single stable zero.
double kpdAtStableZero(const PulsePd& pd, double offset, int sign);
LoopSetup loopSetup(const Params& params, const Ring& ring, const PulsePd& pd, int band, double vctrl, int gm, int rd,
                    int cs, int code);

std::complex<double> openLoop(const LoopSetup& loop, double f);
double openLoopPhaseDeg(const LoopSetup& loop, double f);
double crossover(const LoopSetup& loop);
double phaseMargin(const LoopSetup& loop);
// the filter's second pole, 1 / (2 pi R (C1 series C2)), in Hz
double filterPole(const LoopSetup& loop);
// rms jitter of the recovered clock against the data from a free-running ring's random walk,
// `timingRate` s^2 of timing variance a second, high-passed by the closed loop from fLow to fHigh
double clockJitter(const LoopSetup& loop, double timingRate, double fLow, double fHigh);

}  // namespace rxm
