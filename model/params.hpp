// Lane parameters as read from params.json
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace rxm {

class ParamError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct RingBand {
  int band = 0;
  std::vector<double> vctrl;
  std::vector<double> f;
};

struct Params {
  int format = 0;
  std::string corner, source;
  double vdd = 0, tempC = 0, ui = 0;

  struct {
    double dt = 0;
    std::vector<double> thru, next;
  } channel;

  double driverSwing = 0;

  struct {
    double finalV = 0, tau = 0, ctleMinV = 0;
  } commonMode;

  struct {
    double ctleGain = 0;
    std::vector<double> ctleZeros, ctlePoles;
    double limGain = 0, limVsat = 0;
    std::vector<double> limPoles;
    double latency = 0;
  } frontend;

  std::vector<double> delayCode;

  struct {
    std::vector<double> curvePhase, curveV;
    int curveCode = 0, curveRd = 0, curveCs = 0;
    double width = 0, tPg = 0;
    std::vector<double> rd, cs;
    double kpd = 0;
    double update = 0;
  } pd;

  struct {
    std::vector<double> gm, pole, offset;
    double droop = 0, r = 0, c1 = 0, c2 = 0, resetV = 0, fllV = 0;
    int sign = 0;
    double vctrlMin = 0, vctrlMax = 0;
  } gmlf;

  struct {
    std::vector<RingBand> bands;
    double stageJitter = 0;
    double controlPole = 0, controlDelay = 0;
  } ring;

  struct {
    double tTap = 0, tCkbuf = 0, tAp = 0;
  } clockPath;

  struct {
    std::vector<double> offset;
    double noiseRms = 0;
  } sampler;
};

constexpr int kCodes = 64;
constexpr int kFields = 4;
constexpr int kBands = 16;
constexpr int kSamplesPerUi = 32;

// Throws ParamError naming the key on a missing, garbled, wrongly sized or non-finite value.
Params loadParams(const std::string& path);

}  // namespace rxm
