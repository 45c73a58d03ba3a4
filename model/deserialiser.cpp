// des: eight decisions a clk250 period, bit 0 earliest
#include "deserialiser.hpp"

namespace rxm {

void Deserialiser::push(int bit) {
  if (count_ < 8) word_ = static_cast<std::uint8_t>(word_ | (bit & 1) << count_);
  ++count_;
}

std::uint8_t Deserialiser::launch(bool rstb) {
  std::uint8_t word = rstb ? word_ : 0;
  word_ = 0;
  count_ = 0;
  return word;
}

}  // namespace rxm
