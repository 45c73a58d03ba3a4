// Bit patterns the drivers send
#include "pattern.hpp"

#include <stdexcept>

namespace rxm {

namespace {

double meanLevel(const std::vector<std::uint8_t>& bits) {
  double sum = 0;
  for (auto bit : bits) sum += 2.0 * bit - 1.0;
  return sum / static_cast<double>(bits.size());
}

}  // namespace

Pattern Pattern::prbs(int order, std::uint32_t seed) {
  int first, second;
  if (order == 7) {
    first = 7, second = 6;
  } else if (order == 15) {
    first = 15, second = 14;
  } else {
    throw std::invalid_argument("no PRBS of order " + std::to_string(order));
  }
  std::uint32_t mask = (1u << order) - 1;
  std::uint32_t state = seed ? seed & mask : mask;
  if (state == 0) state = mask;

  Pattern pattern;
  pattern.bits_.resize(mask);
  for (auto& bit : pattern.bits_) {
    std::uint32_t next = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1u;
    state = ((state << 1) | next) & mask;
    bit = static_cast<std::uint8_t>(next);
  }
  pattern.mean_ = meanLevel(pattern.bits_);
  return pattern;
}

Pattern Pattern::explicitBits(std::vector<std::uint8_t> bits) {
  if (bits.empty()) throw std::invalid_argument("an empty bit pattern");
  for (auto bit : bits)
    if (bit > 1) throw std::invalid_argument("a bit pattern holds a value other than 0 and 1");
  Pattern pattern;
  pattern.bits_ = std::move(bits);
  pattern.periodic_ = false;
  pattern.mean_ = meanLevel(pattern.bits_);
  return pattern;
}

int Pattern::bit(long long k) const {
  long long n = length();
  if (periodic_) return bits_[static_cast<std::size_t>(k >= 0 ? k % n : (k % n + n) % n)];
  if (k < 0) throw std::out_of_range("bit before the pattern's start");
  return bits_[static_cast<std::size_t>(k < n ? k : n - 1)];
}

}  // namespace rxm
