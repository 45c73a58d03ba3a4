// Receive AMI model: the lane model behind AMI_Init, AMI_GetWave and AMI_Close
#include <cctype>
#include <climits>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstring>
#include <deque>
#include <limits>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "lane.hpp"
#include "params.hpp"

namespace {

using namespace rxm;

// the ring locks to this many data crossings, as rxmodel eye starts
constexpr std::size_t kLockCrossings = 64;
// A clock still waiting for those crossings lets the data run at most this far ahead, which stays
// inside the lane's kept waveform. It then locks to the crossings it has.
constexpr double kHoldUi = 192;

class AmiError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct Settings {
  std::string params;
  int band = 0, code = 0, gm = 0, rd = 0, cs = 0;
  double vctrl = 0;
  std::uint64_t seed = 1;
};

// AMI_parameters_in: (root (name value) ...), values bare or in double quotes
std::vector<std::string> tokens(const std::string& text) {
  std::vector<std::string> found;
  std::size_t i = 0;
  while (i < text.size()) {
    char c = text[i];
    if (std::isspace(static_cast<unsigned char>(c))) {
      ++i;
    } else if (c == '(' || c == ')') {
      found.emplace_back(1, c);
      ++i;
    } else if (c == '"') {
      std::size_t end = text.find('"', i + 1);
      if (end == std::string::npos) throw AmiError("AMI parameters: a string has no closing quote");
      found.push_back(text.substr(i, end - i + 1));
      i = end + 1;
    } else {
      std::size_t end = i;
      while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) && text[end] != '(' &&
             text[end] != ')' && text[end] != '"')
        ++end;
      found.push_back(text.substr(i, end - i));
      i = end;
    }
  }
  return found;
}

std::map<std::string, std::string> leaves(const std::string& text) {
  auto list = tokens(text);
  auto word = [](const std::string& token) { return token != "(" && token != ")"; };
  if (list.size() < 3 || list[0] != "(" || !word(list[1]) || list.back() != ")")
    throw AmiError("AMI parameters: expected (root (name value) ...), got " + text);
  std::map<std::string, std::string> found;
  std::size_t i = 2;
  while (i + 1 < list.size()) {
    if (!(i + 3 < list.size() && list[i] == "(" && word(list[i + 1]) && word(list[i + 2]) && list[i + 3] == ")"))
      throw AmiError("AMI parameters: expected (name value) after " + list[i - 1]);
    std::string value = list[i + 2];
    if (value.size() >= 2 && value.front() == '"') value = value.substr(1, value.size() - 2);
    if (!found.emplace(list[i + 1], value).second) throw AmiError("AMI parameter " + list[i + 1] + " given twice");
    i += 4;
  }
  return found;
}

double number(const std::map<std::string, std::string>& found, const std::string& name) {
  auto at = found.find(name);
  if (at == found.end()) throw AmiError("AMI parameter " + name + " missing");
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(at->second, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used == 0 || used != at->second.size() || !std::isfinite(value))
    throw AmiError("AMI parameter " + name + " is not a number: " + at->second);
  return value;
}

int integer(const std::map<std::string, std::string>& found, const std::string& name, int low, int high) {
  double value = number(found, name);
  if (value != std::floor(value) || value < low || value > high)
    throw AmiError("AMI parameter " + name + " must be an integer in " + std::to_string(low) + ".." +
                   std::to_string(high) + ", got " + found.at(name));
  return static_cast<int>(value);
}

Settings readSettings(const char* text) {
  auto found = leaves(text ? text : "");
  for (const auto& entry : found)
    if (entry.first != "params" && entry.first != "band" && entry.first != "delay_code" && entry.first != "vctrl" &&
        entry.first != "gm" && entry.first != "rd" && entry.first != "cs" && entry.first != "seed")
      throw AmiError("unknown AMI parameter " + entry.first);
  Settings settings;
  if (!found.count("params") || found.at("params").empty()) throw AmiError("AMI parameter params missing");
  settings.params = found.at("params");
  settings.band = integer(found, "band", 0, kBands - 1);
  settings.code = integer(found, "delay_code", 0, kCodes - 1);
  settings.gm = integer(found, "gm", 0, kFields - 1);
  settings.rd = integer(found, "rd", 0, kFields - 1);
  settings.cs = integer(found, "cs", 0, kFields - 1);
  settings.vctrl = number(found, "vctrl");
  if (found.count("seed")) settings.seed = static_cast<std::uint64_t>(integer(found, "seed", 0, INT_MAX));
  return settings;
}

void matches(double given, double wanted, const char* what, const char* key) {
  if (!(std::abs(given / wanted - 1) <= 1e-6))
    throw AmiError(std::string(what) + " " + std::to_string(given) + " s does not match " + key + " = " +
                   std::to_string(wanted) + " s");
}

class Receiver {
 public:
  Receiver(const Settings& settings, const Params& params);

  void getWave(double* wave, long size, double* clockTimes);
  const std::string& message() const { return message_; }
  const std::string& parametersOut() const { return parametersOut_; }
  void fail(const std::string& reason);
  bool failed() const { return failed_; }

 private:
  void start();
  void pads(double start, double* out);
  void advanceTo(long long end);
  void drain();
  double output(long long n) const;

  Settings settings_;
  Params params_;
  double ui_, dt_;
  std::unique_ptr<Lane> lane_;
  bool locked_ = false, failed_ = false;

  // pads received, by sample index from the first call's first sample
  std::deque<double> pads_;
  long long padsFirst_ = 0, received_ = 0;
  double firstPad_ = 0;

  // sampler inputs, by the index of the pad sample they come from
  std::deque<double> produced_;
  long long producedFirst_ = 0;
  bool producing_ = false;
  std::vector<double> keptTime_, keptVolts_;
  std::vector<Decision> keptDecisions_;
  std::deque<double> instants_;

  std::string message_, parametersOut_;
};

Receiver::Receiver(const Settings& settings, const Params& params)
    : settings_(settings), params_(params), ui_(params.ui), dt_(params.channel.dt) {
  if (settings.vctrl < params.gmlf.vctrlMin || settings.vctrl > params.gmlf.vctrlMax)
    throw AmiError("AMI parameter vctrl " + std::to_string(settings.vctrl) + " V lies outside gmlf.vctrl_min_v.." +
                   "gmlf.vctrl_max_v");
  DelayLine delayLine(params);
  PulsePd pd(params, delayLine);
  int stable = pd.restoring(params.gmlf.offset.at(static_cast<std::size_t>(settings.gm)), params.gmlf.sign).stable;
  if (stable != 1)
    throw AmiError("the detector curve plus the gm offset has " + std::to_string(stable) +
                   " stable zeros in one UI, so the loop cannot lock");
  message_ = "rx: lane model at " + params.corner + ", " + params.source + " parameters from " + settings.params;
  parametersOut_ = "(rx (status \"waiting\"))";
}

void Receiver::fail(const std::string& reason) {
  failed_ = true;
  std::string quoted = reason;
  for (char& c : quoted)
    if (c == '"') c = '\'';
  parametersOut_ = "(rx (status \"error: " + quoted + "\"))";
}

void Receiver::start() {
  LaneOptions options;
  options.ppm = 0;
  options.seed = settings_.seed;
  options.aggressor = false;
  lane_ = std::make_unique<Lane>(params_, options);
  lane_->setPadSource([this](double start, double* out) { pads(start, out); });
  lane_->keepWaveform(true);
  Controls controls;
  controls.band = settings_.band;
  controls.dly = settings_.code;
  controls.gm = settings_.gm;
  controls.rd = settings_.rd;
  controls.cs = settings_.cs;
  controls.pdEn = true;
  controls.lfRst = false;
  controls.rstb = true;
  lane_->setControls(controls);
}

// The lane reads its pads a UI at a time and in order. Before the first sample it sees the first one.
void Receiver::pads(double start, double* out) {
  auto first = std::llround(start / dt_);
  while (padsFirst_ < first && !pads_.empty()) {
    pads_.pop_front();
    ++padsFirst_;
  }
  for (int i = 0; i < kSamplesPerUi; ++i) {
    long long k = first + i;
    if (k < 0) {
      out[i] = firstPad_;
    } else if (k >= received_ || k < padsFirst_) {
      throw std::logic_error("the data path asked for pad sample " + std::to_string(k) + " outside " +
                             std::to_string(padsFirst_) + ".." + std::to_string(received_ - 1));
    } else {
      out[i] = pads_[static_cast<std::size_t>(k - padsFirst_)];
    }
  }
}

void Receiver::drain() {
  lane_->takeKept(keptTime_, keptVolts_, keptDecisions_);
  for (std::size_t i = 0; i < keptTime_.size(); ++i) {
    auto index = std::llround((keptTime_[i] - lane_->latency()) / dt_);
    if (!producing_) {
      producedFirst_ = index;
      producing_ = true;
    }
    if (index != producedFirst_ + static_cast<long long>(produced_.size()))
      throw std::logic_error("the sampler-input waveform skipped to sample " + std::to_string(index));
    produced_.push_back(keptVolts_[i]);
  }
  for (const auto& decision : keptDecisions_) instants_.push_back(decision.time);
}

// Data and clock as far as the pads received up to sample `end` allow
void Receiver::advanceTo(long long end) {
  double padsEnd = static_cast<double>(end) * dt_;
  double latency = lane_->latency();
  lane_->runDataTo(padsEnd + latency - dt_ / 2);
  drain();

  if (!locked_) {
    if (lane_->crossingsAhead() >= kLockCrossings) {
      lane_->lockTo(settings_.vctrl, kLockCrossings);
      locked_ = true;
    } else if (padsEnd - lane_->time() >= kHoldUi * ui_) {
      lane_->lockTo(settings_.vctrl, lane_->crossingsAhead());
      locked_ = true;
    }
  }
  if (locked_) {
    double until = padsEnd + latency - lane_->lookahead() - dt_ / 2;
    if (until > lane_->time()) lane_->runFor(until - lane_->time());
    drain();
  }
}

// Sampler inputs at the time of pad sample n, interpolated because the front end's latency is not a
// whole sample
double Receiver::output(long long n) const {
  double position = static_cast<double>(n) - lane_->latency() / dt_;
  auto k = static_cast<long long>(std::floor(position));
  double fraction = position - static_cast<double>(k);
  long long last = fraction > 0 ? k + 1 : k;
  if (k < producedFirst_ || last >= producedFirst_ + static_cast<long long>(produced_.size()))
    throw std::logic_error("the sampler-input waveform does not reach sample " + std::to_string(n));
  double a = produced_[static_cast<std::size_t>(k - producedFirst_)];
  if (fraction == 0) return a;
  double b = produced_[static_cast<std::size_t>(last - producedFirst_)];
  return a + (b - a) * fraction;
}

void Receiver::getWave(double* wave, long size, double* clockTimes) {
  clockTimes[0] = -1;
  if (size <= 0 || size % kSamplesPerUi != 0)
    throw AmiError("wave_size must be a whole number of UI at 32 samples each, got " + std::to_string(size));
  long long blockStart = received_;
  if (received_ == 0) firstPad_ = wave[0];
  pads_.insert(pads_.end(), wave, wave + size);
  received_ += size;
  if (!lane_) start();

  for (long long end = blockStart + kSamplesPerUi; end <= received_; end += kSamplesPerUi) advanceTo(end);
  for (long i = 0; i < size; ++i) wave[i] = output(blockStart + i);

  // a sample older than the latency before the next block is not read again
  long long keep = received_ - static_cast<long long>(std::ceil(lane_->latency() / dt_)) - 2;
  while (producedFirst_ < keep && !produced_.empty()) {
    produced_.pop_front();
    ++producedFirst_;
  }

  // clock_times hold sampling instants less half a UI, ended by -1, at most one a bit of this block
  long capacity = size / kSamplesPerUi;
  long written = 0;
  while (!instants_.empty() && written < capacity) {
    clockTimes[written++] = instants_.front() - ui_ / 2;
    instants_.pop_front();
  }
  clockTimes[written] = -1;

  char text[96];
  std::snprintf(text, sizeof text, "(rx (status \"%s\") (vctrl_v %.6g))", locked_ ? "locked" : "waiting",
                lane_->vctrl());
  parametersOut_ = text;
}

// pyibis-ami keeps the memory handle in a char pointer and reads it as a string to test it, so the
// handle begins with a short tag that ends in a zero byte.
struct Handle {
  char tag[8];
  Receiver* receiver;
};

constexpr char kTag[8] = "rxlane";

Handle* handleOf(void* memory) {
  auto* handle = static_cast<Handle*>(memory);
  if (!handle || std::memcmp(handle->tag, kTag, sizeof kTag) != 0 || !handle->receiver) return nullptr;
  return handle;
}

thread_local std::string failure;

}  // namespace

#define AMI_EXPORT extern "C" __attribute__((visibility("default")))

AMI_EXPORT long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval,
                         double bit_time, char* AMI_parameters_in, char** AMI_parameters_out,
                         void** AMI_memory_handle, char** msg) {
  if (AMI_memory_handle) *AMI_memory_handle = nullptr;
  try {
    Settings settings = readSettings(AMI_parameters_in);
    Params params = loadParams(settings.params);
    matches(bit_time, params.ui, "bit_time", "ui_s");
    matches(sample_interval, params.channel.dt, "sample_interval", "channel.dt_s");
    if (!impulse_matrix || row_size <= 0 || row_size > INT_MAX || aggressors < 0)
      throw AmiError("impulse matrix of " + std::to_string(row_size) + " samples and " + std::to_string(aggressors) +
                     " aggressors");
    auto receiver = std::make_unique<Receiver>(settings, params);

    // impulse responses of the channel and of each aggressor through the CTLE
    for (long row = 0; row <= aggressors; ++row) {
      Frontend frontend(params);
      frontend.ctle(impulse_matrix + row * row_size, static_cast<int>(row_size));
    }

    auto* handle = new Handle{{}, receiver.release()};
    std::memcpy(handle->tag, kTag, sizeof kTag);
    if (AMI_memory_handle) *AMI_memory_handle = handle;
    if (msg) *msg = const_cast<char*>(handle->receiver->message().c_str());
    if (AMI_parameters_out) *AMI_parameters_out = const_cast<char*>(handle->receiver->parametersOut().c_str());
    return 1;
  } catch (const std::exception& error) {
    failure = std::string("error: ") + error.what();
    if (msg) *msg = const_cast<char*>(failure.c_str());
    if (AMI_parameters_out) *AMI_parameters_out = const_cast<char*>("(rx (status \"error\"))");
    return 0;
  }
}

AMI_EXPORT long AMI_GetWave(double* wave, long wave_size, double* clock_times, char** AMI_parameters_out,
                            void* AMI_memory_handle) {
  Handle* handle = handleOf(AMI_memory_handle);
  if (!handle || !wave || !clock_times) {
    if (AMI_parameters_out) *AMI_parameters_out = const_cast<char*>("(rx (status \"error: no model from AMI_Init\"))");
    return 0;
  }
  Receiver& receiver = *handle->receiver;
  try {
    if (receiver.failed()) throw AmiError("an earlier AMI_GetWave failed");
    receiver.getWave(wave, wave_size, clock_times);
  } catch (const std::exception& error) {
    if (!receiver.failed()) receiver.fail(error.what());
    for (long i = 0; i < wave_size; ++i) wave[i] = std::numeric_limits<double>::quiet_NaN();
    clock_times[0] = -1;
  }
  if (AMI_parameters_out) *AMI_parameters_out = const_cast<char*>(receiver.parametersOut().c_str());
  return receiver.failed() ? 0 : 1;
}

AMI_EXPORT long AMI_Close(void* AMI_memory_handle) {
  Handle* handle = handleOf(AMI_memory_handle);
  if (!handle) return 0;
  delete handle->receiver;
  handle->receiver = nullptr;
  std::memset(handle->tag, 0, sizeof handle->tag);
  delete handle;
  return 1;
}
