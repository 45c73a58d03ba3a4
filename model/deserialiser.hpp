// des: eight decisions a clk250 period, bit 0 earliest
#pragma once

#include <cstdint>

namespace rxm {

class Deserialiser {
 public:
  void push(int bit);
  // The word of the period just ended, zero while rstb is low; starts the next period.
  std::uint8_t launch(bool rstb);

 private:
  std::uint8_t word_ = 0;
  int count_ = 0;
};

}  // namespace rxm
