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

Model on schematic parameters (`benches/drift.py cases`), run on the lane before its ring bands were
re-centred and before the detector's and the transconductor's rework in the same change, so the
figures must be made again on the lane as it stands. Drift figures are magnitudes in UI.

| process | conditions characterised | worst drift, model eye | worst movement, terms | worst case |
|---|---|---|---|---|
| tt | hot_low, hot_high | 0.207 | 0.188 | trained hot_high, run hot_low |
| ss | cold_high, hot_low, hot_high | 0.482 | 0.584 | trained cold_high, run hot_low |
| ff | cold_low, cold_high, hot_low | 0.478 | 0.507 | trained hot_low, run cold_high |

Every process is over the budget, by up to five times. In the worst ss case the samplers move 0.52
UI late between −40 °C at 1.89 V and 125 °C at 1.71 V, which puts them 0.48 UI from the centre, and
the model counts 65 errors in 256 bits there.

The largest change of each term over the cases (UI):

| term | tt | ss | ff |
|---|---|---|---|
| delay line at the trained code | 0.015 | 0.429 | 0.385 |
| t_pg, pulse generator | 0.125 | 0.246 | 0.232 |
| t_ckbuf, clock buffer | 0.087 | 0.106 | 0.135 |
| t_tap | 0.004 | 0.063 | 0.063 |
| W/2 | 0.008 | 0.041 | 0.041 |
| t_ap | 0.010 | 0.025 | 0.021 |
| detector curve rest | 0.053 | 0.027 | 0.052 |

The delay line is the largest term whenever the temperature changes. Its CML stages carry
res_high_po loads on a fixed tail current, so their delay follows R·C: at ss and code 32 it grows
from 1004 ps at −40 °C to 1188 ps at 125 °C (1.89 V), 18 %, of which the resistor's temperature
coefficient gives 9 %. It hardly moves with the supply (−0.01 UI at ss, 125 °C). The pulse
generator's and the clock buffer's CMOS stages move with both, and mostly with the supply: from 1.71
to 1.89 V at 125 °C, t_pg falls 68 ps at ss and t_ckbuf 53 ps.

To see what the delay line alone can win, we ran the cases again with each process's delay table
held at its hot_low values at every condition (`cases --hold-delay hot_low`), as a delay line that
tracks the UI perfectly would give. The worst drift then falls to 0.193 (tt), 0.242 (ss) and 0.274 UI
(ff). Without the delay line's and the clock buffer's terms, the others still sum to 0.086, 0.149 and
0.103 UI, mostly t_pg. Meeting 0.1 UI therefore needs all three paths to track: the delay line, the
clock buffer and the detector's pulse generator.

## Transistor check

We ran the worst ss case once on transistors: the lane at the ss corner (1.71 V, 125 °C, which is the
hot_low condition) with the codes that rx_logic found on the cold_high model (band 0, delay code 19,
gm 1, rd 1, cs 1), starting from the model's hand-off at the run condition as bench lane does
(`benches/drift.py transistor`, schematic, 320 bits settled and 256 compared).

| figure | transistors | model |
|---|---|---|
| samplers' offset from the eye centre, run at hot_low | +0.427 UI | +0.487 UI |
| errors in 256 bits | 61 | 65 |
| samplers' offset at the training condition | not run | −0.032 UI |

The transistors put the samplers 0.06 UI closer to the centre than the model does, so the model's
drift of about half a UI is confirmed at this case: a lane trained at −40 °C and 1.89 V does not run
at 125 °C and 1.71 V.

## Conditions not characterised

Four conditions stopped in the characterisation, each at a block that is not the subject here. They
are runs of the same lane as the results above.

| condition | where it stopped |
|---|---|
| ss_cold_low | ring survey: no oscillation at band 9, mid vctrl |
| tt_cold_low | detector curve: no stable zero in one UI |
| tt_cold_high | clock path: the aperture's fine sweep (±14 ps) missed the sampling instant |
| ff_hot_high | ring: no band reaches 500 MHz with vctrl in 30–70 % of VDD |

In one more case the trained band cannot re-lock: ff trained at cold_low takes band 12, which needs
vctrl 0.17 V at cold_high, below the loop filter's range. Several cases re-lock only with vctrl
outside 30–70 % of VDD (the model extrapolates the ring's table there); the cases table marks them.

## Delay line experiments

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
