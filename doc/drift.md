# Drift after training

The logic trains the delay code once, at the temperature and supply of the moment, and the lane then
keeps that band and code. The samplers decide t_dly + t_pg + W/2 − t_tap + t_ckbuf + t_ap after a
data crossing, less half a UI (Architecture, section Phase plan), and only W tracks the ring. Every
other term is a gate delay, so when the die warms up or the supply moves, the sampling instant walks
through the eye while the CDR stays locked. The budget is 0.1 UI of movement at fixed band and code
over −40…125 °C and ±5 % VDD at each process corner (Architecture, section Drift after training).

## Method

Each process is characterised at four conditions, its resistors and MIM capacitors following the
process as in the locked corners:

| condition | VDD | temperature |
|---|---|---|
| cold_low | 1.71 V | −40 °C |
| cold_high | 1.89 V | −40 °C |
| hot_low | 1.71 V | 125 °C |
| hot_high | 1.89 V | 125 °C |

The corners sit in their own signoff configuration, run outside CI, one corner at a time on two
workers, with the same block decks that bench model uses:

```
.venv/bin/python benches/drift.py corners            # about 5 min a condition
.venv/bin/python benches/drift.py cases              # about 2 min for all processes
```

A case trains rx_logic on the model at one condition, then locks the model at those codes on another
condition's parameters. The ring re-locks there through the detector, so the case starts it at the
vctrl that gives 500 MHz in the trained band at the run condition. Where that vctrl lies off the
loop filter's range the case is reported as having no band. The samplers' offset from the eye centre
is read from the model's eye at the sampler inputs (the centre of the inner width at 0 V), on the
same bits and driver edges as bench lane. The drift is the run condition's offset less the training
condition's, brought into ±0.5 UI, so a movement past half a UI shows up as its distance to the next
eye. Every ordered pair of conditions of a process is a case, which covers cold to hot, hot to cold
and supply steps at either temperature.

Beside the model's figure each case splits the movement into the terms of the lock sum, read from the
two parameter files: the delay at the trained code, t_pg, W/2, −t_tap, t_ckbuf, t_ap, and the rest
that the detector's curve adds (window decode and the gm's offset), taken from its stable zero. The
sum of the terms is not wrapped. Brought into ±0.5 UI it agrees with the model's drift within 0.035 UI
in every case.

## Results

Model on schematic parameters of commit 284b24c (`benches/drift.py corners`, then `benches/drift.py
cases`), the lane with its re-centred ring bands and the reworked detector and transconductor. Drift
figures are magnitudes in UI. Four conditions stopped in the characterisation (section Conditions not
characterised), so at tt and ss this run covers only the supply step at 125 °C.

| process | conditions characterised | worst drift, model eye | worst movement, terms | worst case |
|---|---|---|---|---|
| tt | hot_low, hot_high | 0.222 | 0.212 | trained hot_high, run hot_low |
| ss | hot_low, hot_high | 0.286 | 0.276 | trained hot_high, run hot_low |
| ff | all four | 0.490 | 0.584 | trained cold_high, run hot_low |

Three of the stops are in the characterisation's own sweeps and not in the lane. We characterised
those conditions again from a copy of the same snapshot in which the ring survey measures over 6 ns
of a 10 ns step (4 ns of 8 ns before) and the aperture's fine sweep spans ±20 ps (±14 ps before),
with nothing else changed. tt_cold_high and ss_cold_high then went through (ss_cold_low stopped
later, at the ring's table), and the cases on all ten conditions (`benches/drift.py cases` on that
set, model on schematic parameters of commit 284b24c) give:

| process | conditions characterised | worst drift, model eye | worst movement, terms | worst case |
|---|---|---|---|---|
| tt | cold_high, hot_low, hot_high | 0.477 | 0.527 | trained cold_high, run hot_low |
| ss | cold_high, hot_low, hot_high | 0.454 | 0.604 | trained cold_high, run hot_low |
| ff | all four | 0.490 | 0.584 | trained cold_high, run hot_low |

Every process is over the budget, by up to five times, and the rework has not moved the drift much.
The worst ss case is the same pair of conditions as on the earlier lane, at 0.454 UI where it was
0.482 UI. There the samplers move 0.54 UI late between −40 °C at 1.89 V and 125 °C at 1.71 V, which
leaves them 0.49 UI from the centre, and the model counts 48 errors in 256 bits. Brought into
±0.5 UI, the terms' sum agrees with the model's drift within 0.016 UI in every case of both runs.

The largest change of each term over the cases of the second run (model on schematic parameters, UI):

| term | tt | ss | ff |
|---|---|---|---|
| delay line at the trained code | 0.370 | 0.442 | 0.374 |
| t_pg, pulse generator | 0.224 | 0.249 | 0.236 |
| t_ckbuf, clock buffer | 0.086 | 0.109 | 0.138 |
| t_tap | 0.067 | 0.063 | 0.069 |
| W/2 | 0.017 | 0.039 | 0.044 |
| t_ap | 0.019 | 0.020 | 0.022 |
| detector curve rest | 0.039 | 0.019 | 0.074 |

Against the earlier lane, the ss and ff terms are within 0.015 UI except the ff curve rest, which
grew from 0.052 to 0.074 UI. The tt delay line, t_pg and t_tap terms are larger only because tt now
has a cold condition. In the first run, without cold_high, they are 0.015, 0.113 and 0.002 UI.

The delay line is the largest term whenever the temperature changes. Its CML stages carry
res_high_po loads on a fixed tail current, so their delay follows R·C: at ss and code 32 it grows
from 1004 ps at −40 °C to 1188 ps at 125 °C (1.89 V), 18 %, the same as on the earlier lane, whose
delay line was not changed. It hardly moves with the supply (−0.01 UI at ss, 125 °C). The pulse
generator's and the clock buffer's CMOS stages move with both, and mostly with the supply: from 1.71
to 1.89 V at 125 °C, t_pg falls 72 ps at ss and t_ckbuf 55 ps.

To see what the delay line alone can win, we ran the cases again with each process's delay table
held at its hot_low values at every condition (`cases --hold-delay hot_low`, on both sets), as a
delay line that tracks the UI perfectly would give. The worst drift then falls to 0.207 (tt), 0.267
(ss) and 0.315 UI (ff) on both sets, and at tt and ss the worst case becomes the supply step at
125 °C. Without the delay line's and the clock buffer's terms, the others still sum to 0.122, 0.165
and 0.184 UI on all ten conditions, mostly t_pg. Meeting 0.1 UI therefore needs all three paths to
track: the delay line, the clock buffer and the detector's pulse generator.

## Transistor check

We ran the worst ss case once on transistors: the lane at the ss corner (1.71 V, 125 °C, which is the
hot_low condition) with the codes that rx_logic found on the cold_high model of the second run (band
3, delay code 20, gm 1, rd 1, cs 1), starting from the model's hand-off at the run condition as bench
lane does (`benches/drift.py transistor`, schematic of commit 284b24c, 320 bits settled and 256
compared).

| figure | transistors | model |
|---|---|---|
| samplers' offset from the eye centre, run at hot_low | +0.447 UI | −0.487 UI |
| drift from the training condition | +0.480 UI | −0.454 UI |
| errors in 256 bits | 53 | 48 |
| samplers' offset at the training condition | not run | −0.033 UI |

Both put the samplers near the boundary between two eyes, 0.07 UI apart across it. The transistors
sample 0.45 UI late of one centre and the model 0.49 UI early of the next, so the movement is 0.48 UI
late on transistors and 0.55 UI late on the model. The model's drift of about half a UI is confirmed
at this case: a lane trained at −40 °C and 1.89 V does not run at 125 °C and 1.71 V.

## Conditions not characterised

Four conditions stopped in `benches/drift.py corners` on commit 284b24c. Two of them went through
with the wider measurement windows of the second run. The other two stop at the detector's curve and
at the ring's table.

| condition | where it stopped | with the wider windows |
|---|---|---|
| tt_cold_low | detector curve: no stable zero in one UI | not run |
| tt_cold_high | clock path: the aperture's fine sweep (±14 ps) missed the sampling instant | characterised |
| ss_cold_low | ring survey: fewer than two crossings at band 11, mid vctrl | ring table: band 1's curve does not rise through its points |
| ss_cold_high | ring survey: fewer than two crossings at band 15, mid vctrl | characterised |

At tt_cold_low the detector's held output stays within 2 µV of zero across both sweeps, although
the pulse generator's pulses arrive (295 ps wide), so the curve has no zero at all. The earlier lane
stopped at the same place. We ran the failed fast sweep's deck again with the detector's inner nodes
saved, and once more with the same deck at 125 °C on tt_hot_low's band and vctrl. At −40 °C the
window decode's outputs fall only to 0.57 V, so the path gates rise to 0.33–0.53 V and the sampling
switches, whose sources sit at 0.25–0.58 V, never turn on. At 125 °C the same outputs reach 0 V and
the gates 1.80 V. The taps that drive the decode swing alike at both temperatures (1.04 to 1.72 V).

The ring oscillates at the two ss survey stops (2.2 V peak to peak differential), but the slow bands
run near 215 MHz at −40 °C. Half a period is then 2.3 ns, and a 4 ns window holds one crossing or
two depending on the phase. The earlier lane's stop at ss_cold_low, noted as no oscillation at band
9, was most likely the same window. With the 6 ns window ss_cold_low picks band 1, whose fixed-band
run gives 459, 483, 539 and 590 MHz at 0.51, 0.74, 0.97 and 1.20 V. The flat start bends the cubic
spline through these points below its first value, so the ring table is refused.

At tt_cold_high the coarse sweep found new decisions up to −7.0 ps and old ones from +17.9 ps. The
fine sweep, aimed at the middle of that gap, reached +17.2 ps with every decision still new, so the
instant lies in the last 0.7 ps of the coarse gap.

ff_hot_high, which had stopped at the ring on the earlier lane, now characterises.

In three ff cases the trained band cannot re-lock. ff trained at cold_low takes band 11, which needs
vctrl 0.06 V at cold_high and 0.14 V at hot_high, below the loop filter's range (0.20 and 0.33 V).
ff trained at hot_high takes band 15, which needs 1.76 V at cold_low, above its 1.52 V. Several
cases re-lock only with vctrl outside 30–70 % of VDD (the model extrapolates the ring's table
there): 6 at ff and 4 each at tt and ss on all ten conditions. The cases output marks them in its
column in_30_70.

## Delay line experiments (attempt 1)

The plan's remedy for the delay line is to bias it from the ring, so that its delay is a fixed share of
the ring period. We tried this outside the lane with quarter-scale copies of the ring's delay cell
(symmetric loads, band caps as switched gate caps, code caps on each cell) biased from a full copy of
the ring's bias at the ring's vctrl, in a short bench of the delay line at each condition's lock
point. A quarter-scale copy of the bias, whose devices are not an exact quarter of the ring's, tracked
worse (60 ps of spread).

| delay line | spread of its delay at ss over three conditions | per cell | one-bit pulse shift |
|---|---|---|---|
| the lane's | 190 ps at code 32 | 40–95 ps | 8–24 ps |
| cells at the ring's current density | 8 ps at code 32 | about 150 ps | 144–211 ps |
| loads twice as wide (half the swing) | 26 ps at code 0 | about 115 ps | 84–216 ps |
| loads four times as wide | 98 ps at code 0 | about 60 ps | 11–16 ps |

Cells at the ring's own density track to 0.016 UI, but with their band and code caps they take about
150 ps each, and a single bit then comes out up to 211 ps (0.42 UI) off the long runs' edges. Cells
fast enough for the data lose the tracking, and their code caps no longer give the range. Raising the
lane's delay line gain or tail current hardly changed its temperature coefficient: 18.3 % became
17.5 % with a third more tail current, and 16.5 % with twice the input pair's width, which made it a
quarter slower. None of these went into the lane. A tracking delay line needs another structure, for
example a short chain of ring-replica cells with a CML interpolator between two of its taps, and it
needs the ring's vctrl and band (or its bias nodes) at its ports.

The clock buffer's delay at tt and 125 °C splits into 25 ps in the CML preamplifier, 126 ps in the
self-biased inverter, 104 ps in the pre-driver and 40 ps in the driver at 1.71 V (295 ps in all), and
255 ps at 1.89 V. Its supply drift sits in the two small CMOS stages.

## Clock path and pulse start (attempt 2)

This attempt works on the two gate-delay terms of the lock sum, the pulse generator's start t_pg and
the clock buffer's t_ckbuf, together with −t_tap, which can cancel them. A block testbench
(`benches/clockpath.py`, plain ngspice, schematic) runs the ring at a fixed band with vctrl set for
500 MHz (within 1.5 %) through the filter's 10 kΩ, the detector fed from the limiter and the delay
line at code 32 as in the lane, four clock buffers with their samplers and retiming loads, and reads
each term from one transient at one condition in about a minute. The sum below is
t_pg + t_gate + W/2 − t_tap + t_ckbuf, where t_gate is the path gate's delay from the pulse to the
switch. The delay line is left out of the sum because another attempt works on it.

Band 3, which the lane takes at ss, reaches 500 MHz only at 1.71 V, 125 °C and 1.89 V, −40 °C. At
1.89 V, 125 °C it runs no slower than 512 MHz, so that condition ran in band 5, and at 1.71 V,
−40 °C it tops out at 479 MHz. In band 1 at that condition the path gates of paths 0 and 3 never
opened (their gates reached 0.55 V), so no term was read there. That is a window decode failure
of the lane's detector at ss, cold and low supply, and it needs its own look.

Terms of the lane as it stands (ps, schematic):

| condition | t_pg | t_gate | W | t_tap | t_ckbuf | sum |
|---|---|---|---|---|---|---|
| ss, 1.89 V, −40 °C | 502 | 52 | 263 | 419 | 335 | 602 |
| ss, 1.71 V, 125 °C | 626 | 57 | 241 | 450 | 354 | 708 |
| ss, 1.89 V, 125 °C (band 5) | 556 | 47 | 228 | 455 | 300 | 562 |
| tt, 1.8 V, 25 °C | 492 | 46 | 265 | 409 | 294 | 556 |
| ff, 1.89 V, −40 °C | 397 | 37 | 262 | 368 | 213 | 410 |

The sum spreads by 146 ps (0.29 UI) at ss, and nearly all of it comes from the supply: from 1.89 to
1.71 V at 125 °C it grows by 146 ps (t_pg 70, t_ckbuf 54), while from −40 to 125 °C at 1.89 V it
falls by 40 ps, because the clock buffer gets faster when hot (−35 ps) and the tap's RC lag gets
slower (+36 ps). Split by stage at 1.71 V, 125 °C, the pulse start takes 158 ps in the replica
buffer cell, 218 ps in the CML-to-CMOS converter, 88 ps in the XNOR gate and 85 and 76 ps in its two
inverters, and the clock buffer takes 30 ps in its preamplifier, 167 ps in the self-biased inverter,
116 ps in the pre-driver and 42 ps in the driver.

We tried four changes, each against the same testbench:

| change | sum at 1.89 V, −40 °C / 1.71 V, 125 °C / 1.89 V, 125 °C | spread | W | result |
|---|---|---|---|---|
| lane | 602 / 708 / 562 | 146 | 228–263 | |
| pulse generator with one inverter in each converter and one after the XNOR gate | 515 / 600 / 472 | 128 | 245–259 | density shift 0.0300 UI at ss, against 0.0161 for the lane's detector |
| the same, converter tails on the replica cells' bias | 525 / 618 / not run | at least 93 | 257–303 | W moves 46 ps |
| clock buffer without its pre-driver | t_ckbuf 251 / 287 / not run | | | drifts more (36 against 19 ps) and its phase spacing error reaches 8.4 ps |
| faster pulse generator, and every ring phase through a half-scale clock buffer replica and an RC ramp before its tap | 783 / 829 / 788 | 45 | 246–258 | see below |

Fewer CMOS stages shorten t_pg by about 100 ps but cut the spread only by an eighth, because the
converter that remains carries most of the supply drift. The replica does better. Each ring phase
passes a copy of the clock buffer at half its widths and half its load, and then an RC low-pass
(sized for about 0.6 ns, with a divider that puts its mean at 0.67 VDD for the taps), so the sampled taps and
the windows both carry the clock buffer's delay and its drift, and −t_tap cancels t_ckbuf. The
replica's CMOS stages also cancel part of t_pg's supply drift: t_tap falls by 82 ps from 1.71 to
1.89 V at 125 °C, against t_ckbuf's 54 ps. The sum then spreads by 45 ps (0.090 UI) over the three ss
conditions read, from 146 ps. Each replica is fed the inverted phase, because the replica, its ramp
and the tap take about 2 UI, so t_tap reads 141–223 ps as it did before and the characterisation's
tap sweep still finds it.

The replica costs about 1.5 mA of detector current (4.0–4.5 mA against 2.6–2.9 mA in this
testbench). Bench pd (schematic, detector fed through the delay line at code 32) holds it to the
lane's detector:

| corner | density shift, lane / replica (UI) | Kpd, lane / replica (V/rad) | W, lane / replica (UI) | detector current, lane / replica (mA) |
|---|---|---|---|---|
| tt | 0.0389 / 0.0322 | 0.192 / 0.229 | 0.538 / 0.533 | 2.77 / 4.35 |
| ss | 0.0161 / 0.0438 | 0.158 / 0.134 | 0.490 / 0.518 | 2.55 / 4.03 |
| ff | 0.0538 / 0.0268 | 0.325 / 0.307 | 0.530 / 0.535 | 3.01 / 4.74 |

The replica is not in the lane, for three reasons. It nearly triples the density shift at ss (0.0438 UI, over the row), it adds 1.5 to 1.7 mA
to a detector that is already over its budget, and its tap path takes 1.22 ns at ss but less than
1 ns at ff. Feeding the inverted phase therefore leaves t_tap just under 2 UI at ff, where both this
testbench and the characterisation's tap search (which looks 1 ns after the ring's crossing) find no
crossing. A next try would set the ramp so that the chain stays on one side of 1 ns at every corner,
and look at why the triangular ramp moves the zero with density at ss.

The replica and the other variants are not in the lane or the repository; lane/pd.sp and
lane/ckbuf.sp are unchanged.

## Delay line locked to the ring (attempt 3)

The third attempt at the drift holds the line's stages to the ring through a small delay-locked
loop. The data path keeps the lane's structure: 16 CML stages with binary-weighted switched MOS-cap
units (four a stage, each bit on its own stages) and an output driver. Every load resistor has a
pfet beside it on a control voltage vc, and every tail has a second device on vx, which mirrors half
the current of a replica of one load pfet. Lowering vc therefore makes the stage faster and adds the
tail current that keeps its swing up. A master of six identical stages with two of their four units
on runs on the ring's S1 tap. A Gilbert mixer compares the master's output with S4 and a
transconductor integrates the difference onto 0.3 pF at vc. The loop settles with the master 45°
(0.5 UI) behind S1 plus the mixer's fixed offset, about 285 ps, within 60 ns. Each of the four ring
taps drives an identical small buffer, so the ring stays evenly loaded, and two light stages ahead
of the master and two ahead of the mixer give both of them the line's own edge shapes. The line
gains the ports s1p…s4n.

### Why this structure

Single bits set the speed. One stage with time constant τ shifts a single bit's second edge by
about τ·e^(−UI/τ) against the long runs, and the lane's line, measured with the same bench, gives
0.2 ps at code 0 (stages of 40–50 ps), 18.8 ps at tt and 61.8 ps at ss (1.71 V, 125 °C) at code 63,
whose slowest stages take 80 ps and 96 ps. A line that passes one bit with less than 15 ps (0.03 UI)
of shift must keep every stage below about 70 ps at its largest code. A line that tracks the UI
keeps the same delay table in picoseconds at every corner, so a range of 1.1 UI everywhere meets
1 UI at ff with 63 steps of about 9 ps, well inside 25 ps at ss.

Three structures were weighed against these numbers.

- Cells that copy the ring at its own current density and 1 V swing cannot be much faster than the
  ring itself at ss, where band 0 leaves the ring's load mostly device capacitance. The first
  experiment's 150 ps cells confirm it.
- A tail current that follows the resistor holds the swing, but a CML stage's delay is about
  0.69·R·C whatever its tail current, so the delay keeps the resistor's temperature coefficient.
- A load set by a loop against a reference works, and the only time reference on the die that does
  not drift is the locked ring. That makes it a delay-locked master on two ring taps.

The loop needs a knob that acts on the whole R·C of every stage. A bare stage (four units off) takes
34 ps at ff (1.89 V, −40 °C) and 53 ps at ss (1.71 V, 125 °C), a ratio of 1.56 that the knob must
cover. A varactor (pfet gate on vc) only slows a stage, so every corner runs at the speed of ss at
125 °C. A pfet beside the resistor only speeds it up, so every corner runs at the speed of ff at
−40 °C, but alone it drops the swing at ss to about 90 mV before the delay is reached. The pfet with
a second tail that follows the pfet's current holds about 190–260 mV (single-cell sweep) and was
chosen.

### Results

Schematic, a copy of `benches/delay.sp` with the ring taps as 500 MHz bench sources (1 Vpp a side at
1.2 V, through 1 kΩ), run through a per-condition corner header at the four ss conditions (res and cap high) and with
`signoff sim signoff/lane.toml delay --corner C` at tt, ss and ff. The lane's line ran in the same
bench without the ring taps. Delays are from the input's crossing to the output's, mean of the two
long-run edges.

| condition | lane's line, code 32 | locked line, code 32 |
|---|---|---|
| ss, 1.89 V, −40 °C | 1004.2 ps | 832.8 ps |
| ss, 1.71 V, −40 °C | 1009.4 ps | 832.8 ps |
| ss, 1.89 V, 125 °C | 1188.3 ps | 828.5 ps |
| ss, 1.71 V, 125 °C | 1193.9 ps | 840.0 ps |
| spread at ss | 189.7 ps (0.379 UI) | 11.5 ps (0.023 UI) |
| spread at ss, code 0 | 134.2 ps | 23.0 ps |
| spread at ss, code 63 | 244.2 ps | 18.6 ps |

| corner | range | largest step | monotonic | one-bit shift, code 0 / 63 | line current |
|---|---|---|---|---|---|
| tt, lane's line | 1.319 UI | 14.95 ps | yes | 0.2 / 18.8 ps | 1.38 mA |
| ss, lane's line | 1.562 UI | 18.9 ps | yes | 0.4 / 61.8 ps | 1.35 mA |
| ff, lane's line | 1.101 UI | 11.5 ps | yes | 0.1 / 5.4 ps | 1.41 mA |
| tt, locked line | 1.026 UI | 11.7 ps | yes | 0.8 / 9.6 ps | 3.78 mA |
| ss, locked line | 1.015 UI | 10.7 ps | yes | 0.7 / 20.9 ps | 4.18 mA |
| ff, locked line | 1.091 UI | 11.0 ps | yes | 1.1 / 4.9 ps | 3.40 mA |

At the other ss conditions the locked line's one-bit shift at code 63 is 8.1 ps (1.89 V, −40 °C),
8.5 ps (1.71 V, −40 °C) and 16.8 ps (1.89 V, 125 °C), and it draws 3.68, 3.55 and 4.41 mA. The
master settles with vc between 0.46 and 0.73 V over the four ss conditions, 0.56 V at ss, and at
the start of the first code window vc is within 1 mV of its value at the last.

At code 32 the locked line moves 11.5 ps (0.023 UI) over the four ss conditions, against 190 ps
for the lane's line. The rows delay_range and delay_step hold at tt, ss and ff, and the codes stay
monotonic. Two costs stand against it. The line draws 3.4 to 4.4 mA against a budget of 1 mA,
because every stage now runs at the speed of ff at −40 °C and the master, taps and loop come on
top. A single bit still comes out 20.9 ps off the long runs' edges at ss and code 63, where the
code's units load each stage to 67 ps. The output driver's extra tail also lowers its common mode
to 1.18 V at ss (1.37 V for the lane's line), which the detector's input has not been run with.

Three steps on the way did not track. The last was run only in a stage-by-stage bench at code 32.

| variant | result | cause |
|---|---|---|
| varactor on vc, master of five stages on S1 against itself | stages about 90 ps and a one-bit shift of 53 to 57 ps at code 0. Between 1.71 V, 125 °C and 1.89 V, −40 °C code 0 moved 9 ps and code 24 moved 55 ps | a varactor slows every corner to ss, and the code units' delay still follows the resistor |
| pfet and second tail, master fed straight from the tap buffers | 36 ps at code 32 over the four ss conditions | the buffers' slow, resistor-loaded edges set the master's first stage and the mixer, and their shape moves with temperature; the untracked output driver added 11 ps |
| the same with a tracked output driver and a master of three loaded and three empty stages | rising edges at code 32 moved 31 ps between −40 and 125 °C at 1.71 V (29 ps before) | the mix of loads was not the cause |

The locked line is not in the lane. It needs the ring taps at dly's ports, which changes lane/rx_lane.sp,
the detector characterisation's deck and the front-end deck that borrow dly_stage and dly_cell, and
the ring's characterisation must carry the four tap buffers as load. The bench's ring taps keep
1.2 V and 1 Vpp a side at every corner, and the line has not been run with the transistor ring. The
line and its bench are not in the repository.
