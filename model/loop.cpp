// CDR loop in the frequency domain: open-loop gain, crossover, phase margin, clock jitter
#include "loop.hpp"

#include <cmath>
#include <stdexcept>

namespace rxm {

double kpdAtStableZero(const PulsePd& pd, double offset, int sign) {
  int count = 0;
  double slope = 0;
  for (const auto& zero : pd.zeros(offset))
    if (zero.slope * sign < 0) {
      slope = zero.slope;
      ++count;
    }
  if (count != 1) throw std::runtime_error(std::to_string(count) + " stable zeros in one UI, wanted exactly one");
  return std::abs(slope) / (M_PI / 2);
}

LoopSetup loopSetup(const Params& params, const Ring& ring, const PulsePd& pd, int band, double vctrl, int gm, int rd,
                    int cs, int code) {
  LoopSetup loop;
  loop.kpd = kpdAtStableZero(pd, params.gmlf.offset.at(static_cast<std::size_t>(gm)), params.gmlf.sign);
  loop.gm = params.gmlf.gm.at(static_cast<std::size_t>(gm));
  loop.gmPole = 2 * M_PI * params.gmlf.pole.at(static_cast<std::size_t>(gm));
  loop.r = params.gmlf.r;
  loop.c1 = params.gmlf.c1;
  loop.c2 = params.gmlf.c2;
  loop.kvco = ring.kvco(band, vctrl);
  loop.ringPole = 2 * M_PI * params.ring.controlPole;

  // pulses at the density's rate, each closing the measured fraction of the error
  double rate = kLoopDensity / params.ui;
  loop.updatePole = -std::log(1 - pd.fraction(rd, cs)) * rate;
  // C_S holds between pulses: the mean age of the held value over geometric gaps, E[T^2] / 2 E[T]
  double holdLag = (2 - kLoopDensity) / (2 * kLoopDensity) * params.ui;
  loop.delay = holdLag + pd.latency(code) + params.ring.controlDelay;
  return loop;
}

std::complex<double> openLoop(const LoopSetup& loop, double f) {
  std::complex<double> s(0, 2 * M_PI * f);
  double series = loop.c1 * loop.c2 / (loop.c1 + loop.c2);
  std::complex<double> filter = (1.0 + s * loop.r * loop.c1) / (s * (loop.c1 + loop.c2) * (1.0 + s * loop.r * series));
  std::complex<double> gain = loop.kpd * loop.gm * filter * (2 * M_PI * loop.kvco) / s;
  if (loop.updatePole > 0) gain /= 1.0 + s / loop.updatePole;
  if (loop.gmPole > 0) gain /= 1.0 + s / loop.gmPole;
  if (loop.ringPole > 0) gain /= 1.0 + s / loop.ringPole;
  return gain * std::exp(-s * loop.delay);
}

double openLoopPhaseDeg(const LoopSetup& loop, double f) {
  double w = 2 * M_PI * f;
  double series = loop.c1 * loop.c2 / (loop.c1 + loop.c2);
  double phase = -M_PI + std::atan(w * loop.r * loop.c1) - std::atan(w * loop.r * series) - w * loop.delay;
  if (loop.updatePole > 0) phase -= std::atan(w / loop.updatePole);
  if (loop.gmPole > 0) phase -= std::atan(w / loop.gmPole);
  if (loop.ringPole > 0) phase -= std::atan(w / loop.ringPole);
  return phase * 180 / M_PI;
}

double crossover(const LoopSetup& loop) {
  double low = 1e3, high = 1e3;
  if (std::abs(openLoop(loop, low)) < 1) throw std::runtime_error("loop gain below 1 at 1 kHz");
  while (std::abs(openLoop(loop, high)) >= 1) {
    low = high;
    high *= 1.25;
    if (high > 1e11) throw std::runtime_error("loop gain above 1 at 100 GHz");
  }
  for (int i = 0; i < 100; ++i) {
    double middle = std::sqrt(low * high);
    (std::abs(openLoop(loop, middle)) >= 1 ? low : high) = middle;
  }
  return std::sqrt(low * high);
}

double phaseMargin(const LoopSetup& loop) { return 180 + openLoopPhaseDeg(loop, crossover(loop)); }

double filterPole(const LoopSetup& loop) {
  return (loop.c1 + loop.c2) / (2 * M_PI * loop.r * loop.c1 * loop.c2);
}

double clockJitter(const LoopSetup& loop, double timingRate, double fLow, double fHigh) {
  // random walk: one-sided timing PSD c / (2 pi^2 f^2), integrated on a log grid
  const int points = 4000;
  double step = std::log(fHigh / fLow) / points, sum = 0;
  for (int i = 0; i <= points; ++i) {
    double f = fLow * std::exp(i * step);
    double psd = timingRate / (2 * M_PI * M_PI * f * f);
    double shaped = psd * std::norm(1.0 / (1.0 + openLoop(loop, f)));
    sum += (i == 0 || i == points ? 0.5 : 1.0) * shaped * f * step;
  }
  return std::sqrt(sum);
}

}  // namespace rxm
