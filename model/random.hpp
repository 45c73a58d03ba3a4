// Seeded Gaussian draws, sequential or addressed by index
#pragma once

#include <cmath>
#include <cstdint>

namespace rxm {

inline std::uint64_t mix(std::uint64_t x) {
  x += 0x9e3779b97f4a7c15ULL;
  x = (x ^ (x >> 30)) * 0xbf58476d1ce4e5b9ULL;
  x = (x ^ (x >> 27)) * 0x94d049bb133111ebULL;
  return x ^ (x >> 31);
}

inline double uniformOpen(std::uint64_t bits) { return ((bits >> 11) + 0.5) * (1.0 / 9007199254740992.0); }

// Box-Muller pair number n: it depends on the seed and n alone, so a stream can be entered anywhere.
inline void gaussianPair(std::uint64_t seed, std::uint64_t n, double& first, double& second) {
  std::uint64_t a = mix(seed * 0x632be59bd9b4e019ULL ^ mix(n));
  std::uint64_t b = mix(a);
  double radius = std::sqrt(-2.0 * std::log(uniformOpen(a)));
  double angle = 2.0 * M_PI * uniformOpen(b);
  first = radius * std::cos(angle);
  second = radius * std::sin(angle);
}

// Draw n of a stream, keeping the last pair for its neighbour
class GaussianStream {
 public:
  explicit GaussianStream(std::uint64_t seed = 1) : seed_(seed) {}
  void reseed(std::uint64_t seed) {
    seed_ = seed;
    pair_ = ~0ULL;
  }
  double at(std::uint64_t n) {
    if (n / 2 != pair_) {
      pair_ = n / 2;
      gaussianPair(seed_, pair_, values_[0], values_[1]);
    }
    return values_[n & 1];
  }

 private:
  std::uint64_t seed_;
  std::uint64_t pair_ = ~0ULL;
  double values_[2] = {0, 0};
};

class Gaussian {
 public:
  explicit Gaussian(std::uint64_t seed = 1) : draws_(seed) {}
  void reseed(std::uint64_t seed) {
    draws_.reseed(seed);
    count_ = 0;
  }
  double operator()() { return draws_.at(count_++); }

 private:
  GaussianStream draws_;
  std::uint64_t count_ = 0;
};

}  // namespace rxm
