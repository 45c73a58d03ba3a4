// DPI functions for the Verilator testbench
#include <svdpi.h>

#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <memory>
#include <sstream>
#include <string>

#include "lane.hpp"
#include "params.hpp"

namespace {

std::unique_ptr<rxm::Lane> lane;

// A failed step or a bad read leaves the testbench nothing true to go on, so we stop the simulation.
[[noreturn]] void fatal(const char* function, const std::string& reason) {
  std::fprintf(stderr, "%s: %s\n", function, reason.c_str());
  std::fflush(stderr);
  std::exit(2);
}

void parseOptions(const char* text, rxm::LaneOptions& options, std::vector<std::pair<std::string, double>>& settings) {
  std::istringstream words(text ? text : "");
  std::string word;
  while (words >> word) {
    auto equals = word.find('=');
    if (equals == std::string::npos || equals == 0) throw std::invalid_argument("option " + word + " is not key=value");
    std::string key = word.substr(0, equals), text = word.substr(equals + 1);
    std::size_t used = 0;
    double value = 0;
    try {
      value = std::stod(text, &used);
    } catch (const std::exception&) {
      used = 0;
    }
    if (used == 0 || used != text.size()) throw std::invalid_argument("option " + key + " has no number: " + text);
    if (key == "seed") {
      if (value < 0 || value != static_cast<double>(static_cast<std::uint64_t>(value)))
        throw std::invalid_argument("option seed must be a whole number");
      options.seed = static_cast<std::uint64_t>(value);
    } else if (key == "ppm") {
      options.ppm = value;
    } else if (key == "cm_start_v") {
      options.cmStart = value;
      options.cmStartGiven = true;
    }
    settings.emplace_back(key, value);
  }
}

}  // namespace

extern "C" int rxm_init(const char* params, const char* options) {
  try {
    rxm::Params loaded = rxm::loadParams(params ? params : "");
    rxm::LaneOptions parsed;
    std::vector<std::pair<std::string, double>> settings;
    parseOptions(options, parsed, settings);
    auto made = std::make_unique<rxm::Lane>(loaded, parsed);
    for (const auto& [key, value] : settings)
      if (key != "seed" && key != "ppm" && key != "cm_start_v") made->setOption(key, value);
    lane = std::move(made);
    return 0;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "rxm_init: %s\n", error.what());
    return 1;
  }
}

extern "C" void rxm_step(const svBitVecVal* controls, svBitVecVal* result) {
  if (!lane) fatal("rxm_step", "rxm_init has not succeeded");
  try {
    lane->setControls(rxm::Controls::unpack(controls[0]));
    rxm::Lane::Period period = lane->clk250();
    auto femto = [](double seconds) {
      double fs = seconds * 1e15 + 0.5;
      return static_cast<std::uint64_t>(fs < 0 ? 0 : (fs > 0xffffff ? 0xffffff : fs));
    };
    std::uint64_t word = period.bits | femto(period.high) << 8 | femto(period.low) << 32;
    result[0] = static_cast<svBitVecVal>(word & 0xffffffffu);
    result[1] = static_cast<svBitVecVal>(word >> 32);
  } catch (const std::exception& error) {
    fatal("rxm_step", error.what());
  }
}

extern "C" double rxm_read(int what) {
  if (!lane) fatal("rxm_read", "rxm_init has not succeeded");
  switch (what) {
    case 0: return lane->time();
    case 1: return lane->vctrl();
    case 2: return lane->detector();
    case 3: return lane->phaseError();
    case 4: return static_cast<double>(lane->bitsCompared());
    case 5: return static_cast<double>(lane->bitErrors());
    case 6: return lane->ringFrequency();
    case 7: return lane->commonMode();
    case 8: return lane->samplingOffset();
    case 9: return lane->bestCode();
    case 10: return lane->vz();
    case 11: return lane->s1Phase();
    default: break;
  }
  fatal("rxm_read", "no quantity " + std::to_string(what));
}

extern "C" void rxm_set(const char* key, double value) {
  if (!lane) fatal("rxm_set", "rxm_init has not succeeded");
  try {
    lane->setOption(key ? key : "", value);
  } catch (const std::exception& error) {
    fatal("rxm_set", error.what());
  }
}
