// PRBS error count: decisions against the sent bits at 128 lags, in blocks of 256
#pragma once

#include <array>

namespace rxm {

class ErrorCounter {
 public:
  static constexpr int kBlock = 256;
  static constexpr int kLags = 128;

  // One decision against the sent bits, the bit it is named after at bit 0 and older bits above it
  void add(int bit, unsigned __int128 sent);
  // Starts a new count, which takes its lag from its own first block
  void reset();
  long long bits() const { return bits_; }
  long long errors() const { return errors_; }

 private:
  std::array<int, kLags> lagErrors_{};
  int blockCount_ = 0;
  int lag_ = -1;
  long long bits_ = 0, errors_ = 0;
};

}  // namespace rxm
