// Bench drivers and the channel's pulse responses, superposed edge by edge
#include "channel.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace rxm {

namespace {

// The bench driver's edges, 10 to 90 % (the pulse responses are taken with them)
constexpr double kEdge1090 = 60e-12;
// Chord error allowed for a span of a step's smooth part read at its two ends, against the thru step's
// largest value: at most 0.15 mV an edge at full swing.
constexpr double kStraightTolerance = 2e-4;

double largest(const std::vector<double>& pulse, int perUi) {
  double peak = 0;
  for (std::size_t i = 0; i < static_cast<std::size_t>(perUi); ++i) {
    double sum = 0;
    for (std::size_t j = i; j < pulse.size(); j += static_cast<std::size_t>(perUi)) {
      sum += pulse[j];
      peak = std::max(peak, std::abs(sum));
    }
  }
  return peak;
}

void near(double* __restrict out, const double* __restrict at, double early, double late) {
  for (int i = 0; i < kSamplesPerUi; ++i) out[i] += early * at[i] + late * at[i + 1];
}

}  // namespace

Driver::Driver(DriverSetup setup, double amplitude)
    : setup_(std::move(setup)), amplitude_(amplitude), jitter_(setup_.jitterSeed) {
  segments_.push_back({0, setup_.start, setup_.ui});
}

double Driver::nominal(long long k) const {
  auto segment = segments_.rbegin();
  while (segment != segments_.rend() - 1 && segment->first > k) ++segment;
  return segment->start + static_cast<double>(k - segment->first) * segment->ui;
}

double Driver::boundary(long long k) const {
  if (k < static_cast<long long>(setup_.edges.size())) return setup_.edges[static_cast<std::size_t>(k)];
  double t = nominal(k);
  double moved = t + setup_.jitterRms * jitter_.at(static_cast<std::uint64_t>(k));
  if (setup_.sjAmplitude > 0) moved += setup_.sjAmplitude * std::sin(2 * M_PI * setup_.sjFrequency * t);
  return moved;
}

double Driver::level(long long k) const {
  if (k < 0) return amplitude_ * setup_.pattern.mean();
  return amplitude_ * (2.0 * setup_.pattern.bit(k) - 1.0);
}

double Driver::position(double t) const {
  auto segment = segments_.rbegin();
  while (segment != segments_.rend() - 1 && t < segment->start) ++segment;
  return static_cast<double>(segment->first) + (t - segment->start) / segment->ui;
}

long long Driver::boundaryBefore(double t) const {
  const Segment& last = segments_.back();
  if (t >= last.start) return last.first + static_cast<long long>(std::floor((t - last.start) / last.ui));
  for (auto segment = segments_.rbegin() + 1; segment != segments_.rend(); ++segment)
    if (t >= segment->start || segment + 1 == segments_.rend())
      return segment->first + static_cast<long long>(std::floor((t - segment->start) / segment->ui));
  return -1;
}

void Driver::setRate(double ui, long long fromBoundary) {
  if (!(ui > 0)) throw std::invalid_argument("driver UI must be positive");
  segments_.push_back({fromBoundary, nominal(fromBoundary), ui});
}

StepResponse::StepResponse(const std::vector<double>& pulse, int perUi, double dt, double tolerance)
    : dt_(dt), ui_(dt * perUi), jump_(pulse.front()), perDt_(1 / dt), perUiTime_(1 / (dt * perUi)), perUi_(perUi) {
  long long count = static_cast<long long>(pulse.size());
  smooth_.assign(static_cast<std::size_t>(kLead + count + 2 * perUi + 2), 0.0);
  std::vector<double> comb(static_cast<std::size_t>(perUi), 0.0);
  for (long long i = 0; i < count + perUi; ++i) {
    double& sum = comb[static_cast<std::size_t>(i % perUi)];
    if (i < count) sum += pulse[static_cast<std::size_t>(i)];
    smooth_[static_cast<std::size_t>(kLead + i)] = sum - jump_ * static_cast<double>(i / perUi + 1);
  }
  // every residue's comb holds the whole pulse by now, which a one-UI pulse makes nearly flat
  settled_ = 0;
  for (double sum : comb) settled_ += sum / perUi;
  length_ = static_cast<double>(count) * dt;

  long long cells = count / perUi + 1;
  straight_.assign(static_cast<std::size_t>(cells + 1), 0);
  for (long long cell = -1; cell < cells; ++cell) {
    double worst = 0;
    for (int offset = 0; offset < perUi; offset += 4) {
      long long first = cell * perUi + offset;
      if (first + perUi >= count) {
        worst = tolerance + 1;
        break;
      }
      double a = smoothGrid(first)[0], b = smoothGrid(first)[perUi];
      for (int i = 1; i < perUi; ++i)
        worst = std::max(worst, std::abs(smoothGrid(first)[i] - (a + (b - a) * i / perUi)));
    }
    straight_[static_cast<std::size_t>(cell + 1)] = worst <= tolerance;
  }

  long long span = static_cast<long long>(kAnchor) * perUi;
  straightLong_.assign(static_cast<std::size_t>(cells + 1), 0);
  for (long long cell = 0; cell < cells; ++cell) {
    double worst = 0;
    for (int offset = 0; offset < perUi && worst <= tolerance; offset += 4) {
      long long first = cell * perUi + offset;
      if (first + span + perUi >= count) {
        worst = tolerance + 1;
        break;
      }
      double a = smoothGrid(first)[0], b = smoothGrid(first)[span];
      for (long long i = 1; i < span; ++i)
        worst = std::max(worst, std::abs(smoothGrid(first)[i] - (a + (b - a) * static_cast<double>(i) / static_cast<double>(span))));
    }
    straightLong_[static_cast<std::size_t>(cell + 1)] = worst <= tolerance;
  }

  long long last = count - 1;
  while (last >= 0 && std::abs((*this)(static_cast<double>(last) * dt) - settled_) <= tolerance) --last;
  quiet_ = std::min(length_, static_cast<double>(last + 1) * dt + ui_);
}

double StepResponse::operator()(double x) const {
  if (x <= 0) return 0;
  if (x >= length_) return settled_;
  double position = x / dt_;
  auto index = static_cast<long long>(position);
  double fraction = position - static_cast<double>(index);
  double low = smooth_[static_cast<std::size_t>(kLead + index)] + jump_ * static_cast<double>(index / perUi_ + 1);
  double high = smooth_[static_cast<std::size_t>(kLead + index + 1)] + jump_ * static_cast<double>((index + 1) / perUi_ + 1);
  return low + (high - low) * fraction;
}

Channel::Channel(const Params& params, DriverSetup victim, DriverSetup aggressor, bool aggressorOn)
    : victim_(Driver(std::move(victim), params.driverSwing / 2),
              StepResponse(params.channel.thru, kSamplesPerUi, params.channel.dt,
                           kStraightTolerance * largest(params.channel.thru, kSamplesPerUi))),
      aggressor_(Driver(std::move(aggressor), params.driverSwing / 2),
                 StepResponse(params.channel.next, kSamplesPerUi, params.channel.dt,
                              kStraightTolerance * largest(params.channel.thru, kSamplesPerUi))),
      aggressorOn_(aggressorOn),
      ui_(params.ui),
      dt_(params.channel.dt),
      perDt_(1 / params.channel.dt),
      rampHalf_(kEdge1090 / 0.8 / 2) {}

void Channel::restart() {
  for (Stream* stream : {&victim_, &aggressor_}) {
    stream->edges.clear();
    stream->fresh = true;
    stream->sinceAnchor = 0;
    stream->far = Far{};
  }
}

void Channel::setVictimRate(double ui) {
  long long from = std::max(victim_.next, victim_.driver.boundaryBefore(horizon_ + 2 * ui_) + 1);
  victim_.driver.setRate(ui, std::max(from, 0LL));
}

void Channel::reseed(std::uint64_t victimSeed, std::uint64_t aggressorSeed) {
  victim_.driver.reseed(victimSeed);
  aggressor_.driver.reseed(aggressorSeed);
}

void Channel::padVoltage(double start, double* out) {
  double steps[kSamplesPerUi + 1];
  std::fill(out, out + kSamplesPerUi, 0.0);
  std::fill(steps, steps + kSamplesPerUi + 1, 0.0);
  add(victim_, start, out, steps);
  if (aggressorOn_) add(aggressor_, start, out, steps);
  double staircase = 0;
  for (int i = 0; i < kSamplesPerUi; ++i) {
    staircase += steps[i];
    out[i] += staircase;
  }
  horizon_ = start + ui_;
}

void Channel::add(Stream& stream, double start, double* out, double* steps) {
  const StepResponse& step = stream.response;
  double end = start + ui_;

  if (stream.fresh) {
    stream.next = std::max(0LL, stream.driver.boundaryBefore(start - step.length()));
    stream.base = stream.driver.level(stream.next - 1);
    stream.fresh = false;
  }
  while (true) {
    double ramp = stream.driver.boundary(stream.next) - rampHalf_;
    if (ramp >= end) break;
    double jump = stream.driver.level(stream.next) - stream.driver.level(stream.next - 1);
    if (jump != 0) stream.edges.push_back({ramp, jump, stream.next});
    ++stream.next;
  }
  // an edge whose span would run past the response's end counts as settled
  double old = std::min(step.quiet(), step.length() - ui_);
  while (!stream.edges.empty() && start - stream.edges.front().start >= old) {
    if (stream.edges.front().far) leave(stream.far, stream.edges.front());
    stream.base = stream.driver.level(stream.edges.front().boundary);
    stream.edges.pop_front();
  }
  if (stream.sinceAnchor == 0) anchor(stream, start);

  // far edges as one: their chords across the anchor's span and their staircases
  const Far& far = stream.far;
  double part = static_cast<double>(stream.sinceAnchor) / StepResponse::kAnchor;
  double flat = stream.base * step.settled() + far.flat + stream.sinceAnchor * far.level;
  double first = far.first + (far.last - far.first) * part;
  double last = far.first + (far.last - far.first) * (part + 1.0 / StepResponse::kAnchor);
  for (int i = 0; i <= kSamplesPerUi; ++i) steps[i] += far.steps[i];

  for (Edge& edge : stream.edges) {
    if (edge.far) continue;
    double x0 = start - edge.start;
    if (x0 + ui_ <= 0) break;

    // staircase: one jump of the span falls between two samples
    double position = x0 * perDt_;
    auto index = static_cast<long long>(position + kSamplesPerUi) - kSamplesPerUi;
    double fraction = position - static_cast<double>(index);
    long long next = (index >= 0 ? index / kSamplesPerUi + 1 : 0) * kSamplesPerUi;
    double level = edge.step * step.jump();
    flat += level * static_cast<double>(index >= 0 ? index / kSamplesPerUi + 1 : 0);
    auto before = static_cast<int>(next - index - 1);
    steps[before] += level * fraction;
    steps[before + 1] += level * (1 - fraction);

    // smooth part: curved spans sample by sample, straight ones from their ends, the start carried over
    if (step.straight(x0)) {
      first += edge.straight ? edge.carried : edge.step * step.smooth(x0);
      edge.carried = edge.step * step.smooth(x0 + ui_);
      edge.straight = true;
      last += edge.carried;
    } else {
      edge.straight = false;
      near(out, step.smoothGrid(index), edge.step * (1 - fraction), edge.step * fraction);
    }
  }
  for (int i = 0; i < kSamplesPerUi; ++i) out[i] += flat + first + (last - first) * i / kSamplesPerUi;
  stream.sinceAnchor = (stream.sinceAnchor + 1) % StepResponse::kAnchor;
}

void Channel::anchor(Stream& stream, double start) {
  const StepResponse& step = stream.response;
  Far& far = stream.far;
  far = Far{};
  for (Edge& edge : stream.edges) {
    double x0 = start - edge.start;
    edge.far = x0 >= 0 && step.straightLong(x0);
    if (!edge.far) continue;
    edge.straight = false;
    double position = x0 * perDt_;
    auto index = static_cast<long long>(position);
    edge.fraction = position - static_cast<double>(index);
    edge.before = static_cast<int>((index / kSamplesPerUi + 1) * kSamplesPerUi - index - 1);
    edge.count = static_cast<double>(index / kSamplesPerUi + 1);
    edge.level = edge.step * step.jump();
    edge.first = edge.step * step.smooth(x0);
    edge.last = edge.step * step.smooth(x0 + StepResponse::kAnchor * ui_);
    far.first += edge.first;
    far.last += edge.last;
    far.flat += edge.level * edge.count;
    far.level += edge.level;
    far.steps[edge.before] += edge.level * edge.fraction;
    far.steps[edge.before + 1] += edge.level * (1 - edge.fraction);
  }
}

void Channel::leave(Far& far, const Edge& edge) {
  far.first -= edge.first;
  far.last -= edge.last;
  far.flat -= edge.level * edge.count;
  far.level -= edge.level;
  far.steps[edge.before] -= edge.level * edge.fraction;
  far.steps[edge.before + 1] -= edge.level * (1 - edge.fraction);
}

}  // namespace rxm
