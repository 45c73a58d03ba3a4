// Four-stage ring: f(band, vctrl) from the loaded ring's points, random-walk phase noise
#pragma once

#include <vector>

#include "params.hpp"

namespace rxm {

// Cubic spline with not-a-knot ends, as scipy's CubicSpline, straight outside with the end slopes
class Spline {
 public:
  Spline(std::vector<double> x, std::vector<double> y);
  double value(double x) const;
  double slope(double x) const;

 private:
  std::size_t segment(double x) const;
  std::vector<double> x_, y_, m_;
};

class Ring {
 public:
  explicit Ring(const Params& params);

  double frequency(int band, double vctrl) const;
  double kvco(int band, double vctrl) const;
  // rms phase step (rad) over h seconds at frequency f: 8 stage crossings a period, each with its own jitter
  double phaseNoise(double h, double f) const;
  double periodJitter(double periods) const;

  void setScale(double ring) { ringScale_ = ring; }
  void setKvcoScale(double kvco) { kvcoScale_ = kvco; }
  double stageJitter() const { return stageJitter_; }

 private:
  std::vector<Spline> bands_;
  std::vector<double> resetF_;
  double resetV_, stageJitter_;
  double ringScale_ = 1, kvcoScale_ = 1;
};

}  // namespace rxm
