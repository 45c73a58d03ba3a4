# allchargecdr: 2 Gb/s NRZ receive lane on SKY130

This is one NRZ receive lane for board-to-board links over short twinax, drawn for the SKY130 kit and
simulated in ngspice 45. It takes 2 Gb/s data from its pads through a termination, a two-stage CTLE
and a two-stage limiter into four quarter-rate StrongARM samplers and a 4:8 deserialiser. Its clock
is recovered by a charge-sampling phase detector: every data transition makes a pulse of about half
a UI, and during that pulse the ring phase that crosses zero at the UI boundary is sampled through
R_D onto C_S. The detector's output steers a four-stage 500 MHz differential ring through a
transconductor and a passive loop filter. A 6-bit data delay at the detector's input trims the
sampling clocks to the eye centre. The circuits are hand-written SPICE, one block a file in `lane/`.

```
 padp/padn -[term]-[ctle]-[lim]-+------------------> [sa x4] -> [des 4:8] -> q[7:0], clk250
                                |                      ^ ck1,3,5,7  ^ ck0,2,4,6
                                +-[dly 6b]-[pd: pulse gen, 4 gated paths, R_D, C_S]
                                                 | pdp/pdn
                                           [gmlf: gm, R, C1, C2]
                                                 | vctrl
                                           [ring: 4 stages, band caps]-[ckbuf x4]-> ck0..ck7
   AC-coupled at the receive connector (100 nF per leg, board parts outside the IP)
```

| block | file | what it is |
|---|---|---|
| term | lane/term.sp | 2 x 50 Ohm res_high_po to a decoupled centre tap at 0.67 VDD, NMOS and PMOS clamps |
| bias | lane/bias.sp | NMOS diode taking the host's 50 uA, mirrored by the tails of dly, pd, gmlf and ckbuf |
| ctle | lane/ctle.sp | two source-degenerated stages, 12 dB of peaking at 1 GHz, tails from its own constant-gm reference |
| lim | lane/lim.sp | two CML stages with tails from its own constant-gm reference, loads the samplers and the delay line |
| dly | lane/dly.sp | 16 CML stages with binary-weighted switched MOS-cap loads, then a gain stage, a pre-driver and an output stage that swing like the limiter |
| pd | lane/pd.sp | pulse generator on ring-tracking delay cells, window decode, four gated paths, R_D and C_S fields; drawn by layout/pd.py |
| gmlf | lane/gmlf.sp | transconductor with hold steering and a 2-bit gm field, R + C1 with C2 |
| ring | lane/ring.sp | four differential delay cells with symmetric loads and 4-bit band caps |
| ckbuf | lane/ckbuf.sp | CML to CMOS with balanced duty cycle, four instances give ck0..ck7 |
| sa | lane/sa.sp | StrongARM with a held output latch |
| des | lane/des.sp | retiming flops and the 1:2 on the self-starting ring / 2 (clk250) |

`lane/rx_lane.sp` wires the leaves. The channel (`channel/`) is the project's own coupled RLGC model
of 10 cm of board trace, two connectors, 1.5 m of twinax and 10 cm of receive board trace, with one
aggressor pair coupled at the receive breakout. It is a bench element, not part of the IP.

The lane trains itself. `rtl/rx_logic.sv` runs on the word clock: it waits for the pads' common mode
to settle, picks the band by counting the ring against a 25 MHz reference, pulls vctrl in with a
packet frequency loop, enables the detector, then scans the delay code across the PRBS7 checker's
errors and settles at the eye centre (`doc/logic.md`). The C++ model in `model/` closes the same loops
about a thousand times faster than ngspice. Its parameters come from block decks at the corner
(`rxlane/characterise.py`), and the logic trains on it under Verilator through DPI (`doc/model.md`).
The transistor lane then starts from the band, vctrl and delay code that the logic found on the
model at that corner.

## Results

The figures come from a whole run of `bash .ci/run` on a fresh clone of commit 5310942, which ran
`signoff run` on `signoff/lane.toml` and `signoff/pd.toml` side by side on 8 cores and ended SIGNOFF
OPEN for both, with every planted fault caught. Two earlier runs this session, of 5d202dd and
7f1ab9e, ended SIGNOFF FAIL because the planted loop-filter fault was not caught (doc/failures.md,
Planted loop-filter fault). Every row that failed is listed in `signoff/pending` with its figure.
The lane's transistor figures are schematic (transistors with estimated wire loads): the detector
is drawn, DRC and LVS clean, but its committed extraction has no stable zero and the lane does not
lock on it, so the lane still simulates the detector's schematic. Each lane run started from the
codes that rx_logic found on the model at that corner, settled at least 320 bits and compared the
first 256 over which the ring's phase walked less than 0.02 UI against the data, with the aggressor
switching and 3 ps rms of random edge jitter at each driver. Model and AMI figures are estimates
from parameters characterised in the same run at the same corner.

| row | limit | figure | corner | from |
|---|---|---|---|---|
| PRBS7 errors, aggressor on | 0 errors, at least 127 bits | 0 errors in 256 bits at tt, ss and ff | tt, ss, ff | schematic, bench lane |
| eye at the sampler inputs | at least 100 mVppd and 0.45 UI at ss | 1637 mVppd and 0.765 UI at ss (1334 mVppd and 0.822 UI at tt, 1161 mVppd and 0.845 UI at ff) | ss | schematic, bench lane |
| energy (stretch 18 pJ/bit) | at most 36 pJ/bit | 16.4 pJ/bit (18.2 mA) | tt | schematic, bench lane |
| model eye against transistors, height and width | within 20 % | 6.2 % and 0.9 % at tt, 0.8 % and 0.6 % at ss (9.1 % and 3.4 % at ff) | tt, ss | model against schematic, bench lane |
| AMI eye through pyibis-ami against transistors, height and width | within 20 % | 6.2 % and 0.8 % at tt, 1.1 % and 1.3 % at ss (9.2 % and 3.6 % at ff) | tt, ss | AMI library against schematic, bench lane |
| sampling points of transistors and model on the same bits (project row) | within 0.03 UI | 0.004 UI at tt, 0.003 UI at ss, 0.024 UI at ff | tt, ss, ff | schematic and model, bench lane |
| long PRBS7 run on the model with the logic | 0 errors, at least 1e6 bits | 0 errors in 1000190 bits at each corner | tt, ss, ff | model, bench model |
| jitter tolerance at 4 MHz | at least 0.25 UIpp at ss | 0.53 UIpp at ss (0.76 at tt, 0.75 at ff) | ss | model, bench model |
| recovered-clock jitter (stretch) | at most 5 ps rms | 2.2, 3.1, 1.8 ps rms | tt, ss, ff | model, bench model |
| logic bench | 0 failures, at least 5 cases | 0 failures in 11 cases | | Verilator bench on committed tt and ff parameters |
| logic reset test | 0 unknown output bits | 0 | | Icarus |
| highest clk_word frequency in any logic bench case (project row) | at most 137.5 MHz | 131.1 MHz in loss_of_lock; 93.7 MHz in no_band (ring 2.5 times fast), where clk_word runs at clk250 / 4 | | Verilator bench on the model |
| logic flow: routing DRC and antenna violations | 0 | 0 (2524 cells) | slow and fast Liberty | stock ORFS on sky130hd, bench flow |
| logic flow: worst setup and hold slack, 5 % derate, clk_word at 144.6 MHz | at least 0 ns | +0.082 ns setup, +0.140 ns hold | slow and fast Liberty | stock ORFS on sky130hd, bench flow |
| detector zero-crossing shift, density 0.25 to 0.75, extracted layout | at most 0.03 UI | no stable zero at any corner; listed, within reach (attempt 5 met it on its own extraction, 0.0012, 0.0258 and 0.0009 UI, outside CI, not kept; its script was lost) | tt, ss, ff | extracted layout, `signoff/pd.toml` |
| the same on the schematic | at most 0.03 UI | 0.017, 0.011, 0.029 UI | tt, ss, ff | schematic, bench pd (detector driven from the limiter) |
| the same with the delay line in front, as in the lane, worst of the trained code and codes 0 and 63 (project row) | at most 0.03 UI | 0.045 UI at tt (trained code 17), 0.098 UI at ss (code 63; 0.041 at the trained code 30, 0.021 at code 0), 0.043 UI at ff (trained code 50); listed, with up to about 0.03 UI of the bench's own sweep error | tt, ss, ff | schematic, bench pd_dly |
| detector DRC and LVS | zero errors, a match | no error (KLayout deck and Magic), LVS match, 316 devices | | `signoff/pd.toml` |
| delay range | at least 0.6 UI | 1.32, 1.57, 1.10 UI | tt, ss, ff | schematic, bench delay |
| delay step | at most 25 ps | 13.4, 16.3, 11.4 ps | tt, ss, ff | schematic, bench delay |
| differential return loss, 10 MHz to 1 GHz | at least 15 dB | 30.0, 20.9, 21.0 dB | tt, ss, ff | schematic, bench term |
| sampler offset, 10 mismatch samples | at most 25 mV | 8.9 mV worst | tt | schematic, bench sampler |
| gmlf hold droop (the plan's budget, a project row) | at most 1 mV per 10 us | 0.003 mV worst | tt, ss, ff | schematic, bench gmlf |
| loop phase margin at the codes found, counting the ring's control pole and delay and C2 as the whole vctrl node (the plan's budget, a project row) | at least 50 degrees | 51.9, 51.9, 60.8 degrees | tt, ss, ff | model, bench model |
| loop crossover at the codes found (project row) | 8 to 12 MHz | 9.86, 8.32, 9.73 MHz | tt, ss, ff | model, bench model |
| restoring range on the detector curve's weaker side with the detector's and gm's offsets, 10 mismatch samples at gm 1, R_D 3, C_S 0 (project row) | at least 20 mV | 37.0 mV worst, every sample with a figure (10 ps step) | tt | schematic, bench pdoffset |
| 500 MHz inside the band range with vctrl at 30 to 70 % of VDD, margin to the nearer end (project row) | at least 10 % | 11.8 % worst | tt, ss, ff | schematic, bench ringband |
| planted termination fault (legs drawn with width and length swapped) | caught | return_loss fails | tt, ss, ff | signoff faults |
| planted loop-filter fault (C2 drawn at about 1 pF) | caught | loop_phase_margin fails | tt, ss, ff | signoff faults, bench model |
| planted logic fault (alignment steps to the wrong side of a cut run) | caught | logic_failures fails | | signoff faults, bench logic |
| planted layout fault (MIM plates landed on one column) | caught | lvs fails | | signoff faults, `signoff/pd.toml` |

The model's noise and jitter assumptions are printed by bench model: 3 ps rms random jitter at the
driver and on the recovered clock, added as Q = 7.03 (BER 1e-12) against the timing margin for the
jitter tolerance, and the ring's phase noise as a random walk from the stage jitter of one ring
stage's .noise, high-passed by the closed loop, for the clock jitter. The model bench also prints
what training found and the loop it gives, with the ring's control pole measured by a 10 mV vctrl
step and C2 as the whole vctrl node, measured by AC in the lane's wiring:

| corner | band, vctrl, delay code, gm field | training from reset | crossover, phase margin | detector gain, update pole, ring's control pole, loop delay | C2 and its pole | detector zero, weaker restoring side |
|---|---|---|---|---|---|---|
| tt | 6, 0.858 V, 18, 1 | 14.3 ms | 9.86 MHz, 51.9 degrees | 0.302 V/rad, 83.5 MHz, 105 MHz, 3.96 ns | 76 fF, 170 MHz | 0.32 UI, 88 mV |
| ss | 3, 0.807 V, 30, 2 | 18.9 ms | 8.32 MHz, 51.9 degrees | 0.185 V/rad, 93.2 MHz, 71 MHz, 4.54 ns | 79 fF, 136 MHz | 0.72 UI, 38 mV |
| ff | 14, 0.910 V, 50, 2 | 8.8 ms | 9.73 MHz, 60.8 degrees | 0.309 V/rad, 183 MHz, none below 1 GHz, 4.25 ns | 73 fF, 211 MHz | 0.80 UI, 117 mV |

The loop meets both its rows at every corner because the detector now updates faster: at LOOP's
reset fields C_S is only the gm's inputs and the wiring (no fixed capacitor) and the tap followers
run at 160 µA, so C_S moves 0.65 to 0.90 of the way in one pulse, against 0.28 to 0.47 before, and
the update pole rose from 26 to 52 MHz to 84 to 183 MHz. C2's MIM is about 9 fF, so the whole vctrl
node is 73 to 79 fF, and the gm fields are sized so that the band table finds 8 to 12 MHz with at
least 50 degrees (gm fields 1, 2 and 2 at tt, ss and ff). The cost: the detector draws about
0.32 mA more, its density shift from the limiter rose to 0.017 to 0.029 UI, and through the delay
line to 0.043 to 0.098 UI. The eyes at tt and ss and the training trace at tt below come from the
run of 5310942.

![Eye at the sampler inputs at tt](doc/eye_tt.png) ![Eye at the sampler inputs at ss](doc/eye_ss.png) ![Training on the model at tt](doc/training_tt.png)

Beside each transistor figure the lane bench prints the model's, on the same bits, and how far the
transistor loop still moves while it compares. The transistors are timed at the samplers' decision
instant (clock edge plus aperture), as the model is. Before the lane runs, the bench measures the
chosen band at the trained vctrl and 6 and 12 mV either side, adds those points to the model's ring
table and trains again, so the handed vctrl is exact on the transistor ring. The hand-off error is
the ring held at the handed C1 voltage on an ideal source; the lane's own figure is the ring from
10 ns until the data first moves vctrl:

| corner | hand-off error, ring held at C1's voltage and in the lane | compare start, phase walk over the compare | sampling offset from eye centre, transistors and model | mean phase error over the compared bits, transistors and model | detector output, vctrl from the hand-off |
|---|---|---|---|---|---|
| tt | +108 and -8589 ppm | 320 bits, 0.002 UI | -0.015 and -0.012 UI | -0.012 and -0.004 UI | -0.7 mV, +0.0 mV |
| ss | +141 and -418 ppm | 320 bits, 0.008 UI | -0.006 and -0.009 UI | -0.004 and -0.004 UI | +1.1 mV, -1.0 mV |
| ff | +137 and -6127 ppm | 320 bits, 0.004 UI | -0.064 and -0.040 UI | -0.055 and -0.033 UI | +1.9 mV, +0.3 mV |

vctrl swings a few mV from about 3 ns, before the data arrives, while the detector starts from
unset internal states, so the lane's own figure measures that start-up rather than the hand-off.
This start-up reads 418 to 8589 ppm; the ring held at C1's voltage stays within 200 ppm, and the
loop settles within the 320 bits at every corner.

The release's IBIS model, link budget and datasheet are in `doc/datasheet.md`. The drawn detector
is shown there too.

Not met, with its figure, and listed in `signoff/pending`: the detector's density shift on its
extracted layout (a fifth attempt met it on its own extraction but failed bench model's
restoring-range check at ss through the delay line; its script did not survive, see
`doc/failures.md`); the detector driven through the delay line moves its zero 0.045, 0.098 and
0.043 UI at tt, ss and ff, part of it the bench's own sweep error of up to about 0.03 UI; the
samplers' position in the eye moves 0.45 to 0.49 UI over temperature and supply at fixed codes
against a 0.1 UI budget after three recorded attempts (`doc/drift.md`, model on schematic
parameters, outside CI); and at the crossed corners (`doc/crossed_corners.md`) bench model and
bench lane have not run since the window decode, the delay line and the loop changed.

A transient lane run proves no low error rate: ngspice's devices are silent in transient, so the
count of bits compared is given beside every error count. In the CI run of 5310942 bench lane cost
19 to 21 minutes a corner (characterisation on two workers, the hand-off points and the second
training, and the 728-bit transient, of which 128 bits are a search margin for the compare
window). The three corners run side by side with bench model (6 to 7 minutes a corner), bench
pd_dly (3 to 4 minutes), bench pdoffset (10 samples, 2 to 3 minutes each), the flow (7 minutes)
and the detector's configuration (bench pd on the extraction, 3.5 to 8 minutes a corner). The
whole run took 28 minutes, within the 30-minute aim; this session's two earlier runs, with other
simulations running beside them, took 34 and 37 minutes.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on this machine (`signoff
help`). It is a tool the project needs. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the
project's one list of unmet rows and parts not built yet, which CI prints.

`signoff/lane.toml` lists the leaf cells and benches, and includes `signoff/lane.limits.toml`, a
locked copy of the specification's limits. `signoff/pd.toml` judges the drawn detector: DRC, LVS,
its capacitance extraction and bench pd on the extracted netlist, with the locked
`signoff/pd.limits.toml`. CI runs both.

## Commands

The commands install what they need (a Python virtual environment from `requirements.txt`) and need
ngspice, signoff, Verilator, Icarus, Yosys, g++ and nlohmann-json (Debian's nlohmann-json3-dev) on
the machine.

| command | what it does |
|---|---|
| `make lane` | builds the model and the logic, then runs bench lane at tt through `signoff sim`: characterisation, training on the model, the transistor lane from the logic's codes. It writes `doc/eye_tt.png` and lists every row it did not judge, with its reason from `signoff/pending` |
| `make test` | builds everything (channel netlist, model, logic), runs the model's own tests, pytest and `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make build` | the channel netlist, `build/model/` (library, `rxmodel`, tests), the receive AMI library `build/ami/rx.so` and `build/rtl/` (lint, synthesis, Icarus reset test, the Verilator bench `rx_bench`) |
| `make crossed` | the block benches at the crossed corners of `corners/crossed.toml`, outside CI (`doc/crossed_corners.md`) |
| `make layout` | the detector's layout, `build/layout/pd.gds`, from `layout/pd.py` (KLayout's Python module) |
| `make flow` | rx_logic through the stock OpenROAD flow on sky130hd at the slow and fast corners, into `build/flow/` |
| `make ibis` | the receive pins' IBIS model from ngspice sweeps at tt, ss and ff, compared with the committed `ibis/rx.ibs` (`.venv/bin/python ibis/make_ibis.py` rewrites it) |
| `make budget` | the link budget on the committed model parameters: a table per corner, `doc/channel_loss.png` and `doc/bathtub.png` |

The project's own benches outside signoff run at one corner with `make bench-NAME CORNER=tt` (for
example `bench-frontend`, `bench-des`, `bench-ring`, `bench-pd`, `bench-gmlf`), and `make behav` runs
the lane closed on behavioural stand-ins. `benches/des.sp` and `benches/frontend.sp` are written by
`benches/make_benches.py` (`make benches`) from `benches/templates/`. The committed model parameters
in `tests/cases/params_*.json`, which the logic bench runs on, are written by `python -m
rxlane.characterise --corner CORNER --out tests/cases/params_CORNER.json`, and `rtl/band_table_pkg.sv`
by `tools/make_band_table.py` from them. `benches/drift.py corners` and `benches/drift.py cases` run
the drift cases of `doc/drift.md` (outside CI, about an hour).

CI runs `bash .ci/run`, which installs the packages it uses, runs `make test` with an empty HOME and
prints each bench's wall time.

## Documents

- `doc/datasheet.md`: the release datasheet: pins, registers, operating conditions, results per corner and what is not met.
- `doc/logic.md`: rx_logic's ports, registers and sequencer.
- `doc/model.md`: the model's time references, parameters, DPI interface and command line.
- `doc/design_review.rst`: the reviews of the plan and of the first lane, each failing case with its fix and the run that covers it.
- `doc/crossed_corners.md`: the block benches at corners that cross process, supply, temperature and passives.
- `doc/drift.md`: how far the samplers move in the eye after training, over temperature and supply.
- `doc/failures.md`: design failures met so far, with cause and fix.
