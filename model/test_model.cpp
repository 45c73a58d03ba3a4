// Known-answer tests of the model's blocks
#include <svdpi.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <string>

#include <nlohmann/json.hpp>

#include "lane.hpp"
#include "loop.hpp"

extern "C" int rxm_init(const char* params, const char* options);
extern "C" void rxm_step(const svBitVecVal* controls, svBitVecVal* result);
extern "C" double rxm_read(int what);

using namespace rxm;

namespace {

int passed = 0, failed = 0;

void expect(bool ok, const std::string& name, const std::string& detail = "") {
  if (ok) {
    ++passed;
  } else {
    ++failed;
    std::printf("FAIL %s %s\n", name.c_str(), detail.c_str());
  }
}

void near(double value, double wanted, double tolerance, const std::string& name) {
  char detail[160];
  std::snprintf(detail, sizeof detail, "got %.9g, wanted %.9g within %.3g", value, wanted, tolerance);
  expect(std::isfinite(value) && std::abs(value - wanted) <= tolerance, name, detail);
}

void throwsNaming(const std::function<void()>& action, const std::string& key, const std::string& name) {
  try {
    action();
    expect(false, name, "no error");
  } catch (const std::exception& error) {
    expect(std::string(error.what()).find(key) != std::string::npos, name, error.what());
  }
}

// A lane on a flat channel: the pulse response is the driver's own trapezoid at half amplitude
Params synthetic() {
  Params p;
  p.format = 1;
  p.corner = "tt";
  p.source = "schematic";
  p.vdd = 1.8;
  p.tempC = 25;
  p.ui = 500e-12;
  p.channel.dt = p.ui / kSamplesPerUi;
  double ramp = 75e-12;
  for (int i = 0; i < 4 * kSamplesPerUi; ++i) {
    double t = i * p.channel.dt;
    double rise = std::min(1.0, t / ramp), fall = std::min(1.0, std::max(0.0, (t - p.ui) / ramp));
    p.channel.thru.push_back(0.5 * (rise - fall));
    p.channel.next.push_back(0.0);
  }
  p.driverSwing = 1.6;
  p.commonMode = {1.2, 0.8e-3, 0.9};
  p.frontend.ctleGain = 1;
  p.frontend.ctleZeros = {250e6};
  p.frontend.ctlePoles = {1e9};
  p.frontend.limGain = 4;
  p.frontend.limVsat = 0.5;
  p.frontend.limPoles = {4e9};
  p.frontend.latency = 20e-12;
  for (int c = 0; c < kCodes; ++c) p.delayCode.push_back(600e-12 + 10e-12 * c);
  for (int k = 0; k < 32; ++k) {
    double e = k / 32.0, q = std::fmod(e - 0.15 + 1, 1.0);
    p.pd.curvePhase.push_back(e);
    p.pd.curveV.push_back(q <= 0.9 ? -0.15 + 0.3 * q / 0.9 : 0.15 - 0.3 * (q - 0.9) / 0.1);
  }
  p.pd.curveCode = 32;
  p.pd.curveRd = 1;
  p.pd.curveCs = 1;
  p.pd.width = 250e-12;
  p.pd.tPg = 100e-12;
  p.pd.rd = {2e3, 3e3, 4e3, 6e3};
  p.pd.cs = {50e-15, 75e-15, 100e-15, 150e-15};
  p.pd.kpd = 0.212;
  p.pd.update = 0.3;
  p.gmlf.gm = {10e-6, 15e-6, 20e-6, 30e-6};
  p.gmlf.pole = {200e6, 150e6, 150e6, 100e6};
  p.gmlf.offset = {0, 0, 0, 0};
  p.gmlf.droop = 20;
  p.gmlf.r = 10e3;
  p.gmlf.c1 = 20e-12;
  p.gmlf.c2 = 0.1e-12;
  p.gmlf.resetV = 0.9;
  p.gmlf.fllV = 0.05;
  p.gmlf.sign = -1;
  p.gmlf.vctrlMin = 0.3;
  p.gmlf.vctrlMax = 1.5;
  for (int b = 0; b < kBands; ++b) {
    RingBand band;
    band.band = b;
    double f0 = 500e6 * std::pow(1.03, 5 - b);
    for (double v : {0.54, 0.78, 1.02, 1.26}) {
      band.vctrl.push_back(v);
      band.f.push_back(f0 * (1 + 0.4 * (v - 0.9)));
    }
    p.ring.bands.push_back(band);
  }
  p.ring.stageJitter = 0.2e-12;
  p.ring.controlPole = 90e6;
  p.ring.controlDelay = 0.3e-9;
  p.clockPath = {40e-12, 150e-12, 30e-12};
  p.sampler.offset = {0, 0, 0, 0};
  p.sampler.noiseRms = 0;
  return p;
}

nlohmann::json toJson(const Params& p) {
  nlohmann::json j;
  j["format"] = p.format;
  j["corner"] = p.corner;
  j["vdd"] = p.vdd;
  j["temp_c"] = p.tempC;
  j["source"] = p.source;
  j["ui_s"] = p.ui;
  j["channel"] = {{"dt_s", p.channel.dt}, {"thru_v", p.channel.thru}, {"next_v", p.channel.next}};
  j["driver"] = {{"swing_v", p.driverSwing}};
  j["common_mode"] = {{"final_v", p.commonMode.finalV}, {"tau_s", p.commonMode.tau}, {"ctle_min_v", p.commonMode.ctleMinV}};
  j["frontend"] = {{"ctle_gain", p.frontend.ctleGain}, {"ctle_zeros_hz", p.frontend.ctleZeros},
                   {"ctle_poles_hz", p.frontend.ctlePoles}, {"lim_gain", p.frontend.limGain},
                   {"lim_vsat_v", p.frontend.limVsat}, {"lim_poles_hz", p.frontend.limPoles},
                   {"latency_s", p.frontend.latency}};
  j["delay"] = {{"code_s", p.delayCode}};
  j["pd"] = {{"curve_phase_ui", p.pd.curvePhase}, {"curve_v", p.pd.curveV}, {"curve_code", p.pd.curveCode},
             {"curve_rd", p.pd.curveRd}, {"curve_cs", p.pd.curveCs}, {"width_s", p.pd.width}, {"t_pg_s", p.pd.tPg},
             {"rd_ohm", p.pd.rd}, {"cs_f", p.pd.cs}, {"kpd_v_per_rad", p.pd.kpd},
             {"update", p.pd.update}};
  j["gmlf"] = {{"gm_a_per_v", p.gmlf.gm}, {"pole_hz", p.gmlf.pole}, {"offset_v", p.gmlf.offset},
               {"droop_v_per_s", p.gmlf.droop}, {"r_ohm", p.gmlf.r}, {"c1_f", p.gmlf.c1}, {"c2_f", p.gmlf.c2}, {"reset_v", p.gmlf.resetV},
               {"fll_v", p.gmlf.fllV}, {"sign", p.gmlf.sign}, {"vctrl_min_v", p.gmlf.vctrlMin},
               {"vctrl_max_v", p.gmlf.vctrlMax}};
  nlohmann::json bands = nlohmann::json::array();
  for (const auto& band : p.ring.bands) bands.push_back({{"band", band.band}, {"vctrl_v", band.vctrl}, {"f_hz", band.f}});
  j["ring"] = {{"bands", bands}, {"stage_jitter_s", p.ring.stageJitter}, {"control_pole_hz", p.ring.controlPole},
               {"control_delay_s", p.ring.controlDelay}};
  j["clock_path"] = {{"t_tap_s", p.clockPath.tTap}, {"t_ckbuf_s", p.clockPath.tCkbuf}, {"t_ap_s", p.clockPath.tAp}};
  j["sampler"] = {{"offset_v", p.sampler.offset}, {"noise_v_rms", p.sampler.noiseRms}};
  return j;
}

std::string folder;

std::string write(const std::string& name, const std::string& text) {
  std::string path = folder + "/" + name;
  std::ofstream(path) << text;
  return path;
}

void testCtle() {
  Params p = synthetic();
  p.frontend.ctleGain = 2;
  p.frontend.limGain = 1e-3;
  p.frontend.limVsat = 1e3;
  p.frontend.limPoles.clear();
  Frontend frontend(p);
  // gain 2 x limiter 1e-3: a step of 1 V settles at 2e-3
  double dt = p.channel.dt, tau = 1 / (2 * M_PI * 1e9), ratio = 1e9 / 250e6;
  std::vector<double> out(4000, 1.0);
  frontend.settle(0);
  frontend.run(out.data(), static_cast<int>(out.size()));
  for (double& value : out) value /= 1e-3;
  // the input ramps over the sample before the step, so the response is the step's from half a sample earlier
  double early = 2 * (ratio + (1 - ratio) * (1 - tau * (1 - std::exp(-dt / tau)) / dt));
  near(out[0], early, 1e-9, "ctle first sample from its zero and pole");
  near(out[0], 2 * ratio, 0.06 * 2 * ratio, "ctle early value is gain x pole / zero");
  int at = static_cast<int>(std::round(tau / dt));
  double wanted = 2 * (1 - (1 - ratio) * std::exp(-(at * dt + dt / 2) / tau));
  near(out[static_cast<std::size_t>(at)], wanted, 2e-3 * wanted, "ctle one time constant after the step");
  near(out.back(), 2, 1e-6, "ctle final value is its gain");
}

void testLimiter() {
  Params p = synthetic();
  Frontend frontend(p);
  near(frontend.limiter(1e-4), 4e-4, 1e-8, "limiter small-signal gain");
  near(frontend.limiter(-10), -0.5, 1e-9, "limiter saturates at -vsat");
  near(frontend.limiter(0.1), 0.5 * std::tanh(0.8), 1e-9, "limiter vsat tanh(gain x / vsat)");
}

void testRing() {
  Params p = synthetic();
  std::vector<double> x = {0.5, 0.7, 0.8, 1.0, 1.3}, y = {400e6, 455e6, 480e6, 522e6, 570e6};
  p.ring.bands[3].vctrl = x;
  p.ring.bands[3].f = y;
  Ring ring(p);
  ring.setScale(1);
  for (std::size_t i = 0; i < x.size(); ++i) near(ring.frequency(3, x[i]), y[i], 1e-3, "ring frequency at its points");
  // scipy.interpolate.CubicSpline (not-a-knot) through the same points
  near(ring.frequency(3, 0.6), 428010928.96174866, 1.0, "ring spline between points 0.6 V");
  near(ring.frequency(3, 0.9), 502273224.0437158, 1.0, "ring spline between points 0.9 V");
  near(ring.frequency(3, 1.2), 555453551.9125683, 1.0, "ring spline between points 1.2 V");
  near(ring.frequency(3, 0.4), 400e6 - 0.1 * 281994535.5191267, 10.0, "ring straight below its points");
  near(ring.frequency(3, 1.5), 570e6 + 0.2 * 140245901.63934392, 10.0, "ring straight above its points");
  near(ring.kvco(5, 0.9), 200e6, 1.0, "ring kvco of a straight band");

  // four points on a cubic: not-a-knot gives the cubic itself
  auto cubic = [](double v) { return 300e6 + 200e6 * v - 50e6 * v * v + 30e6 * v * v * v; };
  p.ring.bands[4].vctrl = {0.4, 0.7, 1.1, 1.4};
  p.ring.bands[4].f.clear();
  for (double v : p.ring.bands[4].vctrl) p.ring.bands[4].f.push_back(cubic(v));
  Ring curved(p);
  near(curved.frequency(4, 0.9), cubic(0.9), 1e-3, "ring four points on a cubic");

  // kvco_scale moves f around the reset point, ring_scale everything
  ring.setKvcoScale(2);
  double reset = 500e6;
  near(ring.frequency(5, 1.0), reset + 2 * 20e6, 1e-3, "kvco_scale doubles the change from reset");
  ring.setScale(1.01);
  near(ring.frequency(5, 0.9), 1.01 * reset, 1e-3, "ring_scale multiplies f");
  near(ring.periodJitter(1), 0.2e-12 * std::sqrt(8.0), 1e-18, "period jitter from eight stage crossings");
}

void testPd() {
  Params p = synthetic();
  DelayLine delay(p);
  PulsePd pd(p, delay);
  auto zeros = pd.zeros(0);
  expect(zeros.size() == 2, "sawtooth has two zeros");
  int stable = 0;
  for (const auto& zero : zeros)
    if (zero.slope * p.gmlf.sign < 0) {
      ++stable;
      near(zero.phase, 0.6, 1e-9, "stable zero of the sawtooth");
      near(zero.slope, 0.3 / 0.9, 1e-9, "slope at the stable zero");
    }
  expect(stable == 1, "one stable zero");
  near(kpdAtStableZero(pd, 0, p.gmlf.sign), 0.3 / 0.9 / (M_PI / 2), 1e-9, "kpd per radian of ring phase");
  near(pd.zeros(0.01)[0].phase < 0.5 ? pd.zeros(0.01)[1].phase : pd.zeros(0.01)[0].phase, 0.6 - 0.01 / (0.3 / 0.9),
       1e-9, "offset moves the zero earlier on a rising curve");

  // restoring range, the weaker side on either side
  Restoring up = pd.restoring(0.1, p.gmlf.sign), down = pd.restoring(-0.1, p.gmlf.sign);
  // the curve's extreme points are 0.14375 V at 1/32 UI and -0.147917 V at 5/32 UI
  double high = -0.15 + 0.3 * (1 / 32.0 + 1 - 0.15) / 0.9, low = -0.15 + 0.3 * (5 / 32.0 - 0.15) / 0.9;
  near(up.early, -(low + 0.1), 1e-9, "restoring range early with a positive offset");
  near(up.late, high + 0.1, 1e-9, "restoring range late with a positive offset");
  near(down.early, -(low - 0.1), 1e-9, "restoring range early with a negative offset");
  near(down.late, high - 0.1, 1e-9, "restoring range late with a negative offset");
  expect(up.early < up.late && down.late < down.early, "weaker side follows the offset's sign");
  expect(pd.restoring(0.2, p.gmlf.sign).stable == 0, "an offset beyond the peak leaves no stable zero");

  // a later delay code reads the curve later
  near(pd.codeShift(42), 0.2, 1e-12, "code shift in UI");
  near(pd.target(0.4, 42), pd.curve(0.6), 1e-12, "target at a later code");
  near(pd.target(0.6, 22), pd.curve(0.4), 1e-12, "target at an earlier code");

  // one pulse: V = V0 + (target - V0) u, with the measured u at the curve's fields
  pd.set(0.05);
  pd.pulse(-0.1, 1, 1);
  near(pd.output(), 0.05 + (-0.1 - 0.05) * 0.3, 1e-12, "charge-sampling update");

  // other fields scale the time constant by R_D C_S: 1 - u' = (1 - u)^(R1 C1 / R C)
  pd.set(0.05);
  pd.pulse(-0.1, 2, 3);
  near(pd.output(), 0.05 + (-0.1 - 0.05) * (1 - std::pow(0.7, 3e3 * 75e-15 / (4e3 * 150e-15))), 1e-12,
       "charge-sampling update at other fields");
  near(pd.latency(32), 600e-12 + 320e-12 + 100e-12 + 250e-12, 1e-18, "pulse ends W after t_pg after dly");
}

void testLoopFilter() {
  Params p = synthetic();
  double h = 100e-9, i = -20e-6 * 0.01;
  double tau = 10e3 * 20e-12 * 0.1e-12 / 20.1e-12;

  // without the gm's pole: charge i h on C1 + C2; the voltage across R relaxes towards i R C1 / (C1 + C2)
  // with R (C1 series C2)
  Params fast = p;
  fast.gmlf.pole = {1e18, 1e18, 1e18, 1e18};
  LoopFilter ideal(fast);
  ideal.set(0.9, 0.9);
  ideal.advance(h, LoopFilter::Mode::Track, 0.01, 2);
  double across = i * tau / 0.1e-12 * (1 - std::exp(-h / tau));
  near(ideal.vctrl(), 0.9 + (i * h + 20e-12 * across) / 20.1e-12, 1e-12, "gm step into R + C1 with C2, negative sign");
  near(ideal.vz(), 0.9 + (i * h - 0.1e-12 * across) / 20.1e-12, 1e-12, "C1 takes the charge");

  // the gm's pole: the current reaches 1 - 1/e of its step after 1 / (2 pi f_p), and the filter
  // takes the charge it has delivered, i (h - tau_p (1 - e^(-h / tau_p)))
  LoopFilter filter(p);
  double tauPole = 1 / (2 * M_PI * 150e6);
  filter.set(0.9, 0.9);
  filter.advance(tauPole, LoopFilter::Mode::Track, 0.01, 2);
  near(filter.gmCurrent(), i * (1 - std::exp(-1.0)), 1e-15, "gm current one pole time constant after a step");
  LoopFilter third(p);
  third.set(0.9, 0.9);
  third.advance(1 / (2 * M_PI * 100e6), LoopFilter::Mode::Track, 0.01, 3);
  near(third.gmCurrent(), -30e-6 * 0.01 * (1 - std::exp(-1.0)), 1e-15, "field 3 settles through its own pole");
  LoopFilter lagging(p);
  lagging.set(0.9, 0.9);
  lagging.advance(h, LoopFilter::Mode::Track, 0.01, 2);
  double charge = i * (h - tauPole * (1 - std::exp(-h / tauPole)));
  near(20e-12 * lagging.vz() + 0.1e-12 * lagging.vctrl(), 20.1e-12 * 0.9 + charge, 1e-22, "filter takes the lagged charge");
  lagging.advance(20e-9, LoopFilter::Mode::Hold, 0.01, 2);
  near(lagging.gmCurrent(), 0, 1e-12, "in hold the gm's inputs sit on vcm");

  filter.set(0.9, 0.9);
  filter.advance(10e-6, LoopFilter::Mode::Hold, 0.3, 2);
  near(filter.vctrl(), 0.9 + 20 * 10e-6, 1e-6, "hold: vctrl drifts by the droop alone");

  filter.set(1.2, 1.2);
  filter.advance(200e-9, LoopFilter::Mode::Reset, 0, 2);
  near(filter.vctrl(), 0.9, 1e-12, "lf_rst ties vctrl to reset");
  near(filter.vz(), 0.9 + 0.3 * std::exp(-1.0), 1e-9, "C1 charges to reset through R");

  filter.set(0.9, 0.9);
  filter.advance(1e-6, LoopFilter::Mode::Pump, 0.05, 0);
  expect(filter.vctrl() < 0.9 - 0.0024, "fll_up with sign -1 lowers vctrl by gm fll_v t / C");

  // each gm field carries its own input offset, and the lane's extra offset adds to it
  Params offsets = p;
  offsets.gmlf.offset = {4e-3, 3e-3, 2e-3, 1e-3};
  LoopFilter offset(offsets);
  near(offset.current(LoopFilter::Mode::Track, 0.01, 0), -10e-6 * 0.014, 1e-15, "field 0 takes its own offset");
  near(offset.current(LoopFilter::Mode::Track, 0.01, 3), -30e-6 * 0.011, 1e-15, "field 3 takes its own offset");
  offset.setGmOffset(-1e-3);
  near(offset.inputOffset(2), 1e-3, 1e-15, "extra offset adds to the field's");
}

void testLoop() {
  // hand case: no update pole, no delay, C2 negligible; |L| = K sqrt(1 + (fz/f)^2) / f with K = Kpd gm R Kvco
  LoopSetup loop;
  loop.kpd = 0.2;
  loop.gm = 20e-6;
  loop.r = 10e3;
  loop.c1 = 20e-12;
  loop.c2 = 1e-20;
  loop.kvco = 200e6;
  double k = 8e6, fz = 1 / (2 * M_PI * 10e3 * 20e-12);
  double wanted = std::sqrt((k * k + std::sqrt(k * k * k * k + 4 * k * k * fz * fz)) / 2);
  near(crossover(loop), wanted, 1e-4 * wanted, "crossover of the hand case");
  near(wanted, 8.0391e6, 1e2, "hand case's crossover");
  near(phaseMargin(loop), std::atan(wanted / fz) * 180 / M_PI, 1e-3, "phase margin of the hand case");
  loop.delay = 1e-9;
  near(phaseMargin(loop), std::atan(wanted / fz) * 180 / M_PI - 360 * wanted * 1e-9, 1e-3, "delay takes w t of margin");

  // C2 of the whole node: 120 fF behind 12.4 kohm puts the pole near 107 MHz, C1 in series barely moving it
  LoopSetup node = loop;
  node.r = 12.4e3;
  node.c2 = 120e-15;
  near(filterPole(node), 1 / (2 * M_PI * 12.4e3 * 120e-15) * (1 + 120e-15 / 20e-12), 1, "filter pole of the whole node");
  near(filterPole(node) / 1e6, 107.6, 0.1, "about 108 MHz");

  // a gm pole at 100 MHz takes atan(fc / 100 MHz) at the crossover, which it barely moves
  loop.gmPole = 2 * M_PI * 100e6;
  double fc = crossover(loop);
  near(fc, wanted, 5e-3 * wanted, "gm pole leaves the crossover");
  near(phaseMargin(loop), std::atan(fc / fz) * 180 / M_PI - 360 * fc * 1e-9 - std::atan(fc / 100e6) * 180 / M_PI, 1e-3,
       "gm pole takes atan(f / f_p) of margin");
  near(std::atan(fc / 100e6) * 180 / M_PI, 4.6, 0.1, "about 4.6 degrees at 8 MHz");

  Params p = synthetic();
  p.gmlf.pole = {200e6, 150e6, 120e6, 100e6};
  DelayLine delayLine(p);
  PulsePd pd(p, delayLine);
  Ring ring(p);
  LoopSetup setup = loopSetup(p, ring, pd, 0, 0.9, 2, 1, 1, 32);
  near(setup.gmPole, 2 * M_PI * 120e6, 1e-3, "loop takes the pole of its own gm field");
  near(setup.ringPole, 2 * M_PI * 90e6, 1e-3, "loop takes the ring's control pole");
  LoopSetup without = setup;
  without.ringPole = 0;
  double fcRing = crossover(setup);
  near(phaseMargin(without) - phaseMargin(setup), std::atan(fcRing / 90e6) * 180 / M_PI, 0.2,
       "the ring's control pole takes atan(f / f_p) of margin");

  // an offset beyond the curve's peak on field 0 alone leaves the other fields locking
  p.gmlf.offset = {0.2, 0, 0, 0};
  near(loopSetup(p, ring, pd, 0, 0.9, 2, 1, 1, 32).kpd, kpdAtStableZero(pd, 0, p.gmlf.sign), 1e-12,
       "loop takes the offset of its own gm field");
  bool refused = false;
  try {
    loopSetup(p, ring, pd, 0, 0.9, 0, 1, 1, 32);
  } catch (const std::runtime_error&) {
    refused = true;
  }
  expect(refused, "field 0's offset leaves no stable zero");
}

void testChannel() {
  Params p = synthetic();
  double dt = p.channel.dt;
  std::vector<std::uint8_t> bits(64, 0);
  for (std::size_t k = 32; k < bits.size(); ++k) bits[k] = 1;
  DriverSetup victim;
  victim.pattern = Pattern::explicitBits(bits);
  victim.start = 1e-9;
  victim.ui = p.ui;
  victim.jitterRms = 0;
  Channel channel(p, victim, DriverSetup{}, false);
  std::vector<double> t, v;
  double out[kSamplesPerUi];
  for (int n = 0; n < 80; ++n) {
    channel.padVoltage(n * p.ui, out);
    for (int i = 0; i < kSamplesPerUi; ++i) {
      t.push_back((n * kSamplesPerUi + i) * dt);
      v.push_back(out[i]);
    }
  }
  // flat channel at half amplitude: 0 before the first edge (balanced bits), -0.4 V, then +0.4 V
  near(v[static_cast<std::size_t>(0.5e-9 / dt)], 0, 1e-12, "pads at the pattern mean before bit 0");
  near(v[static_cast<std::size_t>((1e-9 + 10 * p.ui) / dt)], -0.4, 1e-9, "pads on a zero");
  near(v[static_cast<std::size_t>((1e-9 + 40 * p.ui) / dt)], 0.4, 1e-9, "pads on a one");
  double crossing = 0;
  for (std::size_t i = 1; i < v.size(); ++i)
    if (v[i - 1] < 0 && v[i] >= 0) crossing = t[i - 1] + dt * (-v[i - 1]) / (v[i] - v[i - 1]);
  near(crossing, 1e-9 + 32 * p.ui, 0.5e-12, "edge crosses zero at its bit boundary");

  DriverSetup noisy;
  noisy.jitterRms = 3e-12;
  Driver driver(noisy, 0.8);
  double sum = 0, squares = 0;
  const int count = 20000;
  for (int k = 0; k < count; ++k) {
    double moved = driver.boundary(k) - (noisy.start + k * noisy.ui);
    sum += moved;
    squares += moved * moved;
  }
  near(std::sqrt(squares / count - sum * sum / count / count), 3e-12, 0.15e-12, "driver jitter rms");
}

// Brute-force superposition against the channel's own: a lossy pulse with a constant offset, as an
// inverse FFT's wrapped tail leaves, a NEXT lobe pair, random bits and 3 ps of jitter
void testSuperposition() {
  Params p = synthetic();
  double dt = p.channel.dt, ui = p.ui;
  auto smoothStep = [&](double x) {
    double main = 0.8 / (1 + std::exp(-(x - 8 * ui) / (0.6 * ui)));
    double tail = x > 8 * ui ? 0.2 * (1 - std::exp(-(x - 8 * ui) / (15 * ui))) : 0.0;
    return main + tail;
  };
  int count = 200 * kSamplesPerUi;
  p.channel.thru.assign(static_cast<std::size_t>(count), 0.0);
  p.channel.next.assign(static_cast<std::size_t>(count), 0.0);
  for (int i = 0; i < count; ++i) {
    double x = i * dt;
    p.channel.thru[static_cast<std::size_t>(i)] = smoothStep(x) - smoothStep(x - ui) + 1e-4;
    p.channel.next[static_cast<std::size_t>(i)] = 0.01 * (std::exp(-std::pow((x - 0.3 * ui) / (0.1 * ui), 2)) -
                                                         std::exp(-std::pow((x - 1.3 * ui) / (0.1 * ui), 2)));
  }
  LaneOptions options;
  DriverSetup victim = victimDriver(p, options), aggressor = aggressorDriver(p, options);
  Channel channel(p, victim, aggressor, true);
  Driver victimCopy(victim, 0.8), aggressorCopy(aggressor, 0.8);

  auto reference = [&](const std::vector<double>& pulse, const Driver& driver, double t) {
    // samples joined by straight lines, the first one reached from zero a sample earlier
    auto pulseAt = [&](double x) {
      if (x <= -dt) return 0.0;
      if (x < 0) return pulse[0] * (1 + x / dt);
      double position = x / dt;
      auto index = static_cast<std::size_t>(position);
      if (index + 1 >= pulse.size()) return 0.0;
      return pulse[index] + (pulse[index + 1] - pulse[index]) * (position - static_cast<double>(index));
    };
    double settled = 0;
    for (double value : pulse) settled += value / kSamplesPerUi;
    auto step = [&](double x) {
      if (x >= static_cast<double>(pulse.size()) * dt) return settled;
      double sum = 0;
      for (double y = x; y > -dt; y -= ui) sum += pulseAt(y);
      return sum;
    };
    double sum = driver.level(-1) * settled;
    for (long long k = 0; driver.boundary(k) - 37.5e-12 < t + dt; ++k)
      sum += (driver.level(k) - driver.level(k - 1)) * step(t - driver.boundary(k) + 37.5e-12);
    return sum;
  };

  double worst = 0, out[kSamplesPerUi];
  for (int n = 0; n < 320; ++n) {
    channel.padVoltage(n * ui, out);
    if (n < 250) continue;
    for (int i = 0; i < kSamplesPerUi; i += 3) {
      double t = n * ui + i * dt;
      double wanted = reference(p.channel.thru, victimCopy, t) + reference(p.channel.next, aggressorCopy, t);
      worst = std::max(worst, std::abs(out[i] - wanted));
    }
  }
  // spans read at their ends may leave up to 0.2 mV an edge
  near(worst, 0, 0.5e-3, "channel against brute-force superposition");
}

void testDigital() {
  Controls c = Controls::unpack(0x1u | 0x2au << 4 | 2u << 10 | 3u << 12 | 1u << 14 | 1u << 16 | 1u << 18 | 1u << 20);
  expect(c.band == 1 && c.dly == 42 && c.rd == 2 && c.cs == 3 && c.gm == 1, "control fields by bit position");
  expect(c.pdEn && !c.fllUp && c.fllDn && !c.lfRst && c.rstb, "control flags by bit position");
  expect(Controls::unpack(c.pack()).pack() == c.pack(), "controls pack and unpack");

  Deserialiser des;
  for (int bit : {1, 0, 0, 0, 0, 0, 1, 1}) des.push(bit);
  expect(des.launch(true) == 0xc1, "d8 bit 0 earliest");
  for (int i = 0; i < 8; ++i) des.push(1);
  expect(des.launch(false) == 0, "d8 zero while rstb is low");

  Params p = synthetic();
  CommonMode cm(p);
  cm.start(0.2, 0);
  near(cm.level(0.8e-3), 1.2 - 1.0 * std::exp(-1.0), 1e-12, "common mode one tau after start");
  expect(!cm.passes(0.3e-3) && cm.passes(3e-3), "ctle passes once the common mode is above its minimum");
}

void testParams() {
  nlohmann::json j = toJson(synthetic());
  std::string good = write("test_good.json", j.dump());
  bool loaded = true;
  try {
    loadParams(good);
  } catch (const std::exception& error) {
    loaded = false;
    std::printf("%s\n", error.what());
  }
  expect(loaded, "synthetic parameters load");

  auto broken = [&](const std::string& name, const std::function<void(nlohmann::json&)>& change, const std::string& key) {
    nlohmann::json copy = j;
    change(copy);
    std::string path = write("test_" + name + ".json", copy.dump());
    throwsNaming([&] { loadParams(path); }, key, "params " + name + " names " + key);
  };
  broken("missing", [](nlohmann::json& k) { k["gmlf"].erase("c2_f"); }, "gmlf.c2_f");
  broken("garbled", [](nlohmann::json& k) { k["pd"]["width_s"] = "250p"; }, "pd.width_s");
  broken("length", [](nlohmann::json& k) { k["delay"]["code_s"].erase(0); }, "delay.code_s");
  broken("bands", [](nlohmann::json& k) { k["ring"]["bands"][3].erase("f_hz"); }, "ring.bands[3].f_hz");
  broken("ring_pole", [](nlohmann::json& k) { k["ring"].erase("control_pole_hz"); }, "ring.control_pole_hz");
  broken("ring_delay", [](nlohmann::json& k) { k["ring"]["control_delay_s"] = -1e-9; }, "ring.control_delay_s");
  broken("sign", [](nlohmann::json& k) { k["gmlf"]["sign"] = 0; }, "gmlf.sign");
  broken("pole", [](nlohmann::json& k) { k["gmlf"]["pole_hz"][1] = -150e6; }, "gmlf.pole_hz");
  broken("poles", [](nlohmann::json& k) { k["gmlf"]["pole_hz"].erase(3); }, "gmlf.pole_hz");
  broken("offset", [](nlohmann::json& k) { k["gmlf"]["offset_v"] = 0.001; }, "gmlf.offset_v");
  broken("offsets", [](nlohmann::json& k) { k["gmlf"]["offset_v"].erase(0); }, "gmlf.offset_v");
  // Python's json module writes NaN and Infinity as bare words
  for (const char* word : {"NaN", "-Infinity"}) {
    std::string text = j.dump();
    std::string key = "\"lim_gain\":4.0";
    auto at = text.find(key);
    expect(at != std::string::npos, "lim_gain written as expected");
    if (at == std::string::npos) continue;
    text.replace(at, key.size(), std::string("\"lim_gain\":") + word);
    std::string path = write("test_infinite.json", text);
    throwsNaming([&] { loadParams(path); }, "frontend.lim_gain is not finite", std::string("params ") + word + " names the key");
  }
  std::string truncated = write("test_truncated.json", j.dump().substr(0, 100));
  throwsNaming([&] { loadParams(truncated); }, "not JSON", "truncated file is not JSON");
}

void testLane() {
  Params p = synthetic();
  LaneOptions options;
  options.ppm = 0;
  options.aggressor = false;
  options.ringNoise = false;
  Lane lane(p, options);
  Controls controls;
  controls.band = 5;
  controls.dly = 40;
  controls.pdEn = true;
  controls.lfRst = false;
  controls.rstb = true;
  lane.setControls(controls);
  lane.lockTo(0.9);
  lane.runFor(2000 * p.ui);
  lane.resetCounts();
  lane.runFor(5000 * p.ui);
  expect(lane.bitsCompared() >= 4864 && lane.bitErrors() == 0, "locked lane on a flat channel makes no errors");
  near(lane.phaseError(), 0, 0.05, "locked lane sits at the stable zero");
  lane.resetCounts();
  expect(std::isnan(lane.phaseError()), "no phase error before a crossing is counted");
  near(lane.ringFrequency(), 500e6, 500e6 * 1e-4, "locked ring at a quarter of the data rate");
}

// Decisions of PRBS7 named after bits 128.. with a lag of 5, which becomes 6 (a repeated bit) from
// decision `slip` on; no slip with slip < 0
ErrorCounter countWithSlip(long long slip, long long decisions) {
  Pattern pattern = Pattern::prbs(7);
  ErrorCounter counter;
  unsigned __int128 sent = 0;
  for (long long k = 0; k < 128; ++k) sent = sent << 1 | static_cast<unsigned __int128>(pattern.bit(k));
  for (long long i = 0; i < decisions; ++i) {
    long long k = 128 + i;
    sent = sent << 1 | static_cast<unsigned __int128>(pattern.bit(k));
    int lag = slip >= 0 && i >= slip ? 6 : 5;
    counter.add(pattern.bit(k - lag), sent);
  }
  return counter;
}

void testErrorCounter() {
  const long long block = ErrorCounter::kBlock;
  ErrorCounter clean = countWithSlip(-1, 8 * block);
  expect(clean.bits() == 8 * block && clean.errors() == 0, "no slip, no errors");
  for (long long slip : {2 * block, 2 * block + 3, 2 * block + block / 2, 3 * block - 2}) {
    ErrorCounter slipped = countWithSlip(slip, 8 * block);
    expect(slipped.bits() == 8 * block && slipped.errors() > 0, "slip at decision " + std::to_string(slip) + " counted",
           "errors " + std::to_string(slipped.errors()));
  }
  ErrorCounter late = countWithSlip(-1, 8 * block);
  late.reset();
  expect(late.bits() == 0 && late.errors() == 0, "reset clears the count");

  // lags 0 and 127 are the same bit of PRBS7, so either may be held without a slip
  Pattern pattern = Pattern::prbs(7);
  ErrorCounter aligned;
  unsigned __int128 sent = 0;
  for (long long k = 0; k < 128 + 4 * block; ++k) {
    sent = sent << 1 | static_cast<unsigned __int128>(pattern.bit(k));
    if (k >= 128) aligned.add(pattern.bit(k), sent);
  }
  expect(aligned.errors() == 0, "lag 0 held over PRBS7's period");
}

void testDpi() {
  std::string path = write("test_dpi.json", toJson(synthetic()).dump());
  expect(rxm_init(path.c_str(), "seed=1 ppm=0 bogus") != 0, "rxm_init refuses a word without a value");
  expect(rxm_init(path.c_str(), "seed=1 ppm=0 cm_start_v=0") == 0, "rxm_init on good parameters");
  svBitVecVal controls[1] = {Controls{3, 0, 1, 1, 2, false, false, false, true, false}.pack()};
  svBitVecVal result[2] = {0, 0};
  for (int i = 0; i < 1000; ++i) rxm_step(controls, result);
  double f = 500e6 * std::pow(1.03, 2);
  double period = static_cast<double>((result[0] >> 8) & 0xffffff) + static_cast<double>(result[1] & 0xffffff);
  near(period, 2 / f * 1e15, 2 / f * 1e15 * 0.01, "clk250 period is two ring periods, in fs");
  expect((result[0] & 0xff) == 0 && (result[1] >> 24) == 0, "d8 and the top byte zero in reset");
  near(rxm_read(0), 1000 * 2 / f, 1000 * 2 / f * 0.01, "time after 1000 steps");
  near(rxm_read(1), 0.9, 1e-12, "vctrl at reset");
  near(rxm_read(6), f, 1e-3, "ring frequency in band 3 at reset");
}

}  // namespace

int main(int, char** argv) {
  std::string self = argv[0];
  auto slash = self.rfind('/');
  folder = slash == std::string::npos ? "." : self.substr(0, slash);

  testCtle();
  testLimiter();
  testRing();
  testPd();
  testLoopFilter();
  testLoop();
  testChannel();
  testSuperposition();
  testDigital();
  testParams();
  testLane();
  testErrorCounter();
  testDpi();
  std::printf("%d passed, %d failed\n", passed, failed);
  return failed == 0 ? 0 : 1;
}
