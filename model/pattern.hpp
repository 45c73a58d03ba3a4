// Bit patterns the drivers send
#pragma once

#include <cstdint>
#include <vector>

namespace rxm {

class Pattern {
 public:
  // PRBS of order 7 or 15, rxlane's register convention: b[n] = b[n - p] ^ b[n - q], state all ones by default
  static Pattern prbs(int order, std::uint32_t seed = 0);
  // The given bits, holding the last one after the end
  static Pattern explicitBits(std::vector<std::uint8_t> bits);

  int bit(long long k) const;
  // Level before bit 0 in units of the swing's half, the pattern's mean as the bench driver starts there
  double mean() const { return mean_; }
  long long length() const { return static_cast<long long>(bits_.size()); }
  bool periodic() const { return periodic_; }

 private:
  std::vector<std::uint8_t> bits_;
  bool periodic_ = true;
  double mean_ = 0;
};

}  // namespace rxm
