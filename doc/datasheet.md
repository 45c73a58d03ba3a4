# allchargecdr: 2 Gb/s NRZ receive lane, datasheet

The lane receives 2 Gb/s NRZ data over short twinax between boards and delivers 16-bit words at
125 MHz. It runs from one 1.8 V supply on SKY130. The data pass a 100 Ω termination, a two-stage
CTLE and a two-stage limiter into four StrongARM samplers clocked at a quarter of the bit rate, and
a 4:8 deserialiser. The clock is recovered by a charge-sampling phase detector: every data
transition makes a pulse of about half a UI, during which the ring phase that crosses zero at the
UI boundary is sampled onto a capacitor. The detector steers a four-stage 500 MHz ring through a
transconductor and a passive loop filter. A 6-bit delay ahead of the detector places the sampling
clocks at the eye centre.

The logic (`rx_logic`) trains the lane by itself after reset. It waits for the coupling capacitors
to charge, picks the ring's band against a 25 MHz reference, pulls the ring to 500 MHz with a
frequency loop, hands over to the detector and then sweeps the delay code across the PRBS7
checker's errors to the centre of the eye. The host needs only to supply the bias current, the
reference clock and a PRBS7 training pattern from the far end.

The receive model is the lane's C++ model, built as an IBIS-AMI library. The release holds:

| file | what |
|---|---|
| `ibis/rx.ibs` | IBIS model of the receive pins, with the AMI model named in [Algorithmic Model] |
| `ami/rx.ami`, `build/ami/rx.so` (`make ami`) | AMI parameter file and the receive AMI library |
| `doc/datasheet.md` | this sheet |

## Pins of the analog lane

`rx_lane` in `lane/rx_lane.sp`. Digital controls are 1.8 V CMOS levels and come from `rx_logic`.

| pin | dir | what |
|---|---|---|
| padp, padn | in | receive pads, AC-coupled at the connector (100 nF per leg on the board) |
| iref | in | bias current from the host, 50 µA ±3 % into the lane |
| b0 … b3 | in | ring band, LSB first |
| c0 … c5 | in | data delay code, LSB first |
| rd0, rd1 | in | detector R_D field (2, 1, 0.67, 0.5 kΩ) |
| cs0, cs1 | in | detector C_S field (about 22, 53, 83, 114 fF) |
| g0, g1 | in | transconductor field (10, 13, 17, 28 µA/V) |
| pd_en, fll_up, fll_dn, lf_rst | in | loop filter control: detector on, frequency pumps, reset to 0.5·VDD |
| rstb | in | deserialiser reset, active low |
| q0 … q7 | out | deserialised bits, q0 earliest, launched on clk250 falling |
| clk250 | out | 250 MHz byte clock, the ring divided by two |
| vdd, vss | supply | 1.8 V ±5 % |

## Logic ports and registers

`rx_logic` runs on clk_word: clk250 / 4 from reset until the band search has found a band (and in
FAIL with no_band), clk250 / 2 (125 MHz at lock) from then on, so a ring that is too fast in every
band cannot run the logic above its timed clock. Its ports and its sequencer are described in the lane
logic document. The host sees these registers on a synchronous port (reg_addr, reg_wdata, reg_we,
reg_rdata, one clk_word cycle of read latency):

| address | register | fields |
|---|---|---|
| 0 | CTRL | restart, manual (EYEW and gm from the registers), retrain on loss of lock |
| 1 | STATUS | state, locked, no_band, fll_timeout, lock_timeout, align_fail, lol |
| 2 | BAND | band in use |
| 3 | DLY | delay code in use |
| 4 | LOOP | rd (reset 3), cs (reset 0), gm |
| 5 | EYEW | expected eye width in delay codes (reset 40) |
| 6 | EYE | both ends of the widest error-free run and which end the range cut |
| 7 | ERRCNT | PRBS7 errors in RUN, saturating |
| 8 | FCOUNT | clk_word count of the last 10.24 µs window at the fast ratio (1280 at lock; a window at the slow ratio counts two a cycle) |
| 9 | CMWAIT | RESET length in units of 32 clk250 cycles (8 clk_word cycles at the slow ratio), counted in band 15 (reset 0xFFFF, 8.6 to 18.6 ms) |
| 10 | BANDTOL | largest distance from 1280 that the band search accepts (reset 128) |

Training from reset takes 14.3 ms at tt, 18.9 ms at ss and 8.8 ms at ff, most of it the RESET wait
for the coupling capacitors (model with the logic, bench model in the fresh-clone CI run of
5310942).

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.71 | 1.8 | 1.89 | V |
| junction temperature | −40 | 25 | 125 | °C |
| bit rate | | 2 | | Gb/s |
| frequency offset to the far end | | | 200 | ppm (tested) |
| reference clock ref_clk | | 25 | | MHz, asynchronous |
| bias current iref | 48.5 | 50 | 51.5 | µA |
| input swing at the far end, into 100 Ω | | 800 | | mVppd |
| channel loss at 1 GHz (project's own channel model) | | 15 | | dB |

The corners of the sign-off runs are tt (1.8 V, 25 °C), ss (1.71 V, 125 °C, resistors and
capacitors high) and ff (1.89 V, −40 °C, low). The lane has run outside them at the crossed corners
(cold at low supply, hot fast dies, opposite passives); the results and misses are in the crossed
corners document.

## Receive pins and IBIS model

Each receive pad (padp, padn) has 50 Ω of res_high_po to a centre tap. A divider of about 4 kΩ
Thevenin sets the tap to about 0.67·VDD, and a MIM capacitor decouples it, so at signal frequencies
each pin shows its 50 Ω to an AC ground while its DC level is held only weakly. The link must
therefore be AC-coupled at the receive connector with 100 nF per leg. These capacitors are board
parts outside the IP. Each pad also has a gate-grounded nfet_01v8 clamp to vss and a gate-tied
pfet_01v8 clamp to vdd.

The IBIS model `ibis/rx.ibs` (Model_type Input, with `rx.ami` and `rx.so` in [Algorithmic Model])
was swept with the tap held at its common mode, so its clamp tables show the 50 Ω and not the
divider. C_comp is the pad's susceptance over ω at 1 GHz with the pads driven in antiphase. It is
lower at low frequency because the CTLE's Miller part follows its peaking. Vinl and Vinh are set
50 mV either side of the typical tap voltage. The figures are schematic, from the ngspice sweeps
of `ibis/make_ibis.py`:

| corner (IBIS column) | tap | resistance to the tap | C_comp at 1 GHz | C_comp at 10 MHz |
|---|---|---|---|---|
| tt (typ) | 1.206 V | 49.9 Ω | 200.4 fF | 176.2 fF |
| ss (min) | 1.146 V | 59.0 Ω | 205.4 fF | 179.1 fF |
| ff (max) | 1.266 V | 42.1 Ω | 198.2 fF | 172.9 fF |

## Link budget

The link budget puts the bench channel and the CTLE at each corner into a statistical eye at the
limiter input, down to BER 1e-12. The channel is SDD21 of the project's own RLGC model, and the
CTLE's poles and zeros, the channel pulses and the sampler noise come from the model's parameters.
The limiter is left out because it saturates at these levels, and the sampler's noise and offset
are referred back to its input through the limiter's small-signal gain. Every pre- and post-cursor
counts as ISI. The NEXT aggressor is an independent random source, placed at the bit offset that
closes the eye most. There is 3 ps rms random jitter at the driver and 3 ps rms on the recovered
clock. These are model estimates made by `make budget` on the committed parameters
(`tests/cases/params_CORNER.json`, schematic characterisation), not transistor results.

| corner | SDD21 at 1 GHz | loaded pads at 1 GHz | NEXT at 1 GHz | main cursor | ISI sum | NEXT sum | eye height at 1e-12 | eye width at 1e-12 |
|---|---|---|---|---|---|---|---|---|
| tt | −15.00 dB | −15.03 dB | −34.99 dB | 341.6 mV | 117.4 mV | 38.9 mV | 399.9 mV | 0.750 UI |
| ss | −15.00 dB | −14.36 dB | −34.99 dB | 444.7 mV | 155.6 mV | 50.8 mV | 507.3 mV | 0.711 UI |
| ff | −15.00 dB | −15.76 dB | −34.99 dB | 333.6 mV | 125.0 mV | 32.1 mV | 385.5 mV | 0.766 UI |

The main cursor is the response to one bit of +1 (half the 1.6 V swing of the driver's source).
The committed channel pulse ends at 50 ns with 0.12 % of its peak left, and its tail wraps, which
costs about 7 mV of height at tt against a 400 ns record.

![Channel loss](channel_loss.png) ![Bathtub at tt, ss and ff, statistical eye at ss](bathtub.png)

## Drawn detector

The pulse generator and phase detector (`pd`) are drawn by `layout/pd.py`, a klayout.db script
that places the devices in rows, runs nets inside a row on a met1 band above it and nets between
rows on met3 tracks in the channel above each row, joined by met4 risers (`make layout` writes
`build/layout/pd.gds`). Timing nets take the tracks nearest their row, and the two halves of a
differential pair are kept off neighbouring tracks. The block is 108.0 × 281.0 µm with 316
devices, the window decode's converters and NAND gates in a row of their own. It has no DRC error
in the kit's KLayout deck or in Magic's full rules, and its LVS matches `lane/pd.sp` less its
estimated wire loads (`signoff/pd.toml` in the fresh-clone CI run of 5310942).

The extracted detector does not work yet, and the lane does not lock on it. Its replica cells'
outputs carry 18 to 33 fF against the 2 to 4 fF the detector was tuned on, so its pulse is 0.60 to
1.32 UI wide and moves 143 to 173 ps with the run length before it, and bench pd on the extraction
finds no stable zero at any corner.
A detector resized for this wiring (replica cells at three quarters of the ring's widths, stronger
converters, window gates, window taps and followers) meets the density row on its own extraction
(0.004, 0.022 and 0.009 UI at tt, ss and ff, extracted layout, runs outside CI described in the
failure notes), but in the lane's characterisation its update is
slower and, driven through the delay line at ss, its curve is five times flatter, which would put
the loop's crossover at ss at 1.5 to 2.5 MHz. A fourth detector, floor-planned for short timing
nets with replica cells at 2.5 times a quarter of the ring's current, meets the row on its own
extraction (0.0034, 0.0012 and 0.0102 UI) but draws 4.19 mA and has a third less gain at tt, and
has not run in the lane's benches. A fifth, with the coupling between converter outputs written
into its wire loads and like loads on the lighter window edges, meets the row on its own extraction
(0.0012, 0.0258 and 0.0009 UI, windows within 51 ps of their crossings, schematic within 10 ps of
the extraction), but driven through the delay line at ss its curve keeps only 4.4 mV of restoring
range on its early side, because its windows sit about 45 ps late there and its pulse moves with
the pattern. All are recorded in the failure notes and none is in the lane. The lane's figures in this sheet therefore come from the detector's schematic with its
estimated wire loads.

![Layout of the detector](pd_layout.png)

## Logic flow

`rx_logic` goes through the stock OpenROAD flow on sky130hd (`flow/`, `make flow`), at the slow
(ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty corners with a 5 % derate. No hd library
sits at 125 °C, 1.71 V or 1.89 V, so these two bound the lane's range from outside. The clock is
the fastest the logic sees, clk_word at 144.6 MHz, because the band search runs from the slowest
band and stops one band step above 500 MHz at most. The largest step in the band tables is 14.0 %
(ss, band 1 to 0) and grows 1.4 % at -40 °C. The routed block has 2524 cells, no routing DRC or
antenna violation, and +0.082 ns of worst setup slack and +0.140 ns of worst hold slack, from bench
flow in the fresh-clone CI run of 5310942. The path from the sequencer's slow_mode register to the
word-clock divider is timed over one clk_word period (a multicycle of two clk250 periods), because
the divider loads the mode only on the edge where clk_word rises.

## Results per corner

The figures come from a fresh-clone run of the project's CI on commit 5310942 (`signoff run` on
`signoff/lane.toml` and `signoff/pd.toml`). Transistor figures are schematic (the detector's
schematic with estimated wire loads, see Drawn detector). Model and AMI figures are estimates from
parameters characterised in the same run at the same corner, with 3 ps rms random jitter at the
driver and on the recovered clock. Lane runs start from a hand-off within 200 ppm on the
transistor ring and compare the first 256 bits after at least 320 over which the ring's phase walks
less than 0.02 UI, so an error rate below about 1e-2 is shown only by the model's 1e6-bit runs.

| figure | limit | tt | ss | ff | from |
|---|---|---|---|---|---|
| PRBS7 errors, aggressor on | 0 | 0 in 256 bits | 0 in 256 bits | 0 in 256 bits | schematic |
| eye height at the sampler inputs | ≥ 100 mVppd at ss | 1334 mVppd | 1637 mVppd | 1161 mVppd | schematic |
| eye width at the sampler inputs | ≥ 0.45 UI at ss | 0.822 UI | 0.765 UI | 0.845 UI | schematic |
| energy per bit | ≤ 36 pJ/bit at tt (stretch 18) | 16.4 pJ/bit (18.2 mA) | 14.8 pJ/bit | 18.6 pJ/bit (19.7 mA) | schematic |
| model eye against transistors, height and width | within 20 % at tt and ss | 6.2 %, 0.9 % | 0.8 %, 0.6 % | 9.1 %, 3.4 % | model against schematic |
| AMI eye through pyibis-ami against transistors | within 20 % at tt and ss | 6.2 %, 0.8 % | 1.1 %, 1.3 % | 9.2 %, 3.6 % | AMI library against schematic |
| sampling points, transistors against model | within 0.03 UI | 0.004 UI | 0.003 UI | 0.024 UI | schematic and model |
| long PRBS7 run with the logic | 0 errors in ≥ 1e6 bits | 0 in 1000190 | 0 in 1000190 | 0 in 1000190 | model |
| jitter tolerance at 4 MHz, BER 1e-12 | ≥ 0.25 UIpp at ss | 0.76 UIpp | 0.53 UIpp | 0.75 UIpp | model estimate |
| recovered-clock jitter (stretch) | ≤ 5 ps rms | 2.2 ps | 3.1 ps | 1.8 ps | model estimate |
| detector zero shift, density 0.25 to 0.75 | ≤ 0.03 UI | 0.017 UI | 0.011 UI | 0.029 UI | schematic |
| the same, through the delay line, worst of the trained code and codes 0 and 63 | ≤ 0.03 UI | 0.045 UI (code 17) | 0.098 UI (code 63; 0.041 at code 30) | 0.043 UI (code 50) | schematic |
| the same, extracted layout | ≤ 0.03 UI | no stable zero | no stable zero | no stable zero | extracted layout |
| delay range | ≥ 0.6 UI | 1.32 UI | 1.57 UI | 1.10 UI | schematic |
| delay step | ≤ 25 ps | 13.4 ps | 16.3 ps | 11.4 ps | schematic |
| differential return loss, 10 MHz to 1 GHz | ≥ 15 dB | 30.0 dB | 20.9 dB | 21.0 dB | schematic |
| sampler offset, 10 mismatch samples | ≤ 25 mV | 8.9 mV worst | | | schematic |
| loop crossover at the trained codes | 8 to 12 MHz | 9.86 MHz | 8.32 MHz | 9.73 MHz | model |
| loop phase margin at the trained codes, with the ring's control pole and delay and the whole vctrl node as C2 | ≥ 50 degrees | 51.9 | 51.9 | 60.8 | model |
| training from reset | | 14.3 ms | 18.9 ms | 8.8 ms | model with the logic |
| highest clk_word in any logic bench case | ≤ 137.5 MHz | 131.1 MHz (loss_of_lock; 93.7 MHz in no_band) | | | model with the logic |

## Not met

These are listed in the project's pending list with their figures and reasons:

- The extracted detector does not work yet, and the lane does not lock on it. Its committed
  extraction has no stable zero, and the fifth attempt, which met the row on its own extraction,
  failed bench model's restoring-range check at ss through the delay line, so the lane's figures
  are schematic.
- Driven through the delay line as in the lane, the detector's zero moves 0.045, 0.098 and 0.043
  UI at tt, ss and ff between densities 0.25 and 0.75, against 0.03. The faster update that the
  loop needed raised these from 0.028, 0.067 and 0.033 UI, and the bench's six-point sweep carries
  up to about 0.03 UI of its own error.
- After training, the samplers move 0.45 to 0.49 UI in the eye over temperature and supply at
  fixed codes, against 0.1 UI (model, three recorded attempts). A lane trained cold and run hot at
  ss made 53 errors in 256 bits. Live traffic carries no PRBS7 to retrain on, so the host must
  retrain (CTRL.restart with a training pattern) after large temperature changes.
- Cold at low supply the detector now has a stable zero (the window decode was rebuilt), but the
  model and the lane have not run at the crossed corners since. The windows at ss and ff with
  low-R and high-R passives sit 75 and 78 ps from their crossings against 60.
- The crossover stays in 8 to 12 MHz only near the trained vctrl (measured on the loop before its
  faster update).
- Block budgets that the lane's rows absorb: the detector draws 2.8 to 3.3 mA against 0.9 mA, the
  delay line 1.9 mA against 1 mA, the CTLE and limiter slightly over 4 and 3 mA, and the
  sampler resolves 10 mV in 285 ps at ss against 250 ps.
- At ff the lane takes 18.6 pJ/bit, above the 18 pJ/bit stretch figure, which the specification
  judges at tt (16.4 pJ/bit).
- In the logic bench's no_band case the model ring runs 2.5 times fast, so clk250 runs at 375 MHz
  against the 289 MHz at which the flow times it, until the sequencer reaches FAIL; clk_word
  itself stays at 93.7 MHz there.
