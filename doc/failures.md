# Design failures

Each entry is a failure met while designing, its cause and the fix now in the design. The figures
come from the block's own benches run on the schematic (transistors with estimated wire loads) at
the corner named, through `tools/simdeck` or `signoff sim`, unless an entry says otherwise.

Some entries name commits that are not in the repository. A session's machine was shut down
before its work landed: its commits c18418f (the delay line's output stage), d5b3491 and b6306ff
(parameters, band table and the pdoffset phases) came back as uncommitted changes, which landed as
6fc5fc4 and dc69ec1. Its detector attempts 4 to 6 stood on branches only
(2ebeaab, 390a3a3, 3afc405, 139d635), and those were lost with the machine: their figures stand as
recorded below, but their layout scripts and netlists are not in the repository.

## Channel

- **Swapped link ports.** The cascade put the free port in the wrong place because
  `skrf.network.connect_s` keeps it where the connected port was. The reordering was removed and a
  port-order test guards it.
- **Loss-network fit at 323 % error.** The cable's 6 ns of delay wrapped the phase on the fitting
  grid. The T line's delay is now taken out before the phase is unwrapped.
- **Bridged-T fits 2.5 % off.** The T line's delay had been fixed at the 30 GHz phase delay, and a
  loss network cannot add delay without adding loss. The delay is now fitted together with the
  network (0.28 % on the traces, 0.47 % on each cable network up to 5 GHz).
- **"timestep too small" near 1 ns.** ngspice's T lines stalled with a PRBS driver. Every T line
  now has rel=10, and 300 ns of the link runs in about 10 s.
- **Incomplete coupling warnings.** Coupling only adjacent legs left ngspice warning on every
  breakout section. Explicit zero couplings for the non-adjacent legs remove the warnings.
- **Pads pulled to 0.47 V.** The fitted bridged-T loss networks carry a DC shunt of about 5 kOhm
  (Z0 squared over R0), and the 100 nF coupling capacitors first sat ahead of the receive trace's
  network, which then set the pads' common mode and starved the CTLE. The capacitors now sit after
  the last loss network, at the end of the receive trace, so only the termination's divider sets the
  common mode.

## Front end

- **CTLE input pair too narrow.** At w=20 and 1 mA the pair needed 0.92 V of Vgs (body effect),
  leaving the tails near 0.25 V at the 1.2 V pad common mode. The pair is now w=40, and the tails
  keep 0.29 V against a Vdsat of 0.22 V at ss.
- **CTLE over-peaked.** Rs 400 Ohm with Cs 1.25 pF gave 13.7 dB at ss, peaking at 2.5 GHz. The zero
  moved down (Rs 280 Ohm, Cs 2.9 pF), giving 11.9 to 12.2 dB over corners.
- **Silent measure.** `meas ... when ctle=ctle_max` printed 0 instead of failing, because the exact
  maximum is never crossed. The bench now measures the rising crossing 0.01 dB below it.
- **Limiter gain short.** The first cut gave 11 dB. Wider pairs (w=24, nf=4) give 14.4 to 16.1 dB.
- **Limiter output wire counted twice.** lim carried its own 25 fF output wire while the top level
  adds the 29 fF spine. The top level now owns the wires between blocks.

## Delay line

- **Too few stages.** The first cut had 13 stages with five load units each. At code 63 one-bit
  edges moved 70 to 105 ps at tt and pulses were lost at ss, because each stage's time constant was
  too long for a 500 ps bit. The line now has 16 stages with at most four units each.
- **Gain below one.** A low-current trial (60 uA, 3.1 kOhm, pair w=1) lost swing along the line
  (173 to 93 mV in three stages). The pair is now w=4 with a 220 mV swing a side.
- **Code line too slow.** The c5 driver was too weak for its 64 caps, so code 32 was measured
  before it settled and read 17 ps short. The drivers are now sized to their lines and the code
  changes 1 ns ahead of each window.
- **BSIM4 fatal error at ff.** An nfet with w=6, nf=2, l=0.15 stopped at -40 C with "u0 not
  positive". Parallel w=1.5 devices (m=4) replace it.
- **Time step stalls.** Periodic PULSE and PWL sources stopped the delay bench with "timestep too
  small" near 65 ns. Behavioural ramp sources, which set no breakpoints, replace them.
- **Edge pairing.** An early measurement paired each output edge with the last input edge before
  it, which fails once the delay exceeds the edge spacing. Output edges are now paired in order
  after each window's first input edge.
- **Output too small and slow for the detector.** The old output stage (100 uA into 3 kOhm under a
  1.3 kOhm head) gave 555 mVppd against the limiter's 1.4 Vppd, with 20-80 % edges of 94 ps at tt
  code 0 against 58 ps. The stage is now 300 uA into 2.33 kOhm, which sets the limiter's 1.4 Vppd
  and 1.45 V common mode without a head resistor.
- **One pre-driver was not enough.** With a single 100 uA pre-driver the new output stage still
  had 134 ps edges at tt code 63, because the last delay stage's 0.44 Vppd edge is 190 ps long
  there and neither stage switched fully. More current in the pre-driver or the output stage
  changed little. A 100 uA gain stage with a wide pair (w=8) and a 200 uA pre-driver with 1.2 Vppd
  now steepen the edge before the output stage.
- **Wide output pair slower.** From an ideal input the output stage's edges were 39, 48 and 69 ps
  at pair widths 4, 8 and 16 um, so its own drain and overlap caps dominate. The pair is w=6.
- **BSIM4 fatal error at ff, again.** An output pair of w=6, nf=2, l=0.15 stopped at ff with
  "Pclm is not positive". The pair is one finger.
- **Edges still slow at code 63.** Into the detector as wired in the lane the output now swings
  within 6 % and sits within 0.02 V of the limiter's common mode at tt, ss and ff, codes 0, 32
  and 63. Its edges are 1.14 to 1.23 times the limiter's at codes 0 and 32 and 1.32 to 1.44 times
  at code 63 (schematic, c18418f, a deck in build/ with the limiter, the line and the detector as
  the lane wires them and ideal ring phases). A cross-coupled pair on the gain stage gained about
  7 ps and was left out, because its loop gain is near one at tt. Not mended. The line draws 1.85
  to 1.95 mA.
- **Density shift at ss code 63 comes from the stages.** With the new output the detector's zero
  moves at most 0.028 UI at tt and 0.033 UI at ff, against 0.062 and 0.046 before. At ss code 63 it
  has a stable zero again, but the zero still moves 0.067 UI there, 0.038 UI at the trained code 37
  and 0.015 UI at code 0 (schematic, `signoff sim signoff/lane.toml pd_dly --corner tt`, ss and ff
  on c18418f). The line itself shifts a one-bit edge by 62.5 ps against a long run
  at ss code 63 (bench delay, pulse_shift63_ps), because sixteen slow stages in a row lose
  bandwidth. In a trial with 100 uA, 2.2 kOhm cells that shift fell to 13.8 ps at ss, but the
  range at ff fell to 0.85 UI and the line drew 2.27 to 2.38 mA, so the stages need more units
  or stages to keep 1 UI at ff. Not mended.
- **Less memory in the line does not meet the detector's row (attempt 3, not kept).** A line of
  nineteen 100 µA stages on 2.2 kΩ (pair w=4, 63 pfet units of w=0.5 l=1.1 in stages of three or four)
  cut the one-bit shift at code 63 from 62.5 to 16.3 ps at ss (5.2 at tt, 1.5 at ff), with range
  1.456, 1.236 and 1.030 UI and steps of at most 14.1 ps at ss, tt and ff, and drew 2.59 to 2.70 mA
  (bench delay, schematic, on branch commit 91022d1, not landed). Through it the detector's zero
  moved 0.034, 0.045 and 0.033 UI at ss, tt and ff (worst of codes 0, trained and 63; bench pd_dly,
  schematic, trained codes from the committed parameters), against 0.067, 0.028 and 0.033 with the
  committed line. At tt code 0 the new line shifts a one-bit edge by only 0.25 ps, yet the zero
  moves 0.045 UI there against 0.0006 with the old line, because the zero landed at 0.225 UI of the
  ring's phase instead of 0.167. A diagnostic (next note) showed that difference to be the bench's
  sweep, not the line or the detector. Other variants: re-squaring gain stages inside the line
  restore swing but not timing (the shift builds up at about 2.3 ps a stage at ss code 63, so 34.7
  and 32.7 ps with one or two); a peaking stage after the line brought ss code 63 to 2.7 ps but put
  the step at code 32 at 28.75 ps against 25, and with 18 stages in front it over-corrected code 0.
  The line was not changed, because its figures through bench pd_dly could not be told from the
  bench's own error.
- **The density sweep leaves gaps round the zero (bench pd and bench pd_dly, not mended).** The
  benches place each of their six phase segments at a programmed delay, taking the ring's period as
  measured once over two periods. The ring runs free on a fixed control voltage, and the detector on
  its taps pulls its period by -0.54 to +0.38 % from segment to segment, so the data drifts against
  the ring by up to 0.1 UI a segment. Equal steps of 1/6 UI land 0.06 to 0.28 UI apart, and where the
  largest gap falls depends on the delay ahead of the detector. When it straddles a zero, the linear
  interpolation crosses up to 0.39 UI of a curve with a knee, and the zero moves by up to about 0.03
  UI. At tt with ideal delays ahead of bench pd's detector (schematic, copies of the bench on 175bc05,
  outside CI) the reported shift ran from 0.0024 to 0.0379 UI as the delay went from 0 to 3 UI, while
  the pooled points of all runs, fitted within 0.06 UI of each zero, give 0.012 UI with 0.9 mV rms
  residual. The committed line's 0.0006 at tt code 0 and the trial line's 0.045 are both the sweep:
  an ideal delay of 1.456 UI (the committed line's delay at code 0) gives 0.0066 and one of 1.398 UI
  (the trial's) 0.0379. Twelve segments narrow the spread (0.013 to 0.016 UI at tt over the same
  delays) but still skip the zero at some delays. A sweep that places its points by the phase it
  measures in each segment and brackets each zero closely is not built, so every figure of bench pd
  and bench pd_dly carries up to about 0.03 UI of the sweep's error.

## Sampler and deserialiser

- **Sampler hysteresis of 17.8 mV.** A NAND set-reset latch sat directly on the StrongARM's
  outputs, and its state-dependent input load made the sampler favour its last decision. Inverter
  buffers now sit between the latch nodes and the output stage.
- **Hysteresis of 3 to 4.5 mV.** PMOS pull-ups on q driven straight from the latch nodes loaded them
  through their Miller capacitance, again depending on the stored state. Buffered NMOS pull-downs
  with a cross-coupled hold pair replace them.
- **480 ps clock-to-q.** A buffered NOR set-reset latch was slow through its stacked PMOS. It was
  replaced by the pull-down latch.
- **Offset rms near 11.5 mV.** With input 6/0.15 and latch 3/0.15 the pair had little gain at its
  1.5 V common mode. Longer, larger devices (l=0.2) bring it to about 8 mV rms.
- **q launched on clk250 rising.** A polarity slip in the first deserialiser draft, found before
  simulation. The output register is now clocked from the divider's inverse.
- **Hold of 168 ps on d2.** The clock driver for eight flops had a 2/1 first stage, 210 ps from ck4
  to the inner clock. Stronger 4/2 first stages give 130 ps and a 244 ps hold.
- **Redirection in .control.** `let x = a + (b > c)` wrote a file named after the vector, because
  `>` redirects there. The benches use `gt` and `lt`.

## Behavioural lane

- **CTLE stand-in stuck at its rail.** ngspice pastes a brace expression into a B source without
  outer parentheses, so `{fpole0/fzero - 1}*V(high)` lost its grouping. Multi-term brace
  expressions in B sources are now parenthesised.
- **Parse error.** Subcircuit parameters named `limit` and `sign` collide with ngspice's built-in
  functions. They were renamed.
- **"Timestep too small" at a data edge.** Ideal lines with the default `rel` crowded breakpoints
  together. Every line now has rel=10.
- **Runs at 55 CPU-s per 100 ns.** A 2 ps maximum step and B-source flops were the cause. The
  stand-in deserialiser is XSPICE logic and the step is 5 ps.
- **False pulses in the measurement.** The step from the pattern mean to the first bit, and
  crosstalk before the data arrives, made pulses that were counted as data. Pulses of the wrong
  width are dropped, and the data's arrival is found by amplitude.

## Detector and loop filter

- **gmlf pair in triode.** gm came out at 4 uA/V instead of 10, because long PMOS diode loads
  (|Vt| near 1 V at l >= 0.5) took the headroom. Short PMOS with a cascode bias that tracks Vt fixed
  it.
- **gmlf output current moved with vctrl.** The short PMOS mirrors have low output resistance, so
  the output moved by 0.5 uA over the vctrl range. Cascodes (l=0.35) bring it to 0.1 uA.
- **Taps could not drive the sampling path.** The taps' 5.8 kOhm load in series with R_D made the
  sampling time constant much longer than the pulse. Source followers now drive the switches, which
  moved pdp and pdn to about 0.5 V, so gmlf now has a PMOS input pair.
- **Window lagged the sampled crossing by 250 to 450 ps.** A slow CML AND, a slow converter and a
  weak driver into four gates were the causes. Limiting window taps, a merged AND-converter, a
  larger NOR and a pole on the sampled taps bring every path within 60 ps.
- **No pulse came out.** A CML XOR lost swing at its OR and the converter swallowed 250 ps
  pulses. The XOR now sits after the conversion to CMOS.
- **XNOR stuck at 1 V.** It could not charge four path gates. A two-inverter buffer drives them.
- **Pulses of 405 and 253 ps for rising and falling data.** The XNOR took one converter's true and
  inverted outputs, which differ by an inverter. Each polarity now has its own converter (240 ps
  both ways).
- **Replica tracked poorly.** At 0.3 scale on a quarter-scale bias, W was 0.47 UI at tt and 0.35 UI
  at ss. At 0.25 scale, matching the bias, W is 0.54, 0.49 and 0.52 UI at tt, ss and ff.
- **Pulse generator memory (open).** The pulse centre moves 21, 12 and 39 ps between one-bit and
  five-bit runs at tt, ss and ff, which gives a density shift of 0.050 UI at ff.
- **Bench phase drift.** A data UI taken from the ring's period before data drifted 0.1 UI per
  segment. The bench now measures the UI after the first data segment and uses measured phases.
- **Bench settling.** At density 0.25, C_S could not settle across the unstable zero in one segment.
  Density 0.75 now runs first, and the 0.25 sweep starts just after the 0.75 curve's drop.

## Ring and clock buffers

- **vctrl device in the tail.** With vctrl on a device in series with the tail, the tail node sat
  at 0.47 V and vctrl moved only about 0.1 mA a cell. A separate vctrl-to-current branch now feeds
  the tail reference.
- **Kvco near 560 MHz/V.** The reference is now split into a fixed part and a vctrl part with a
  longer degeneration resistor, giving about 210 MHz/V. A knee remains near the bottom of the range
  (135 MHz/V at ff).
- **ckbuf load sensitivity.** Small drivers moved the edge by 8.7 ps for 10 fF of load. Drivers of
  12/27 um bring that to about 4 ps.
- **ckbuf delay of 387 ps.** Wire loads slowed the small first inverters. Larger first inverters and
  pre-drivers give 290 ps.
- **Short characterisation windows.** Windows under two periods failed at low frequency. Crossings
  are now counted in both directions.
- **Interpolation error of 1 %.** Three vctrl levels were too few. Four levels with a cubic spline
  are within 0.09 % at mid range.
- **Band steps that switch off several caps.** They settled with 0.25 to 0.39 % error. Such steps
  now wait 4 ns longer.
- **Floating plates of off band caps.** The plates swung 0.45 V below ground and their junctions
  pumped them slowly, so the frequency crept 0.18 % over 270 ns and came back 0.1 % off after a band
  round trip. Every off lower plate is now tied to its own top plate by a minimum-length PMOS keeper,
  on while its band bit is low, so it follows the output with no DC across the cap. The ring bench's
  return and drift after a band change went from 0.104 % and 0.029 % to under its resolution at tt
  (ss and ff alike). The keepers' gates load the outputs, so the ring runs 1.8 % slower (488.7 MHz
  at band 5 and 0.93 V, tt).
- **Replica W at 0.405 UI at ss.** Holding the pulse generator's off gate caps at vdd lost the
  floating plate's inverted-channel load. Narrower gate caps and a larger fixed MIM bring the two
  cells' delay within 0.2 % of the old cells at tt (+1.2 % at ss, -3 % at ff).
- **Slow band steps with keepers.** A cap switching on kicks the outputs' common mode down about 85
  mV, and the tail bias settles in about 2 ns, so a one-transient table with 7 ns steps read up to
  1.3 % off a fixed-band run, and 0.1 % needs about 10 ns a step (6 CPU-minutes). The table is now a
  stepped survey of every band at mid vctrl, then four vctrl levels with the chosen band fixed from
  the start; the other bands take the chosen band's curve scaled by the survey (about 1 %).
- **Noise deck failed.** The .noise input source needs an `ac` value, and vectors of the operating
  point are gone after .noise, so they are echoed first.
- **Ring frequency 7 % off the estimate.** The detector loads the ring less than the 15 fF tap
  estimate. The characterisation now loads the ring with the whole detector.

## Lane bench

- **Ring 6 to 7 % faster in the lane than its characterisation said.** The characterisation
  stepped band and vctrl in one run, and a band cap switched off mid-run keeps its floating plate's
  history, which changes its load. At band 3 and 0.744 V the stepped table read 481 MHz, while a run
  with the band fixed from the start, as in the lane, gave 512.6 MHz. The lane bench now looks at
  four bands at mid vctrl, then steps vctrl alone in the two bands that bracket 500 MHz, each band
  fixed from the start. The handed vctrl then lands within 0.05 % of 500 MHz.
- **Data arrival taken from crosstalk.** The aggressor's near-end crosstalk toggles the limiter
  before the victim's data arrives, so the first crossing at the sampler inputs came 7 ns early and
  the detector steered the ring on crosstalk. Arrival is now found from the pads' swing (20 mV), and
  the aggressor starts as the victim's data reaches the pads.
- **Lane at 4 CPU-seconds a bit.** A 4 ps maximum step and the default solver were the cause. A
  10 ps step with KLU gives about 1.6 s a bit on 1019 transistors.
- **No slipping levels at ff.** Only band 15 reaches 500 MHz at ff, and 500 MHz +-4 % fell outside
  its characterised points. The slipping levels now come from the band's local Kvco, since those
  runs measure their own frequency.
- **No single stable zero at ss.** In the slipping runs at ss the detector's output sat 25 to 40 mV
  positive, so the slow run showed two rising crossings and the fast run none, and the lane at ss
  stopped there. The cause was the measurement. At ss one pulse moves C_S only 13 % of the way to
  its target, so held values read in a 4 % slip trail the phase by about half a UI and flatten the
  curve to its mean (+30 mV). The detector characterisation now fits the per-pulse update from a slow
  and a fast slip together and solves the settled curve, which has one stable zero at ss (bench
  model's characterisation, schematic). The curve is lopsided there (+140 mV against -85 mV), because
  each window's centre moves against its sampled crossing with the corner (+14 ps at ss, -23 ps at
  tt, -52 ps at ff). The start-code search has gone.
- **Two stable zeros in a slipping run.** With about four crossings a bin, noise near a weak slope
  crossed zero twice and the start-code search stopped, in one run outside signoff. The search now
  keeps the rising crossing whose rise over two bins either side is clearly the largest, and still
  fails where none stands out.
- **Runs outside signoff 0.6 % off.** signoff starts ngspice with the kit's compatibility mode
  (ngbehavior=hsa, as the kit's own spinit asks), and runs outside it had none, so the ring ran
  0.6 % faster there. `tools/simdeck` and the lane bench outside signoff now use the same start-up
  file (tools/spiceinit).

## Detector and loop-filter characterisation

- **Detector curve deck at 232 CPU-seconds.** A 10 ps step, the samplers in the deck and two 96-bit
  sweeps. A 25 ps step, the samplers as their measured input capacitance and two 55-bit sweeps bring
  it to about 60 s.
- **Peaks blunted by 40 % and two stable zeros at ss and ff.** Averaging the slow and fast sweeps'
  held values blunts the curve, and inverting each pulse's update alone amplifies noise where the
  update is small. The curve is now the least-squares solution over both sweeps with light smoothing.
- **gm off by up to 7 %.** 50 ns input steps had not settled the mirrors (about 100 ns). The gmlf
  deck and bench now step every 250 ns.
- **gmlf DC sweeps at 160 CPU-seconds.** Hundreds of Newton iterations a point with gmin stepping. One
  transient with stepped inputs and ramped outputs replaced them.
- **Model updated C_S too fast.** 1 - exp(-W / R_D C_S) gives 0.58 a pulse at tt, while the detector
  moves 0.26 to 0.32 (the switches' and followers' resistance add to R_D). The characterisation now
  hands the measured update (`pd.update`) to the model.

## Model characterisation

- **Ring table without its detector load.** The ring's characterisation looked for the detector in
  the netlist's own text, and a netlist of `.include` lines has none, so the table missed the
  detector's load and the ring ran 6.7 % fast at the picked point. Outside signoff the
  characterisation now writes a flat netlist, as signoff does.
- **Front-end deck at 48 to 70 CPU-seconds.** The whole delay line as the limiter's load forced gmin
  stepping at every operating point, and a PWL point every 5 ps was a breakpoint each. The limiter now
  sees the delay line's first stages, the PWL has 20 ps points and the deck runs under KLU (13 to 24 s).
- **Pulse check from the wrong level.** ngspice took the source's DC value, not its first PWL point,
  for the operating point. The check pattern now starts at 0 V at the pads.
- **Aperture sweep missed the flip.** The data crossing at the sampler pins lags the source edge by
  about 18 ps. The fine sweep is now aimed from the coarse run's offsets, one centre per edge direction.
- **Detector fit at ss stopped at its lower bound.** At ss the per-pulse update's misfit is flat
  near 0.1, the lower end of its search, and the fit refused it. The search now starts at 0.05 and
  finds 0.15 at ss, where the settled curve has one stable zero.

## Logic and model

- **No reset edge under Verilator.** Verilator starts every variable at 0 with no edge, so the
  reset synchroniser never fired the asynchronous resets. The bench builds with --x-initial-edge.
- **ERRCNT counted the switch to the final code.** ALIGN now settles 64 words at the chosen code
  before RUN.
- **Model stalled in its fast path.** Rounding put the next clk250 edge back on the current phase,
  and the step returned empty half-periods. The model counts clk250 edges as integers.
- **Model eye labels off by one bit.** Instants near a driver boundary flipped between two bits, and
  12 of 256 bits carried the wrong sent bit. Bits are now labelled against the mean sampling phase.
- **Model at 23 us a UI.** Every channel edge was summed sample by sample. The tail is kept as a
  staircase, far edges are anchored every 4 UI and tanh is tabled; a brute-force superposition test
  guards the result (0.3 mV worst).
- **NaN in params named no key.** Python's json writes NaN and Infinity, which nlohmann rejects
  without a key. They are marked before parsing, so the error names the key.
- **ff alignment 5 codes off the eye centre.** A placeholder EYEW of 40 codes for every band put the
  cut run's code at 54 against the model's best 59 at ff, where the eye is 48 codes wide. EYEW and gm
  now come from the model at each corner (tools/make_band_table.py).
- **No loss of lock from a data-rate step.** A 2 % data step beyond the loop's pull-in leaves the ring
  where it was, so the count stays at 1280 and lol is never set. The case now makes the ring stop
  following vctrl and step 3 %, as a stuck loop filter would.
- **Model counted half the bits wrong at ff.** The model compared each decision with the sent
  pattern at the best of 64 lags, half a PRBS7 period, and its smoothed sampling phase gains whole UI
  while the ring runs far off the data rate during the band search. The lags now cover 128 bits.
- **Bench not relinked after a model change.** Verilator's own make does not relink for a newer
  model library, so the bench ran an old model. The bench's make rule removes the binary first.

## AMI library

- **A garbled params file passed as a good Init.** pyibis-ami ignores the return values of AMI_Init
  and AMI_GetWave. Init's message now starts with "error:", GetWave sets an error status and returns
  NaN, and rxlane/ami.py checks both.
- **AMI_Close never ran.** pyibis-ami holds the memory handle as a character pointer and tests it as
  a string. The handle now starts with a tag that ends in a zero byte.
- **Output shifted by the front end's latency.** The latency (13 ps) is shorter than one sample, so
  a true-time output needed pad samples of the next call. The output is interpolated from samples
  already produced, and a test compares the AMI waveform with rxmodel eye within 20 mV.
- **Clock times repeated over several GetWave calls.** pyibis-ami's getWave appends each call's
  whole clock buffer, so rxlane/ami.py runs GetWave in one call (the waveform does not depend on the
  call length, which a test checks).

## Corners

- **Pulse-generator memory at ff.** The replica cells' symmetric loads did not finish their swing
  in one bit (an output still 0.25 V low one bit after a transition at ff), so a cell's next crossing
  came 18 to 35 ps early and the pulse centre moved 51 ps between one-bit and long runs. Every
  pd_dcell now has a weak cross-coupled pfet pair and nfet clamps that complete the swing inside the
  bit. Tried and dropped: pull-ups driven from each cell's input (worse at ff), the pair alone
  (55 to 37 ps) and the clamps alone (about 30 ps).
- **XNOR polarity skew.** The AOI22's shared pull-up node started rising-data pulses up to 43 ps
  later than falling-data pulses at ss. Each pull-up is now its own series pair.
- **No pulse through the delay line.** With the buffer cell XD0 removed, the converters took din
  directly. Bench pd drives the detector from the limiter (1.26 Vppd), where that worked, but in the
  lane din is the delay line's output at 0.55 Vppd, which does not switch a converter: the
  characterisation found no pulse, and a pulse-generator deck driven through the delay line gave
  0.09 UI pulses. XD0 is back. Its memory goes with the pair and clamps of every replica cell.
- **Cross-coupled pair too strong at ss.** With a 1.2 um fixed MIM and a 1.5 um pair, the ss pulse
  was 0.70 UI with a 65 ps spread, because the ss lock point has a lower vctrl, so the replica tail
  is weaker and the pair dominates. The MIM is gone and the pair is 0.7 um. The replica still leaves
  ss about 0.06 UI above ff, a ratio that larger band caps did not change, so the pair's width places
  ss and ff on either side of 0.5 UI.
- **ss at -40 C outside every band.** Band 0 reached only 442 MHz at 0.7 VDD at ss_cold. The colder
  PMOS loads widen the swing that the replica bias sets (vbp 0.49 V against 0.69 V at tt), and the
  high resistor corner lowers the reference current, so the ring ran 22 % slower than at ss and
  125 C. The fixed load went from 84 to 25 fF and the band caps up 1.5 times. A first re-sizing
  (cload 4.3, cband 2.7) left ff at 5.9 % of margin, because the larger switches' and keepers'
  junctions add to band 0's load.
- **CTLE peaking and limiter gain at the crossed corners.** Both follow transistor gm times poly
  resistance, and the CML tails mirror the host's fixed 50 uA, so nothing tracks the resistors. At
  the locked corners the two errors cancel, at the crossings they add (peaking 9.4 to 15.2 dB,
  limiter gain down to 8.9 dB). A bias whose gm tracks 1/R is the fix. Not made yet.
- **Sampler resolve time at the slow corners.** 299 ps at ss_cold and 285 ps at ss against 250 ps,
  mostly in the output buffer and the set-reset latch. Tail w=12 (305 ps), latch pull-ups w=5
  (294 ps) and buffer pfets w=6 (295 ps) each failed to recover 50 ps, so the sampler is unchanged.
- **Front-end deck's channel include.** It was relative to tools/simdeck's run folder, which signoff
  could not resolve. The deck now includes $ROOT/channel/channel.sp, which simdeck fills in.
- **gm offset under mismatch.** The pair had separate 10 uA tails at 20 uA/V, so 1 uA of tail
  mismatch read as 50 mV at the input (sigma 34 to 48 mV), and one of ten samples at tt left no
  restoring range. Most of it came from the minimum-length pfet mirror, the rest from 1 um2 tails and
  mirrors. Only side 2 now reaches the output, through one nfet mirror less a third tail, with long
  tails and a wider pair: sigma 9 mV. Growing the old devices first lagged the gm 35 degrees at
  10 MHz with its pfet mirror in triode, and a cascode bias lengthened with its partner starved the
  nfet mirror at ss; XB5 now carries twice XB4's current.
- **pdoffset bench's aim.** The ring's first period after its .ic ran up to 0.4 % off, so the trough
  phase drifted 0.05 UI; the .ic now comes from the settled tt waveform and the period from the last
  ring period. A look-back past the previous stop landed the aim 0.4 UI off after a large shift. At
  the curve's minimum one pulse in four pulled the other way under mismatch, so the trough is read
  at 0.23 UI. The first 2 UI after a phase change carry a fast settling mode and are left out.
- **Drift after training.** A delay line biased from a copy of the ring's bias tracks to 8 ps at ss,
  but a cell at the ring's current density takes about 150 ps and single bits shift 144 to 211 ps,
  because the ring's cells swing about 1 V. Wider loads are faster but lose the tracking (98 ps
  spread). A quarter-scale bias copy spread 60 ps. The delay line's own temperature coefficient is
  about 18 %, half of it from its resistor loads. Not landed.
- **Mixed-version runs.** signoff reads lane/ at the start of each corner, so an edit made during a
  run leaks into its later corners. Runs that compare corners are made from a snapshot of the tree.
- **Faults alone run the whole specification.** `signoff run --only faults` first runs every row on
  a clean copy, lane and model benches included, so faults are judged in the full run.
## Planted loop-filter fault no longer caught by jitter tolerance

- **The row it was planted against passed.** With C2 drawn at C1's size the loop keeps 5.8 degrees of
  phase margin at ss, but in the fresh-clone CI run of 5d202dd the patched lane trained to the same
  codes as the unpatched one (band 3, code 32, vctrl 0.808 V) and its jitter tolerance at 4 MHz was
  0.445 UIpp against the row's 0.25 (0.660 unpatched), so jtol_4mhz did not fail and signoff's
  faults check failed. The earlier CI runs caught it there. The jitter tolerance at 4 MHz is not the
  figure that C2 sets; the loop's phase margin is. The fault is now expected to fail
  loop_phase_margin (at least 50 degrees), which the same run measured at 5.8 degrees at ss.
- **C2 at C1's size stopped the model lane from locking, which signoff does not count as caught.**
  Judged by loop_phase_margin, the 20 pF C2 left the loop so close to unstable that rx_logic on the
  model never reached RUN at tt, so bench model gave no figure there, and signoff's faults check
  failed with the row in error rather than failed (fresh-clone CI run of 7f1ab9e). The planted C2
  is now 22 x 22 um, about 1 pF, whose pole sits near the crossover: on the faster-update detector
  the model lane trains at every corner with 0 errors and the margin falls to 28.2, 26.5 and 39.8
  degrees at tt, ss and ff (signoff sim of bench model on a patched copy, outside CI). A 12 x 12 um
  C2 left ff at 52.9 degrees.

## Planted model fault (search for a slip that moves a model row)
- **Slips that stop the training.** On the model at ss, the CTLE's first pole at a fifth, the zero ten times higher, gm six times, loop-filter R at a thirtieth and C1 at a twentieth each stop the training before RUN, which the fault check counts as a crash. The pass-to-crash window of each is narrow; gm and Kvco only fail jitter tolerance between about four and five and a half times, which no drawn gm slip reaches (1.4 and 3 times).
- **C2 drawn at C1's size.** The filter's second pole falls from about 105 MHz to 1.1 MHz at ss, and the loop loses lock on the delay-code step that ends alignment (jitter tolerance 0, 427,230 errors in 1,014,530 bits). This is the planted fault tests/faults/gmlf_c2_oversized.patch; the design keeps C2 at 7 x 7 um.
- **Jitter tolerance ran at the default gm field.** The bench passed band, code and vctrl to `rxmodel jtol` but not the trained gm, rd and cs, so tolerance always ran at gm field 2. It now gets the codes that the training found.
## Loop phase margin (model)
- **Margin 26.5 degrees at ss once the gm's pole is counted.** The model's C_S update pole, scaled from R_D and C_S fields 1 and 1, and the gm's own lag (a pole at 66 to 282 MHz, set by the nfet mirror's gates) cost most of it. LOOP now resets to R_D field 3 and C_S field 0, the band table picks gm field 0, R1 is 11.8 kohm and C2 53 fF.
- **The update pole was scaled, not measured.** The detector was characterised at fields 1 and 1 and the other fields scaled by R_D C_S, which left out the sampling switch and the tap follower. Characterised at LOOP's own fields the update pole is 33 MHz at tt and 19 MHz at ss, not 64 and 34, and the margins fall to 51.7, 43.8 and 49.9 degrees at tt, ss and ff (bench model; listed in signoff/pending). The detector is now characterised at LOOP's reset fields.
- **The gm's lag looks like a delay.** Its magnitude barely drops by 30 MHz while its phase lags, so a -3 dB point does not describe it. The characterisation fits one pole to the phase lag from 1 to 30 MHz (`gmlf.pole_hz`).
- **The model's C2 leaves out the vctrl load.** The ring's, detector's and gm's inputs and the wire bring the node to about 120 fF against the 53 fF capacitor; counted by hand this costs another 2.5 to 3 degrees.
- **Crossover over 12 MHz at ff** (12.03 MHz) once the update was measured at LOOP's fields, because Kpd rose; R1 went from 12.4 to 11.8 kohm.
- **Crossover under 8 MHz at ss** (7.88 MHz) once the window decode was rebuilt and the curve placed by its closed loop, because Kpd at ss fell to 0.335 V/rad; R1 went back to 12.4 kohm, which gives 9.91, 8.22 and 10.31 MHz at tt, ss and ff (`rxmodel loop` on the parameters now in tests/cases, outside CI).
- **Logic bench bring-up at ff took a wrapped code for a miss.** With 64 codes spanning more than a UI, the logic settled at code 4 while the model's best code was 60, one UI away and the same eye position. The bench now also accepts a code within 0.06 UI of an eye centre.
- **The ring's control node was left out of the loop (design review T2).** A 10 mV vctrl step on an ideal source, with the ring on the lane's loads at the lane's band and vctrl, moves the ring's frequency after a lag that a pole and a delay describe to 0.02 ps rms: 104 MHz and 536 ps at tt, 71 MHz and 694 ps at ss, and about 0.8 ns of delay at ff (step decks outside CI on the cells and headers of the fresh-clone CI run of c1aa3f3). The pole is nb, which carries every tail's gate on one diode, and the delay is mostly pg, the vctrl mirror's gate node. With them the margins on that run's parameters fall from 51.3, 43.5 and 50.5 to 43.7, 35.1 and 48.1 degrees (`rxmodel loop`, outside CI). The ring's characterisation now measures both, and the model's loop and ring carry them.
- **The pulse generator's replica scaled with the short mirrors broke the characterisation.** Scaling pd_dbias and pd_dcell to the ring's new 0.25 um mirrors at a quarter width put the replica's diode at 0.625 um and its pfets at 0.5 um, where narrow-width effects cut their current. The pulse grew to about 0.7 ns, neighbouring pulses merged, and pdchar stopped on a missing event at tt and ss (bench model outside CI). The replica was left at 0.5 um with the ring reverted.
- **Short mirrors at nb and pg (loop margin attempt 3, not in the lane).** The ring's tail mirror at 0.25 um (diode 2.5 um, tails 30 um, replica 3.75 um) and the vctrl mirror at 2/0.25 um move the ss pole to 244 MHz with 381 ps of delay. They also raise the ring's current by about 6 % and lower Kvco by 14 %, so the lane's operating points move. In bench model (outside CI) tt reached 54.8 degrees, but its crossover fell to 7.91 MHz against 8. At ss the band search took band 4 at 0.966 V, where the pulse is 228 ps wide and the update pole 13.9 MHz, so the margin fell to 28.3 degrees. The ring was left as it was. A stronger tap follower (twice the width and current) raised the per-pulse update at ss from 0.21 to 0.31, but it also flattened the curve's negative lobe from -74 to -45 mV and its slope from 0.235 to 0.159 V/rad (pd characterisation outside CI), so it was not kept either.
- **Crossover low at every corner once the delay line swings like the limiter.** With the new output stage the detector's curve through the delay line is nearer its curve from the limiter, and Kpd at the trained codes fell at tt from 0.368 to 0.256 V/rad and rose at ss from 0.126 to 0.146, so at gm field 0 the loop crossed over at 6.33, 3.80 and 5.29 MHz with 55.7, 60.6 and 63.5 degrees at tt, ss and ff (bench model, schematic, on the delay line of c18418f, outside CI). The band table's rule then took gm fields 1, 3 and 1, which gave 9.53, 10.18 and 8.11 MHz but 41.5, 25.5 and 56.0 degrees (`rxmodel loop` on that run's parameters). Each gm step adds about 2.5 MHz and costs 9 to 15 degrees, because the loop delay (about 4 ns) and the update pole (26 to 52 MHz) dominate the phase at crossover. The table now takes the gm field of the highest crossover whose margin is at least 50 degrees (tt 0, ss 1, ff 1), and the crossover at tt and ss stays listed.
- **C_S or R_D alone updates too slowly (loop crossover attempt 4).** Without the fixed 60 fF C_S,
  or with a wider R_D branch at field 3, the detector moved C_S by at most 0.57 of the way in one
  pulse at ss (0.28 before), about 48 degrees at 8 MHz in the model: the tap followers' output
  resistance, not R_D or the switch, sets the update. Variants at ss (rxlane.pdchar, schematic,
  outside CI): XCS0 at 2.5 um square 0.46; no XCS0 0.57; with 8 or 2 um switches 0.53 and 0.51.
  With no fixed C_S (at cs 0 C_S is the gm's inputs and the wiring, about 22 fF) and 160 uA
  followers the update is 0.65, 0.68 and 0.90 at tt, ss and ff, an update pole of 84, 93 and 183 MHz.
  The followers cost about 0.32 mA.
- **C2's MIM cost the margin at ss.** With the 53 fF MIM the C2 pole sat near 108 MHz and left ss at
  49.8 degrees at 8 MHz in the sizing model. The MIM is now about 9 fF, so the whole vctrl node is
  73 to 79 fF and its pole 136 to 211 MHz.
- **gm fields sized on the old Kpd.** The faster update makes the curve steeper at its zero, so the
  first fields crossed over about 20 % high (tt field 1 at 10.5 MHz with 49.0 degrees, ss field 2
  at 10.1 MHz with 44.3). The fields were sized again on bench model's own parameters.
- **tt at the low edge.** With field 1 at 12.0 uA/V tt crossed over at 8.04 MHz. The model's Kpd at
  tt moves between 0.259 and 0.302 V/rad with where the gm's offset puts the zero, because it is the
  slope of the one curve bin that holds the zero. Field 1 is now 12.6 uA/V.
- **The faster update moves the detector's zero and shift.** Bench pd's shift from the limiter rose
  from 0.0074, 0.0014 and 0.0050 to 0.0174, 0.0145 and 0.0282 UI at tt, ss and ff, and through the
  delay line at ff to 0.042 UI at code 53 (bench pd and pd_dly, schematic, outside CI), and bench
  pdoffset's tt phases no longer sat on the curve's flat parts (8 of 10 samples did not settle); its
  tt phases were taken again.
## Constant-gm tails (CTLE and limiter)
- **Beta-multiplier resistor a few hundred ohms.** Its length was chosen for kilohms at the load's 5.73 um width, so each branch ran 130 to 180 uA. Now w 1.41, l 18.8 (about 4.5 kohm, 15 uA).
- **A 1:1 mirror of the reference moved the tails too little** (-33 to +50 % across the crossings); the limiter needs about twice its current at ff_hot_low because its short pair's gm grows more slowly than the square root of the current. The tail mirror takes 1.6 times the branch current less a fixed 0.6 from vbn, and the limiter's loads are 460 ohm.
- **CTLE peaking fell as its current rose** at the hot 1.71 V corners (down to 7.6 dB): the w=100 tails left saturation (0.25 V across against 0.27 V vdsat) and shunted the degeneration. Tails w=300.
- **Limiter tail out of saturation at ss_low_rc, 1.71 V**, found by reading the change: 0.247 V across against 0.283 V vdsat at 2.48 mA. Limiter tails w=300 with the diode doubled.
- **GM_RESET left at field 2** when the band table moved to field 0, so CTRL.manual without a LOOP write gave gm field 2 (27 to 34 degrees of margin). GM_RESET is 0.
## Drift figures on the reworked lane
- **Detector dead at tt, -40 C, 1.71 V.** The window decode's outputs fall only to 0.57 V, so the path gates reach 0.33 to 0.53 V and the sampling switches never turn on. The same failure stops the detector at ss_cold. Not mended yet (signoff/pending).
- **Ring survey read as "no oscillation" at ss and -40 C.** The slow bands cross zero only every 2.9 ns and the 4 ns window held one crossing. The window is 7 ns in an 11 ns step.
- **Ring table refused at ss, -40 C, 1.71 V.** The cubic spline through band 1's sharp knee dipped below its first point. The monotone interpolant stands in where the spline does not rise.
- **Aperture sweep missed the instant at tt, -40 C, 1.89 V** (+17.2 to +17.9 ps against a +-14 ps fine sweep). The fine sweep spans +-20 ps.
## Delay line locked to the ring (third drift attempt, not in the lane)
- **Loop stuck at a rail.** The pfet mirror needed 1.1 to 1.3 V of headroom and left the transconductor's pair in triode; mirror l 0.35, pair l 0.5, 24 kohm mixer loads.
- **Wrong loop sign** on the first try; the transconductor's inputs were swapped.
- **Mixer starved** by tap buffers at a 1.5 V common mode; a 5 kohm head resistor in each buffer.
- **Varactor on the control** slowed every stage to about 90 ps (53 to 57 ps single-bit shift), and the code units still followed the resistor; a pfet beside each load instead.
- **Pfet alone** dropped the swing to about 90 mV at ss; a second tail follows the pfet's current.
- **36 ps of drift at code 32** from the tap buffers' slow edges and an untracked output driver; tracked stages ahead of master and mixer and a tracked driver gave 11.5 ps.
## Crossed corners: detector
- **Windows closed at ss_cold.** pd_andc's output node with both inputs high is charged only by twice the tail current less the third tail's, through cold weak pfets, so it reaches 1.01 V and no path gate fires. A narrower third tail opens the windows (650 ps at w 2.5). Not mended yet.
- **Windows late at ss_low_rc by 51.5 ps, early at ff_high_rc by about 100 ps.** The window path is transistor delay while the taps' lag comes from MIM caps and poly loads, so the two do not track across the crossings.
- **The window gates stayed too slow cold at low supply (design review T6).** With one input high, pd_andc's tails sank more than its mirror gave, so its node y fell to 0.1 to 0.35 V and then could not climb the 0.65 V to its inverter's threshold within a quarter period at ss_cold (peak 1.03 V). Mirror sizes traded current for capacitance, and a lower tap common mode changed nothing. The windows are now four CML-to-CMOS converters and four NAND2 gates, every edge from a converter's falling internal node: one stable zero at every crossing in bench pd (`doc/crossed_corners.md`, Window decode rebuilt).
## Detector driven through the delay line
- **Density shift over the row when bench pd drives the detector as the lane does.** Through the delay line at code 32 the zero moves 0.039, 0.016 and 0.054 UI at tt, ss and ff (old limiter; 0.033 UI at tt with the constant-gm limiter), against 0.010, 0.001 and 0.008 UI with the limiter driving the detector directly. The detector sees the delay line's slower 0.55 Vppd edges, and the line adds its own pattern dependence (about 0.012 UI). Bench pd still drives from the limiter and the miss is listed in signoff/pending; not mended yet.
- **Decode at -40 C and 1.71 V, first attempt (not in the lane).** The window taps sit near VDD (1.04 to 1.72 V) and pd_andc's diode-connected pfet load needs 1.1 to 1.3 V when cold, so its mirror node sits at 0.45 to 0.60 V and the input pair leaves saturation. Mirror loads three times wider and a stronger output pull-up make the gates swing rail to rail when cold, but the windows there are about 0.25 UI late and 0.65 UI wide, the curve stays positive, and the ff window offset moves to -74 ps against +-60. An AC-coupled inverter decode swung rail to rail but spread 245 ps in timing between ss and ff. The taps' common mode is the next thing to move.
## Clock path and pulse start (second drift attempt, not in the lane)
- **Clock-path bench stopped at a data edge** with "timestep too small" under a 5 ps step limit at ss; the limit is 10 ps.
- **XNOR driving the path gates directly** gave 310 ps pulses that merged at ss and 125 C, because its pull-up stack is weak; one inverter after it.
- **Pulses then 176 to 197 ps** from unbalanced pull-up and pull-down; XNOR pfets 6 to 10 um gave 253 to 259 ps.
- **Fewer pulse-generator stages** cut the sum's spread only from 146 to 128 ps and raised the density shift at ss to 0.030 UI, because the converter left in the path carries most of the supply drift.
- **Clock buffer without its pre-driver** drifted more (36 against 19 ps) and its phase spacing error reached 8.4 ps against 8.
- **Converter tails on the replica cells' bias** moved W by 46 ps between conditions.
- **Replica ramp capacitor of about 150 fF** left ramps of only 0.15 V and the windows never opened; a smaller capacitor.
- **Clock-buffer replica ahead of the taps** (the attempt's best, 45 ps of spread) tripled the density shift at ss to 0.044 UI, added 1.5 mA, and at ff its tap delay wraps past the characterisation's 1 ns search.

## Link budget

- **Bathtub floor near 1e-15.** The first bathtub had a flat floor across the open eye at tt and
  ss. The noise kernel was convolved through an FFT, whose rounding leaves about 1e-17 in every bin.
  It is now a direct convolution. The figures at 1e-12 did not change, only the plot.
- **Aggressor offset chosen at the pulse peak.** The NEXT bit offset was first picked to be worst at
  the pulse peak, but the eye then opened widest at another phase, where NEXT closed 21 mV at ff
  against 48 mV possible. The offset is now the one that closes the best opening most over every
  phase, and NEXT closes 32 to 51 mV at the eye centre.

## IBIS sweeps

- **Pad DC sweep past 300 s.** With the limiter's whole fan-out in the deck (four samplers in
  precharge and the delay line at code 0), every point of the DC sweep fell into gmin stepping, and
  tt and ff ran past 300 s. The sweep deck now leaves the limiter's outputs at their wire loads. It
  runs in about 7 s at tt, and the pad figures match the term bench with its whole load (200.4 fF
  and 49.87 Ω at tt). Which part of the fan-out stalls the sweep was not isolated.
- **Resistance read refused at ss.** The [POWER Clamp] table is referenced to each column's own
  VDD, so at 1.71 V and 1.89 V its pin range is offset by 90 mV from the [GND Clamp] range, and the
  read stopped. It now uses only the pin voltages that both tables cover.

## Detector layout

- **Resistor chains failed LVS.** The long resistors were drawn as chains of segments shortened to
  make up for their extra heads, but netgen compares the merged series length. The segments now
  stand in `lane/pd.sp` too, 0.6 µm (tap loads) and 1.1 µm (bias) short of an even split, and
  simulate within 0.02 % of the single resistors they replace.
- **First layout gave no pulses.** Rows of one device type, with every terminal routed through the
  channels, put 40 to 75 fF on the replica cells' outputs and 11 to 17 fF on the window gates'
  mirror nodes. pulse_b stayed high and the windows never fell below 1.5 V. The rows now mix
  device types, supply terminals go straight to the tap rails, nets inside a row run on a met1 band
  and resistors sit beside their devices.
- **Pulse 0.93 UI wide.** a2 ran down three rows to the CML-to-CMOS converters. Reordering the
  replica rows and moving pd_dbias out of that row brought the pulse to 0.59 UI at tt.
- **The row judged on the schematic.** With the bench's other blocks listed with an empty layout,
  signoff judged the density row as having no layout. Only pd is listed in `signoff/pd.toml`, and
  the bench's other blocks come in as SPICE includes.
- **Layout fault not planted.** `make layout` printed "Nothing to be done" because `layout/` is a
  folder. The target is phony now.
- **Extracted detector has no stable zero (attempt 1).** The drawn detector is DRC
  and LVS clean but carries 1565 fF of wiring. Its replica-cell outputs, taps, followers and
  pulse_b see 18 to 45 fF against estimates of 2 to 10 fF, so the pulse is 0.59 to 0.79 UI wide
  and the windows lag their sampled crossings by 52 to 120 ps. Bench pd on the extraction finds no
  stable zero at tt and ss and a 0.137 UI shift at ff (signoff run signoff/pd.toml). The schematic
  with its estimates tripled loses its zero too, and 10 and 12 µm lag caps do not restore it.
- **A tighter layout alone is not enough (attempt 2).** Transistors raised to the resistors' heads,
  timing nets on the tracks nearest their row, and the sampling switches moved between their
  followers cut the wiring to 1389 fF: the followers fell from 26 to 5 fF and xp/xn from 40 to 17
  fF, but the replica cells' outputs stayed at 18 to 22 fF and pulse_b at 36 fF. The schematic with
  these extracted capacitances written in (a back-annotated copy, pulse generator deck) starts its
  pulse 973 ps after the data at ss against 610 ps, drops 35 of 89 pulses and spreads the pulse
  width from 0.52 to 0.79 UI. The input buffer took 278 ps and the first converter 315 to 407 ps.
- **The back-annotated copy was optimistic.** Sizing was first done on the schematic with the
  extraction's net capacitances written in, averaged over the instances of each subcircuit. On the
  real extraction the same detector's windows came about 30 ps later and its pulse 0.05 UI wider,
  so at ss a design with a 44 ps lag on the copy had 75 ps and no stable zero. Every later step was
  judged on the extraction itself.
- **Detector sized for its drawn wiring (attempt 3, met on its own, not in the lane).** A
  quarter-scale replica cell has about as much device load as the wiring it now drives, and one
  cell of 0.5 UI left 75 ps of memory after a one-bit run. We scaled the replica cells to three
  quarters of the ring's widths (band caps at 1.5 times), put an input buffer of the same core
  without band caps in front, and widened the converters (pair 2.25 µm, tail 18 µm, mirror 2 µm,
  inverters 2.5 times), the window gates (pair and mirror 3 µm, tails 7.5 µm, output inverter
  2/4 µm) and the pulse buffers (3 and 10). On the extraction the pulse was then 0.54 to 0.57 UI
  and its centre moved 4 to 11 ps with run length, but the windows lagged by +22, +75 and -25 ps
  at tt, ss and ff and ss had no stable zero: the window path's CMOS gates slow down at ss far more
  than the taps' RC lag does, and stronger path gates did not move ss. Window taps at 1.5 times
  the current with two thirds of the load (rl 8.7, wt 15) and 8 µm lag caps put the windows at
  -18, +31 and -66 ps. With band caps at 1.25 times and the followers' tails doubled, the zero
  moves 0.004, 0.022 and 0.009 UI at tt, ss and ff (bench pd on the variant's extraction, Kpd
  0.149, 0.099 and 0.186 V/rad). These and the bench model figures below come from copies of
  signoff/pd.toml and signoff/lane.toml pointed at the variant's netlist and layout, run outside CI
  on this tree; the variant is not committed. In the lane's characterisation (bench model on the extraction, detector driven
  through the delay line) that detector's update pole fell from 33 MHz to 13.9 to 16.8 MHz at tt,
  so the loop's phase margin at tt fell to 30 to 37 degrees,
  and at ss its curve through the delay line is five times flatter than at tt (Kpd 0.06 to 0.10
  against 0.37 before), which puts the crossover at 1.5 to 2.5 MHz against 8 to 12. An input
  buffer with a 2.5 µm pair, or a quarter-scale buffer in front of it, drops a pulse at ss. The
  lane therefore still runs the earlier detector on its schematic, and the resized detector waits
  for a faster update (design review T2) and a characterisation through the delay line (T4).
- **Detector drawn for its timing (attempt 4, met on its own, not in the lane).** A floor plan alone
  did not shorten the timing nets: a replica cell's output spans its own row, so a2 stayed at 19 to
  21 fF with its loads beside it. The replica cells went to 2.5 times a quarter of the ring's
  current with the input pair kept, so the wire is about a quarter of each output's load, and the
  pulse buffer became one of the same cells after a quarter-scale buffer left a0 unsettled within a
  bit (pulse centres spread 268 ps, 0.11 UI at tt). The inverter ahead of the last pulse buffer had
  to go to w=2 after pulses merged across one-bit runs, and the converter tails were split in two
  fingers for the latch-up rules. With wire loads estimated from the extraction, the zero moves
  0.0034, 0.0012 and 0.0102 UI at tt, ss and ff on the extraction, W is 0.571, 0.527 and 0.567 UI
  and the windows sit -38 to +49 ps from their crossings except -70 ps at ff (signoff sim
  signoff/pd.toml pd, outside CI, on a branch not committed). It is not kept: it draws 4.19 mA
  against 2.75, the larger tap lag cuts Kpd at tt from 0.204 to 0.133 V/rad so the loop would move,
  window 0 is 12 to 16 ps from the schematic because s4z and s4z_b carry 16.3 and 10.9 fF, and the
  ss figure rests on the tail split alone (0.057 UI without it). The window path is still CMOS
  gates balanced by a lag pole, not like stages, and bench model and bench lane have not run on it.

- **Windows moved by coupling the estimates did not carry (attempt 5, met on its own extraction, not in the tree).** Attempt 4's estimated wire
  loads equalled the extracted totals, yet window 0 came 16 ps later on the extraction than on the
  schematic at tt and 12 ps at ss, and window 2 opened about 38 ps ahead of window 0 at every corner
  (-70 ps at ff, signoff sim of both configurations on commit 2ebeaab). A copy of the extraction with every coupling capacitor on a window converter's
  output moved to ground put window 0 within 2 ps of the schematic. s4z and s4c, the z and the output
  of one converter, shared 4.0 fF on neighbouring tracks and switch in opposite directions, and
  s2z_b and s2c_b shared 2.8 fF. In attempt 5 the channel packer keeps the outputs of one tap's converters off
  neighbouring tracks, the estimates carry the coupling between those outputs as capacitors between
  the nets, and gate caps on s4z_b (2 µm), s2z (1 µm) and s2z_b (0.6 µm) bring windows 2, 3 and 1
  toward window 0. The schematic's pulse was also 9 to 11 ps narrower than the extraction's because
  every pulse converter had the same estimates while those after a2 carry up to 1 fF more on y and
  z, and the window converters counted their z wire twice. Each converter has its own estimates there.
  Loading every light edge up to the heaviest put the windows 41 to 59 ps late at ss, where the zero
  moved 0.13 UI, and taps with rs 12 and 9.3 µm lag caps lost the stable zero at ss, so neither is
  kept. Kpd and current are as in attempt 4, and the window path is still CMOS gates balanced by a
  lag pole. The schematic's zero moves 0.040 UI at ss, against 0.026 on the extraction, so the
  lane's row holds only once lane.toml simulates the extracted detector.

  | net | extracted, attempt 4 (fF) | extracted, attempt 5 (fF) | estimate, attempt 5 (fF) |
  |---|---|---|---|
  | s4z | 16.3, 5.0 to its family | 15.9, 4.4 | 16.5 |
  | s4z_b | 10.9, 2.6 | 12.1, 2.4 | 12.0 |
  | s2z | 11.0, 2.5 | 11.5, 2.4 | 11.5 |
  | s2z_b | 13.5, 4.7 | 13.2, 3.5 | 13.0 |
  | s4c | 12.8, 6.2 | 12.8, 6.1 | 12.5 |
  | s4c_b | 10.3, 3.1 | 9.9, 3.3 | 10.0 |
  | s2c | 16.3, 4.8 | 17.1, 4.7 | 17.5 |
  | s2c_b | 14.2, 4.9 | 14.7, 4.3 | 14.5 |
  | pulse_b | 37.2 | 38.3 | 38.5 |
  | da_z, da_bz | 4.7 | 4.7 | 1 before, now 4.5 |
  | db_z, db_bz | 5.1, 5.6 | 5.1, 5.6 | 1 before, now 5, 5.5 |

  The family is the four outputs of one tap's converters, and the estimate includes its coupling
  capacitors. On the extraction (signoff run signoff/pd.toml on commit 390a3a3, outside CI) the zero
  moves 0.0012, 0.0258 and 0.0009 UI at tt, ss and ff with one stable zero, and DRC, LVS and the
  planted fault pass. Attempt 5 is not in the tree, because its curve through the delay line at ss loses its early side
  in bench model (next note).

  | corner | W, extraction (UI) | W, schematic (UI) | windows, extraction (ps) | windows, schematic (ps) | Kpd, extraction (V/rad) | current (mA) |
  |---|---|---|---|---|---|---|
  | tt | 0.573 | 0.564 | +3.0, -10.4, -15.7, -13.1 | -4.0, -15.8, -17.0, -13.8 | 0.131 | 4.20 |
  | ss | 0.531 | 0.521 | +50.9, +39.4, +39.0, +38.4 | +42.6, +32.1, +35.0, +34.3 | 0.091 | 3.69 |
  | ff | 0.570 | 0.558 | -29.5, -43.5, -49.3, -43.9 | -34.0, -49.0, -50.4, -43.6 | 0.183 | 4.69 |

  Extraction figures come from signoff sim signoff/pd.toml pd and schematic figures from signoff sim
  signoff/lane.toml pd, at each corner on commit 390a3a3, outside CI.
- **Early side of the curve lost at ss through the delay line (attempt 6, not mended).** On attempt 5's
  extraction, bench model at ss left 4.4 mV of restoring range on the curve's early side, against 20 mV
  wanted (`signoff sim signoff/lane.toml model --corner ss` on 3afc405). The delay line is not the whole cause. Through it at the trained code 37 bench pd_dly gives
  the limiter's figures (zero shift 0.025 UI, Kpd 0.094 V/rad, windows +40 to +50 ps, W 0.53 UI), and
  only code 63 loses the stable zero (`signoff sim signoff/lane.toml pd_dly --corner ss` on 3afc405).
  At ss the windows sit about 45 ps late, so a 0.53 UI pulse has only about 70 ps of early side before
  it spills into the previous window, where that path's phase is well past its crossing and samples
  high. That narrow side is then smeared by the pulse generator's own pattern dependence at ss (pulse
  start spread 47 ps and width spread 61 ps at code 0, against 17 and 34 ps at tt) and by the line's
  edge spread (6 ps at code 0, 34 ps at code 32). The sweeps of bench model place each phase with only
  a few pulses, so the early side also moves with the latency ahead of the detector, as the table shows.
  The figures come from pdchar's two slip sweeps and their fit (rxlane.pdchar run_sweep and combine,
  code 32, band 3 at 0.813 V, no gm offset) on attempt 5's extraction at ss, on 3afc405, run from a
  script outside the tree. The ideal delays were a diagnostic between the line and the detector only.

  | ss, detector through the delay line | line edge spread (ps) | early side (mV) |
  |---|---|---|
  | code 0 | 6 | 42.8 |
  | code 0, 368 ps ideal delay after the line | 5 | 22.0 |
  | code 32 | 34 | 11.4 |
  | code 32, 132 ps ideal delay after the line | 32 | 27.7 |
  | code 32, gain stage after a16 degenerated by 2 kOhm and 100 fF | 19 | 13.3 |
  | code 32, schematic detector | 31 | 33.6 |
  | code 32, schematic detector, delay cells at kb=1 | 31 | 46.0 |
  | code 32, extraction, delay cells at kb=1.125 | 33 | 17.6 |
  | code 32, extraction, tap lag plates 9.5 um (edited netlist) | 34 | 11.1 |
  | code 32, extraction, tap lag plates 10.5 um (edited netlist) | 34 | 8.3 |

  The peaking gain stage cut the line's spread but hardly moved the early side, so it was not kept.
  Larger lag plates on the sampled taps move the windows earlier against their crossings, but they
  also filter the sampled phase, so the late side fell from 80 to 52 mV and the early side did not grow.
  A narrower pulse gives the early side more room, but not enough, as the table below shows. With the
  pulse delay cells XD1 and XD2 at kb=1, bench model at ss reached 15.9 mV, while bench pd from the
  limiter moved its zero 0.043 UI at ss, over the 0.03 limit. At kb=1.125 the zero holds at every
  corner, but bench model at ss fell back to 11.9 mV. Neither is kept. The lane and signoff/pd.toml still carry the committed detector, because attempt 5
  fails bench model at ss. The pulse generator's memory at ss (its start and width spread with the pattern) is the
  next thing to mend.

  | delay cells | corner | zero shift (UI) | W (UI) | Kpd, limiter (V/rad) | windows (ps) | early side, bench model (mV) | Kpd, bench model (V/rad) |
  |---|---|---|---|---|---|---|---|
  | kb=1 | tt | 0.0039 | 0.544 | 0.131 | +2.6, -10.6, -16.2, -13.4 | | |
  | kb=1 | ss | 0.0428 | 0.494 | 0.091 | +51.0, +38.8, +38.5, +38.0 | 15.9 | 0.139 |
  | kb=1.125 | tt | 0.0011 | 0.558 | 0.132 | +3.1, -10.9, -16.0, -13.4 | | |
  | kb=1.125 | ss | 0.0248 | 0.512 | 0.092 | +50.5, +38.9, +38.6, +37.9 | 11.9 | 0.137 |
  | kb=1.125 | ff | 0.0020 | 0.551 | 0.169 | -29.6, -44.4, -49.6, -44.0 | | |

  All of these are on the extraction, from `signoff sim signoff/pd.toml pd --corner C` and `signoff sim
  signoff/lane.toml model --corner ss`, for kb=1 on commit 139d635 and for kb=1.125 on its working copy,
  outside CI. DRC and LVS were clean at kb=1 (`signoff run signoff/pd.toml --only drc,lvs`).
- **The lane does not lock on the committed extraction (not mended).** The whole lane on
  transistors at tt, with the detector from its committed extraction and every other block from its
  schematic, was started from the tt codes that training finds. It did not lock: the ring's phase
  walked against the data and bits were wrong, where the detector's schematic from the same start
  made no errors. The cause is the extraction's missing stable zero (above), which leaves the loop
  no point to restore to. The run was outside CI and its deck is not in the repository. The
  documents had described this lane as not simulated, and they now say that it does not lock.
  The lane waits for a detector that meets the density row on its own extraction and through the
  delay line.

## Logic flow

- **No clock tree on clk_word.** CTS skipped it (CTS-0105, "already has clock buffer") and left
  356 sinks on one clkbuf_4, because the tree builder takes a net driven by a clock buffer as
  built. The gate after the divider is a plain buf_4, marked dont_touch.
- **The SDC is rewritten after synthesis.** A clock on a cell added after synthesis cannot be in
  the first read, so the hook that inserts the gate reads the SDC again, and the SDC falls back to
  the divider's output before the gate exists.
- **424 false hold and removal misses** on clk250 to clk_word paths (reset release, gearbox pair),
  worst −2.2 ns. The launching registers never change on the clk250 edge where clk_word rises, but
  STA checked that edge against the divider's latency. A multicycle hold of 1 (`-start`) moves the
  check to the edge that happens.
- **A hold miss that no single corner has.** With both corners loaded in one session, the fast
  corner's hold check used the slow corner's latency up to the divider (−0.69 ns). Slack is judged
  one corner a session.
- **Timing at the band search's clock.** With the band search starting in band 0, clk250 reaches
  690 MHz, and the flow missed setup by 8.1 ns and hold by 0.33 ns. The band search now starts in
  the slowest band (design review T1), and the flow is timed at 137.5 MHz clk_word.
- **Long paths at 137.5 MHz.** Setup still missed by 3.9 ns through the window count, its distance
  from 1280 and the frequency loop's decision, by 1.8 ns through the PRBS7 checker's error count (a
  chain of sixteen 5-bit adders without ABC), and by 1.6 ns through the band search's nearest-band
  and tolerance compares. The distance is registered, the error count is an adder tree and the band
  search decides a cycle later.
- **Slow detailed routing.** Two met1 spacing violations held on for several iterations at 40 %
  utilisation, and detailed routing took 21 minutes on two cores. The core is now at 30 %.
- **The flow's clock assumed an 8 % band step.** The band tables give 14.0 % at ss from band 1 to
  0, and 15.75 % at -40 C, where a cold ss die crosses 500 MHz. The flow now times clk_word at
  144.6 MHz, generated by flow/clock_period.py from the tables and the cold spread.
- **Setup missed by 0.066 ns at 144.6 MHz.** The PRBS7 checker's 16-bit error count ran through four
  levels of full adders (synthesis without ABC) in one clk_word cycle. Its register now holds the
  mismatches' pairs and quads, and the octets and the sum follow a cycle later with the same
  latency. The flow then closed with +0.088 ns setup and +0.179 ns hold (bench flow, outside CI).

## Detector offset bench

- **Two mismatch samples hung in their operating point.** After the detector's long resistors were
  drawn as chains of segments, samples 2 and 7 of bench pdoffset at tt fell into the transient
  operating point after source stepping failed, and ngspice had not finished after 30 minutes
  (fresh-clone CI run on commit 7a3e85c). The deck had gmin stepping turned off to save about 6 s.
  With gmin stepping on, both samples find their operating point, and the ten samples ran in 3
  minutes (signoff sim, tt, 10 samples).
- **Sample 1 hung in its transient operating point under KLU.** With the ring's initial
  conditions, KLU failed dynamic gmin, true gmin and source stepping and sat in its
  pseudo-transient, while a plain operating point converged in 15 s. The deck runs its transient
  under Sparse 1.3, where the sample solves at once and takes 82 s. The phases were not the cause:
  the tt curve's zero is still at 0.479 UI.
- **Samples 2 and 9 did not settle at the trough and peak.** At 0.22 and 0.76 UI the curve falls
  about 300 mV per UI, so a pattern phase error of 0.01 UI moved the window averages 2 to 5 mV. The
  trough and peak now sit at the curve's flattest points, 0.20 and 0.80 UI, and all ten samples
  give a figure, 58.6 mV worst (signoff sim, tt, 10 samples, outside CI).
- **Half the samples unsettled after the delay line's new output.** The first fresh-clone CI run of d5b3491 gave no figure for samples 1, 2, 3, 5 and 9: its output stage adds about 80 ps at tt, so the deck's phases, taken on the old line, sat on the curve's slope. The tt phases moved 0.16 UI earlier give every sample a figure, 68.4 mV worst (`signoff sim signoff/lane.toml pdoffset --corner tt`, outside CI).
- **Eight samples unsettled on the faster-update detector.** With no fixed C_S and 160 uA tap
  followers, bench pdoffset at tt gave a figure for 2 of 10 samples, with its phases taken again on
  the new curve (trough 0.10, zero 0.309, peak 0.65 UI) as with the old. The one-period averages at a
  held phase jumped 0.3 to 1.7 mV rms from period to period, and the cause was the transient's 50 ps
  maximum step, not the detector's ripple: at 10 ps the spread fell to 0.02 to 0.03 mV, and the
  settled values at 50 ps had also been 10 to 13 mV off at the zero (seeds 1, 2 and 5 at 50 ps and
  seeds 1 and 5 at 10 ps, on copies of the deck, schematic, outside CI). The deck now steps at most 10 ps, counts its segments in pattern
  periods (trough 9, zero 8, peak 8) and averages windows of two pattern periods taken from the
  schedule's stops; the 1 mV settle test is unchanged. From 20 to 10 to 7 ps sample 2's zero moved
  28.8, 25.3 and 24.7 mV, so 10 ps is still about 1 to 2 mV from converged. The curve the phases
  were taken from was swept at 50 ps, and bench pd (50 ps) and the detector's characterisation
  (25 ps) may carry the same error; neither was checked. The deck also ran gm field 0 after the band
  table moved tt to field 1; it now runs field 1.

## Logic bench after the slow-first band search

- **cm_settle found no RUN within 9888 µs.** RESET now counts its CMWAIT cycles in band 15, where
  clk_word runs at 56 to 121 MHz, while the case's time-out assumed 125 MHz. The time-out now
  takes 18 ns a clk_word cycle, the slowest that band 15 gives at 0.5·VDD (ss), and the case
  passes.

## Bench hygiene

- **Planted loop-filter fault no longer caught.** Once train_long failed on any error, the faulted
  lane's long run ended in FAIL and a non-zero exit, so bench model at ss stopped before it measured
  jitter tolerance, and jtol_4mhz gave no value instead of failing (fresh-clone CI run of 186c9bd,
  SIGNOFF FAIL). A long run that reaches RUN and ends in FAIL with its error count is now a result,
  and only a run without that verdict stops the bench. The fault fails jtol_4mhz again (fresh-clone
  CI run of c1aa3f3).
- **clk_word row missed in no_band.** The new row on the highest clk_word reads 187.2 MHz against
  137.5 in the no_band case, whose model ring runs 2.5 times fast so that band 15 too is above 500
  MHz. Every other case stays at or below 130.9 MHz. Not mended: no logic can slow a ring that is
  too fast in its slowest band.
- **Bench lane's transient printed no progress under signoff.** signoff's ngspice start-up file sets `norefvalue`, which silences the reference values that the progress lines follow, so a whole run printed the stage lines and then nothing for the whole transient (a bench lane run at ss outside CI, and the first CI run of this change). `unset norefvalue` in the deck does not bring the values back, so a followed run now gets a copy of the start-up file without that line.

## Sampling point and offsets (design review T3, T4)
- **Bench lane compared two different instants.** It timed the transistors at the sampler clock's edge and the model at the decision instant (edge plus aperture), 0.03 to 0.06 UI later. Both are now timed at the edge plus `clock_path.t_ap_s`. With the detector's curve placed through its closed-loop lock point, the two agree within 0.004 UI at tt and 0.009 at ff (fresh-clone CI run of 547fe9f).
- **Three pdoffset mismatch samples give no figure with the rebuilt window decode.** Sample 1's transient operating point does not converge, and samples 2 and 9 move 5 mV between pattern periods at the trough or peak. The deck's phases were taken on the old decode's curve. Finding them again on the new curve is not done; the row is listed.
- **The first CI run of the change ended SIGNOFF FAIL.** The ss lane rows and the pdoffset row failed without pending rows, because their outcome was not known before the run. They were listed from that run's report, and the next run reproduced every figure.

## Lane settling at ss (design review T5)
- **At ss the transistor lane had not settled after 320 bits.** Bench lane now waits for the ring's period over the last 40 periods to come within 200 ppm of 2 ns. At ss it was 225 ppm when the deck's bits ran out, with the detector at +37 mV and vctrl 8.9 mV under the model's hand-off, so nothing was compared (fresh-clone CI run of 8fed58b). The loop's zero at 0.5 MHz takes several hundred ns to move C1 that far. Part of the hand-off error is in the model's ring table: at ss band 3 it gives 500.15 MHz at 0.8137 V, while the same loaded ring held at 0.8137 V on an ideal source runs 503.34 MHz (a run outside CI on that CI run's cells), and a detector switching on 1100 data moved it by less than 1 kHz. The table has four vctrl points a band and a spline between them. The fix is below.
- **Unsettled table points.** The fixed-band runs read each point 7.5 ns after a vctrl step of
  228 mV, while the ring settles through its control pole in about 2.2 ns at ss, so the points
  read 0.14 to 0.26 % low at ss band 3 and the table was 0.3 % low at the trained vctrl. Every
  fixed-band point is now read 15 ns after its step (40 ns for the first), and bench lane adds
  points at the trained vctrl and 6 and 12 mV either side, then trains again. A settled spline
  alone was still 0.06 % off at the trained point.
- **Spline bent at the low end.** Settled points added to an unsettled table gave band 3's spline
  a falling end below its first point. The table is settled throughout now, and a band whose
  spline does not rise throughout stops the bench.
- **Hand-off checked at the wrong node.** The handed vctrl carries the detector's ripple through R,
  so the ring held there read +287 ppm at ss. The check holds the ring at C1's voltage, the mean
  the locked ring runs at, and reads -13, +89 and -76 ppm at ss, tt and ff.
- **The lane's own hand-off figure caught the start-up.** Read from 2 ns, the ring's start at 494
  MHz gave -2714 ppm at ss. It is read from 10 ns to the data's arrival now. At ff vctrl swings
  6 mV from 3 ns, before the data arrives, as the detector starts from unset internal states, so
  the lane's figure there reads -1034 ppm while the ring held at C1's voltage reads -76 ppm. Not
  mended.
- **Settling by phase.** The compare now starts at the first window from 320 bits whose ring phase
  walks less than 0.02 UI over its 256 bits. With the exact hand-off every corner took the first
  window (walk 0.016, 0.004 and 0.009 UI at ss, tt and ff), and ss made 0 errors in 256 bits. The
  deck holds 128 more bits for the search, about 4 minutes a corner (bench lane outside CI).

## Detector through the delay line at the trained code (design review U3)
- **The row was judged 28 codes from the lane.** Bench pd_dly ran code 32 while training found 25,
  37 and 4. It now runs the code rx_logic trains to on the corner's committed model parameters and
  codes 0 and 63 side by side. At ss code 63 the detector has no stable zero, and the worst shifts
  are 0.062 UI at tt (code 63) and 0.046 at ff (code 0). The delay line's output swings about 38 %
  of the limiter's, with 20-80 % edges of 96 to 206 ps against 49 to 68 ps, slowest at code 63
  and at ss. Not mended; the row is listed.

## Loop filter's C2 (design review U2)
- **The model's C2 was the MIM alone.** The whole vctrl node, measured by AC in the lane's wiring
  at the lock band and vctrl, is 120, 129 and 111 fF at tt, ss and ff against the 53 fF MIM, which
  costs 2.3 to 2.7 degrees of phase margin. The model now takes the node's C2.

## Fresh-clone CI run of 09af52d (the drawn-detector issue's first landing)
- **The loop crossed over at 3.29 MHz at ss, unlisted.** With the ring table read settled and exact
  at the trained vctrl, training at ss chose code 36 and 0.809 V where it chose 37 and 0.814 V, and
  the detector's curve through the delay line there has 0.126 V/rad against 0.368 at tt (bench
  model). The run ended SIGNOFF FAIL for the lane. The row was listed from that run's report; the
  delay line's weak output at ss is its cause, as for the detector's density row through the line.
- **Two pending rows did not cover their rows.** Their keys are 32 characters long and were written
  into a 31-character column, so key and reason ran together. The keys are followed by a space now.
