// PRBS error count: decisions against the sent bits at 128 lags, in blocks of 256
#include "error_counter.hpp"

#include <algorithm>

namespace rxm {

void ErrorCounter::add(int bit, unsigned __int128 sent) {
  unsigned __int128 wrong = bit ? ~sent : sent;
  for (int lag = 0; lag < kLags; ++lag) lagErrors_[lag] += static_cast<int>(wrong >> lag & 1);
  if (++blockCount_ < kBlock) return;

  // Each block is counted at the lag held from the blocks before it and only then moves to a better one,
  // as a checker holding its alignment would, so a slip costs errors even where it falls between blocks.
  int best = static_cast<int>(std::min_element(lagErrors_.begin(), lagErrors_.end()) - lagErrors_.begin());
  if (lag_ < 0) lag_ = best;
  errors_ += lagErrors_[lag_];
  if (lagErrors_[best] < lagErrors_[lag_]) lag_ = best;
  bits_ += kBlock;
  lagErrors_.fill(0);
  blockCount_ = 0;
}

void ErrorCounter::reset() {
  lagErrors_.fill(0);
  blockCount_ = 0;
  lag_ = -1;
  bits_ = errors_ = 0;
}

}  // namespace rxm
