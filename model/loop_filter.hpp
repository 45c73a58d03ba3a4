// gmlf: transconductor into R + C1 with C2 shunt
#pragma once

#include "params.hpp"

namespace rxm {

class LoopFilter {
 public:
  enum class Mode { Reset, Pump, Track, Hold };

  explicit LoopFilter(const Params& params);

  // Advance h seconds; `input` is the gm's differential input (detector or forced) before its offsets.
  void advance(double h, Mode mode, double input, int gmField);
  void set(double vctrl, double vz);
  void setGmOffset(double volts) { gmOffset_ = volts; }
  // settled gm output current; the filter takes it through the gm's pole, in pump and track only
  double current(Mode mode, double input, int gmField) const;
  double gmCurrent() const { return lagged_; }
  double vctrl() const { return vz_ + across_; }
  double vz() const { return vz_; }
  double inputOffset(int gmField) const { return offset_[gmField] + gmOffset_; }

 private:
  void clamp();

  double r_, c1_, c2_, resetV_, droop_, gmOffset_ = 0, vmin_, vmax_;
  double gm_[kFields], pole_[kFields], offset_[kFields];
  int sign_;
  double tau_;
  double vz_, across_ = 0, lagged_ = 0;
};

}  // namespace rxm
