# Crossed corners

The locked corners pair the slow process with a hot, low supply and the fast process with a cold,
high supply, and they move the poly resistors and MIM capacitors with the transistors. The
specification's ranges (1.71 to 1.89 V, −40 to 125 °C) and the PDK's separate resistor and capacitor
corners allow other pairings. A block whose transistors and passives cancel each other at the locked
corners can fail where they do not, so the short block benches were run once at four crossings,
outside CI. The corners, benches and rows are in `corners/crossed.toml`. The locked corners and rows
are unchanged.

| corner | process | VDD | temperature | resistors and caps | what it stresses |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 25 °C | typical | reference |
| ss_cold | ss | 1.71 V | −40 °C | high | highest thresholds at the lowest supply |
| ff_hot_low | ff | 1.71 V | 125 °C | low | fast devices at their lowest mobility into low loads |
| ss_low_rc | ss | 1.71 V | 125 °C | low | slow hot devices into low loads |
| ff_high_rc | ff | 1.89 V | −40 °C | high | the strongest devices into high loads |

## Runs

The block benches term, delay, sampler, frontend, des and ringband were run once at each corner with
`signoff sim corners/crossed.toml BENCH --corner C --out build/crossed/BENCH_C`, one ngspice process
at a time. The sampler ran with `--samples 10` (about 15 s a sample) on two processes. Every figure
below comes from runs on the schematic, that is transistors with estimated wire loads.

The detector bench (pd), the gmlf bench with new operating points, bench model and bench lane were
run later on snapshot 284b24c of the tree, in a copy that no other work changed during the runs,
with the same command and `--out build/crossed2/BENCH_C`. Bench model and bench lane each run two
simulations at once, so they ran alone. The tt column of these benches is left empty here, because
the locked configuration already runs them at tt.

The front-end deck first included the channel by a path relative to the folder where
`tools/simdeck` runs it, which signoff could not resolve, so its figures below come from a copy of
the deck placed where that path reached the channel. The deck now includes `$ROOT/channel/channel.sp`,
which signoff and `tools/simdeck` both fill in.

### Operating points

The gmlf and pd benches need the lock point of the crossing. At the locked corners both decks pick
it from the supply. A crossing gives it in its corner's params, which signoff writes after the deck,
so they replace the defaults. The values come from bench model's characterisation at the crossing
(the ring's band and vctrl for 500 MHz, and the detector's output common mode over its two sweeps).
They must be found again whenever the ring or the detector changes.

| corner | band | lock_vctrl | detector_cm | pd bench band | pd bench vctl |
|---|---|---|---|---|---|
| ss_cold | 1 | 0.824 V | 0.476 V | 2 | 1.098 V |
| ff_hot_low | 13 | 0.831 V | 0.489 V | 14 | 0.946 V |
| ss_low_rc | 8 | 0.913 V | 0.407 V | 7 | 0.716 V |
| ff_high_rc | 8 | 0.932 V | 0.505 V | 7 | 0.692 V |
| tt_cold_low | 4 | 0.798 V | 0.402 V | 6 | 1.49 V |

The pd deck drives band bit 1 high and takes vctl and the other three bits (`band0`, `band2`,
`band3`, at VDD or 0) from the params. None of the bands chosen at the crossings has bit 1 set, so
pd ran each crossing at the nearest band that has it, with that band's vctrl for 500 MHz from the
same ring table. The pulse generator's replica cells follow band and vctrl, though not exactly
across bands (see ff_high_rc below), and a crossing's own band ran only at ff_high_rc, in a copy of
the deck with bit 1 low. At ss_low_rc the characterisation stopped at the detector, and the common
mode is the mean of its two sweeps, read from their output.

The ring characterisation (`rxlane.ringchar`) stopped twice at ss_cold before it gave a table, and
was changed in the snapshot to get past it (see "What failed"). Bench model at ff_hot_low ran before
either change. Bench lane at ff_hot_low characterises again with both changes in place and found the
same band and vctrl (band 13, 0.8310 V).

## Results

Rows marked locked copy the specification's limits. The others hold budgets from the plan's block
table. The crossings' figures of gmlf, pd, model and lane come from the runs on snapshot 284b24c,
and every other figure, the tt droop among them, from the earlier runs.

| bench | figure | tt | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | limit | result | view |
|---|---|---|---|---|---|---|---|---|---|
| term | return loss, locked (dB) | 30.0 | 24.0 | 24.3 | 24.0 | 23.7 | ≥ 15 | met | schematic |
| term | resistance a side (Ω) | 49.9 | 55.4 | 44.8 | 44.6 | 55.6 | 38 to 66 | met | schematic |
| delay | range, locked (UI) | 1.32 | 1.33 | 1.30 | 1.28 | 1.35 | ≥ 0.6 | met | schematic |
| delay | range at the fast process (UI) | | | 1.30 | | 1.35 | ≥ 1 | met | schematic |
| delay | largest step, locked (ps) | 15.0 | 13.2 | 16.1 | 16.5 | 11.6 | ≤ 25 | met | schematic |
| delay | monotonic | 1 | 1 | 1 | 1 | 1 | 1 | met | schematic |
| delay | most added by one stage (ps) | 42.3 | 42.9 | 41.9 | 41.5 | 43.6 | ≤ 75 | met | schematic |
| sampler | offset, worst of 10 seeds, locked (mV) | 8.9 | 8.9 | 8.9 | 8.8 | 8.9 | ≤ 25 | met | schematic |
| sampler | resolve time for 10 mV (ps) | 224 | 299 | 217 | 285 | 167 | ≤ 250 | missed at ss_cold, ss_low_rc | schematic |
| gmlf | hold droop at the new lock points (mV per 10 µs) | 0.0001 | 0.0001 | 0.0038 | 0.0036 | 0.0000 | ≤ 1 | met | schematic |
| frontend | CTLE peaking at 1 GHz (dB) | 11.9 | 13.8 | 9.4 | 9.7 | 15.2 | 10 to 13 | missed at every crossing | schematic |
| frontend | CTLE bandwidth (GHz) | 6.6 | 5.5 | 7.9 | 7.1 | 6.3 | ≥ 2 | met | schematic |
| frontend | limiter gain (dB) | 14.5 | 18.4 | 8.9 | 11.5 | 18.8 | ≥ 12 | missed at ff_hot_low, ss_low_rc | schematic |
| frontend | limiter bandwidth (GHz) | 3.8 | 3.2 | 4.5 | 3.9 | 3.7 | ≥ 1.5 | met | schematic |
| frontend | limiter swing (mVppd) | 1255 | 1428 | 1069 | 1104 | 1411 | ≥ 400 | met | schematic |
| frontend | PRBS7 errors at the limiter output, 261 bits | 0 | 0 | 0 | 0 | 0 | 0 | met | schematic |
| des | PRBS7 errors, 112 bits | 0 | 0 | 0 | 0 | 0 | 0 | met | schematic |
| des | outputs high in reset | 0 | 0 | 0 | 0 | 0 | 0 | met | schematic |
| des | clk250 period in reset (ns) | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 | 3.99 to 4.01 | met | schematic |
| pd | zero-crossing shift, density 0.25 to 0.75, locked (UI) | | no zero | 0.0024 | no zero | 0.038 | ≤ 0.03 | missed at ff_high_rc on the deck's band 7 (0.0078 at band 8 in a copy), not measured at ss_cold, ss_low_rc | schematic |
| model | PRBS7 errors with the logic, locked | | not trained | 0 | not characterised | 0 | 0 | not measured at ss_cold, ss_low_rc | model on schematic parameters |
| model | bits compared, locked | | | 1000190 | | 1000190 | ≥ 10⁶ | met where trained | model on schematic parameters |
| model | jitter tolerance at 4 MHz, locked (UIpp) | | not trained | 0.73 | not characterised | 0.64 | ≥ 0.25 at the slow crossings | not measured at ss_cold, ss_low_rc | model on schematic parameters |
| lane | PRBS7 errors through the transistor lane, locked | | not run | 0 | not run | 0 | 0 | not measured at ss_cold, ss_low_rc | schematic |
| lane | bits compared, locked | | | 256 | | 256 | ≥ 127 | met where run | schematic |
| lane | eye height at the sampler inputs, locked (mVppd) | | | 640 | | 1366 | ≥ 100 | met where run | schematic |
| lane | eye width at the sampler inputs, locked (UI) | | | 0.84 | | 0.75 | ≥ 0.45 | met where run | schematic |

Some figures carry no row but show where the margins went. The eye at the limiter output measured
1262, 1441, 782, 972 and 1433 mV high (tt, ss_cold, ff_hot_low, ss_low_rc, ff_high_rc). The delay
line's output fell from 555 mVppd at tt to 337 and 310 mVppd at the two low-resistor crossings, and a
one-bit pulse there moved 49 ps at code 63 against 19 ps at tt. The gm offset stayed under 4 mV.

For comparison, the same benches at the locked corners gave CTLE peaking of 11.9, 12.2 and 12.2 dB
(tt, ss, ff), limiter gain of 14.5, 15.9 and 15.1 dB, and sampler resolve times of 224, 285 and
167 ps.

Bench model trained at the two fast crossings, to band 13 and delay code 27 at ff_hot_low and band
8 and code 42 at ff_high_rc. The loop crosses over at 7.8 and 9.3 MHz with 55 and 52 degrees of
phase margin, so ff_hot_low sits just under the plan's 8 to 12 MHz. The detector's weaker restoring
side is 116 and 54 mV (the model check asks for 20 mV), and the recovered clock has 2.5 and 2.3 ps
rms of jitter. The clock path's characterisation gives a clock-buffer delay of 451 ps at ss_cold,
243 ps at ff_hot_low and 242 ps at ff_high_rc (355 ps at ss in the committed parameters).

Bench lane ran the transistor lane from the model's hand-off at both fast crossings. It drew
14.9 pJ/bit at ff_hot_low and 16.7 pJ/bit at ff_high_rc, and the samplers sat 0.12 and 0.11 UI from
the eye centre. The model's eye on the same bits was 16.2 and 2.0 % higher and 3.5 % wider at both,
and the AMI library's 16.3 and 2.0 % higher and 3.6 and 3.9 % wider. The ring ran 0.01 and −0.56 %
off 500 MHz at the handed band and vctrl.

## What failed

**Detector at ss_cold: the windows never open.** Bench model's characterisation at ss_cold found a
detector curve of exactly zero at every phase (under 1 µV), so with the gm's offset of −2.8 mV the
curve has no zero and the model check stopped the bench before training. Bench pd at band 2 (ring
503 MHz) shows the same: the output stays at 0 V and three of the four window outputs never fall
below 0.84 V. A copy of the characterisation's first sweep with inner nodes saved showed why. The
pulse is there (0.61 UI wide, itself over the plan's 0.55) and the taps of S2 and S4 swing 0.78 V,
but the window gate's internal node (pd_andc, node y) peaks at 1.01 V in the quarter period where
both inputs are high, so its output inverter never pulls win_b below 1.15 V. No path gate fires and
C_S is never charged. A first pd run at ss_cold set band 6 by mistake, and with the ring at 342 MHz
(longer windows) y reached 1.19 V and the windows opened, so the gate is too slow at 500 MHz rather
than wrong in level. With both inputs high, y is charged only by the difference between the mirrored
2I and the third tail's I, through mirror pfets whose diode node sits 1.2 to 1.3 V below the supply.

Trials on a copy of the netlist at ss_cold (characterisation deck, schematic) gave the following.

| pd_andc change | y peak | win_b low | window width |
|---|---|---|---|
| none | 1.01 V | 1.15 V | never open |
| output nfet w=3 (from 1) | 0.93 V | 0.70 V | never fully open |
| tails w=10 and mirror pfets w=4 (twice) | 1.12 V | 0.65 V | never fully open |
| third tail w=3.75 (from 5) | 1.28 V | 0 V | 440 ps |
| third tail w=2.5 | 1.51 V | 0 V | 650 ps |

With the third tail at half width the slow sweep alone gave a curve from −90 to +194 mV with one
stable zero, at 0.09 UI. Its fast sweep covered only 0.71 UI, because the ring ran 1.1 % fast with
the detector switching, so no full curve was fitted. A smaller third tail moves the gate's threshold
towards one input high and widens the windows, so the fix is a third tail near 0.7 of the others'
width, set so that each window lasts one UI, and checked at every corner. That was not done, because
other work owns lane/pd.sp.

**Detector at ss_low_rc: no zero.** The characterisation's curve lies between +8 and +207 mV over
the whole UI, so it has no zero and bench model stopped there. Bench pd at band 7 (ring 502 MHz)
shows the cause: every window centre lags its sampled crossing by 51.5 ps. The window path runs
through CML gates and CMOS inverters, which are slowest with hot, slow transistors, while the
sampled taps are delayed by MIM caps behind poly loads, which are shortest at the low resistor and
capacitor corner. The 0.25 curve dips to −13.5 mV at one point and the 0.75 curve never goes below
+2.9 mV, so no stable zero is found and the density row is not measured. At ff_hot_low, with the
same passives and fast transistors, the windows lead by 41.6 ps and the detector works, so 93 ps of
the spread comes from the transistors alone. The plan's ±60 ps budget looks too loose at the slow
process, because the curve has lost its trough at +51.5 ps. The fix is to delay the sampled taps
with the same kind of gate that decodes the windows (a pd_andc-like CML stage with one input held
high), in place of the MIM lag, so that both paths move together with process and temperature. It
was not made here.

**Detector at ff_high_rc: density shift 0.038 UI at band 7.** Bench pd at band 7 and 0.692 V (ring
505 MHz) gives a zero-crossing shift of 0.038 UI against 0.03, a pulse 0.563 UI wide against the
plan's 0.45 to 0.55, a 61 ps spread of the pulse centre between run lengths, and windows 97 ps early
against ±60 ps. The crossing trains at band 8, which the deck cannot set, so a copy of the signoff
deck with band bit 1 low ran band 8 at 0.932 V (ring 495 MHz). There the shift is 0.0078 UI, the
pulse 0.547 UI wide with a 33 ps spread, and the windows 102 ps early. The row therefore fails on
the deck's band, not on the lane's operating point. The pulse was 0.016 UI wider at band 7 than at
band 8 with the ring at nearly the same rate, so the replica cells do not follow the ring exactly
across bands. The windows lead their sampled crossings by about 100 ps at both points, which fits
fast, cold transistors shortening the window path while high passives lengthen the taps' lag. The
detector still works there, but the tap delay that tracks the window path, as for ss_low_rc, is
needed to bring the lead inside ±60 ps.

**Ring characterisation at ss_cold.** The survey of all bands at mid vctrl measured each band over
4 ns, and at ss_cold the slowest bands cross zero only every 2.3 to 2.9 ns, so band 11 had one
crossing in its window and the survey stopped. The window was made 7 ns (dwell 11 ns). The fixed-band
run then gave band 1 a sharp knee (459, 483, 539 and 590 MHz at 0.51, 0.74, 0.97 and 1.20 V), and
the cubic spline through the four points dipped below its first point, so the table was refused.
Where the spline is not monotonic the monotone (PCHIP) interpolant is now used. Both changes, with
a test each, are in the snapshot only and still have to be carried into the tree. The ring itself
works at ss_cold.

**CTLE peaking and limiter gain.** Both scale with the product of a transistor's gm and a poly
resistor. At the locked corners slow, hot transistors meet high resistors and fast, cold ones meet
low resistors, so the two errors cancel. At the crossings they add, and peaking spans 9.4 to
15.2 dB while the limiter falls to 8.9 dB at ff_hot_low. Every tail carries a mirror of the host's
fixed 50 µA, so nothing in the bias followed the resistors. Both blocks now bias their tails from a
constant-gm reference (section Constant-gm tails for the CTLE and limiter), and every front-end row
is met at the crossings.

**Sampler resolve time.** The sampler needs 299 ps at ss_cold and 285 ps at ss_low_rc. It also needs
285 ps at the locked ss corner, because the sampler holds no resistor or MIM capacitor. At ss_cold the
latch node crosses mid-supply 91 ps after the clock, its buffer 193 ps, qb 229 ps and q 299 ps, so
most of the time goes to the output buffer and the set-reset latch, whose pfets turn on late at low
supply and high threshold. Single sizes were tried at ss_cold on a copy of the sampler: tail w=12
gave 305 ps, latch pull-ups w=5 gave 294 ps, buffer pfets w=6 gave 295 ps. None recovers 50 ps, so
the sampler was not changed. Note that des retimes each sampler output at least 1.5 UI after its
phase, and it made no error at any crossing.

**Ring at ss_cold.** The operating-point runs above found that the ring as first committed, loaded
as in the lane, reaches about 452 MHz at band 0 at ss_cold, short of 500 MHz at any vctrl, so the
lane could not lock there. Its colder PMOS loads widen the swing that the replica bias sets, and the
high resistor corner lowers the reference current, so the ring runs 22 % slower than at ss and 125 °C.
The ring's band range was then re-centred (fixed load 25 fF a side, band LSB 17 fF) and bench
ringband, which holds each band fixed and steps vctrl through 0.7, 0.5 and 0.3 of VDD, was run at
the locked and the crossed corners. The table gives f at 0.3, 0.5 and 0.7 of VDD for bands 0 and 15,
and how far 500 MHz sits inside the covered range at its narrower end (row ring_band_margin, at
least 10 %).

| corner | before, band 0 (MHz) | before, band 15 (MHz) | before, margin | after, band 0 (MHz) | after, band 15 (MHz) | after, margin |
|---|---|---|---|---|---|---|
| tt | 552, 626, 719 | 288, 327, 377 | 42.5 % | 819, 925, 1057 | 264, 300, 346 | 47.1 % |
| ss | 432, 491, 562 | 216, 247, 285 | 12.3 % | 656, 743, 848 | 198, 226, 261 | 60.4 % |
| ff | 882, 965, 1079 | 480, 528, 592 | 3.9 % | 1262, 1381, 1541 | 441, 484, 544 | 11.8 % |
| ss_cold | 345, 382, 442 | 169, 188, 219 | −11.5 % | 536, 592, 682 | 155, 172, 201 | 36.4 % |
| ff_hot_low | 799, 898, 1014 | 447, 503, 571 | 10.6 % | 1123, 1262, 1419 | 411, 465, 528 | 17.7 % |
| ss_low_rc | 606, 680, 769 | 334, 377, 429 | 33.1 % | 855, 957, 1077 | 307, 346, 394 | 38.5 % |
| ff_high_rc | 667, 727, 804 | 332, 362, 402 | 33.7 % | 1027, 1119, 1234 | 303, 332, 369 | 39.3 % |

Every corner now reaches 500 MHz in some band with vctrl inside 30 to 70 % of VDD. The typical
corner picks band 6 rather than the middle of the range, because ss_cold lies closer to tt than ff
does. At the band ss_cold uses, one band's vctrl span covers 1.9 band steps, under the plan's 2.

## Constant-gm tails for the CTLE and limiter

The CTLE's peaking and the limiter's gain follow gm times a poly resistor, and their tails used to
mirror the host's fixed 50 µA. Each block now biases its own tails from a constant-gm reference on
res_high_po, `ctle_tailbias` and `lim_tailbias`, held in the block's own file. It is a beta
multiplier (nfets 8 µm and 32 µm at l = 1, about 4.5 kΩ of res_high_po, 15 µA a branch at tt)
with a start-up device gated from vbn. A plain 1:1 mirror of it moves the tails only about 25 %
either way across the crossings, which is not enough, so the tail mirror takes 1.6 times the branch
current and removes a fixed 0.6 of it through an nfet on vbn. The tails then move about 1.5 times
as far as the reference. The bias block, vbn and every other block on vbn (dly, pd, gmlf, ckbuf)
are unchanged, and no port changed. The start-up and the fixed sink add four small gates to vbn.

Two sizes changed with it. More current at 1.71 V and 125 °C pushed the CTLE's w = 100 tails out of
saturation, and the peaking then fell as the current rose, so the four CTLE tails are now w = 300.
The limiter's loads went from 400 to 460 Ω, which the hot, fast, low-resistor corner needed on top
of the extra current.

| corner | CTLE peaking (dB) | CTLE bandwidth (GHz) | limiter gain (dB) | limiter bandwidth (GHz) | swing (mVppd) | ctle (mA) | lim (mA) |
|---|---|---|---|---|---|---|---|
| tt | 11.9 → 11.9 | 6.6 → 6.5 | 14.5 → 16.6 | 3.8 → 3.3 | 1255 → 1481 | 4.00 → 3.97 | 3.09 → 3.21 |
| ss | 12.2 → 12.5 | 5.1 → 5.1 | 15.9 → 18.6 | 2.9 → 2.5 | 1467 → 1854 | 3.86 → 4.10 | 2.99 → 3.32 |
| ff | 12.2 → 12.2 | 8.4 → 8.4 | 15.1 → 16.9 | 4.9 → 4.3 | 1065 → 1245 | 4.08 → 4.11 | 3.14 → 3.24 |
| ss_cold | 13.8 → 12.5 | 5.5 → 5.4 | 18.4 → 17.9 | 3.2 → 2.7 | 1428 → 1154 | 4.03 → 2.64 | 3.13 → 2.26 |
| ff_hot_low | 9.4 → 10.3 | 7.9 → 7.9 | 8.9 → 13.0 | 4.5 → 4.0 | 1069 → 1820 | 3.85 → 5.82 | 2.97 → 4.42 |
| ss_low_rc | 9.7 → 10.3 | 7.1 → 7.0 | 11.5 → 16.5 | 3.9 → 3.4 | 1104 → 2086 | 3.90 → 6.45 | 3.04 → 4.88 |
| ff_high_rc | 15.2 → 12.8 | 6.3 → 6.0 | 18.8 → 15.9 | 3.7 → 3.1 | 1411 → 880 | 4.05 → 2.20 | 3.11 → 1.74 |

Every figure is from bench frontend on the schematic. The "before" side is the bench's operating
point, AC and DC sweep on the lane before the change, without its transient. The "after" side at tt
and the four crossings is `signoff sim corners/crossed.toml frontend`, at ss and ff it is the same
deck through `tools/simdeck` with `rxlane.frontend` after it. The currents are the blocks' own
supplies with their references. Every front-end row of `corners/crossed.toml` is now met at tt, ss,
ff and the four crossings.

The PRBS7 run at the limiter output made no error in 261 bits at tt, ss, ff and the four crossings
after the change. The eye at the limiter output was 1488, 1873, 1253, 1166, 1500, 1989 and 897 mV
high at tt, ss, ff, ss_cold, ff_hot_low, ss_low_rc and ff_high_rc. The crossed runs above gave
1262, 1441, 782, 972 and 1433 mV at tt and the crossings before, and the transient was not rerun on
the old lane at ss and ff.

Bench pd holds the new limiter in front of the detector. At tt, through `signoff/lane.toml`, it
gave a zero-crossing shift of 0.000 UI (0.010 before), Kpd of 0.207 V/rad (0.197), W of 0.536 UI
(0.536), a window offset of 22.3 ps (22.1) and 2.77 mA (2.77). The delay and sampler decks hold
neither block, and at tt they gave 1.32 UI of range, a 15.0 ps step and a 224 ps resolve time, as
before. The detector, clock-path, model and lane benches were not rerun, so the model's front-end
parameters still describe the old limiter (about 1.26 Vppd at tt, now 1.48).

Both references were started from a 2 µs ramp of the supply and the host current at tt, ss_cold,
ss_low_rc and ff_high_rc, with bias and the two references alone in the deck. They reached the
operating point that `op` finds by 20 µs. The CTLE's tail gate crossed 0.5 V after 7.0 µs at
ss_cold and after 1.5 to 3.3 µs at the others. At the operating point the start-up device carries
under 2 nA at all seven corners.

At tt the two blocks draw 7.18 mA against 7.09 mA before, about 0.1 pJ/bit more. The current now
follows the corner. It is lowest at ff_high_rc (3.9 mA for both) and highest at ss_low_rc
(11.3 mA), where it was 6.8 to 7.2 mA everywhere before.

### What did not work

A 1:1 mirror of the beta multiplier moved its current by +16 to +50 % at the hot low-resistor
crossings and −23 to −33 % at the cold high-resistor ones, whether its nfets were 0.15, 0.5, 1 or
2 µm long. With it, peaking reached 13.3, 9.8, 9.8 and 13.9 dB (ss_cold, ff_hot_low, ss_low_rc,
ff_high_rc) and the limiter 10.0 dB at ff_hot_low. Stepping the host current from 0.6 to 2 times
on the old lane showed why. The limiter needs about twice its current at ff_hot_low for 12 dB,
because its short pair's gm grows more slowly than the square root of the current. The CTLE's
peaking at ff_hot_low and ss_low_rc topped out at 9.9 dB near 1.25 to 1.6 times and then fell,
because its tails left saturation. At ss_low_rc a w = 100 tail carrying 1.4 mA had 0.25 V across
it against a vdsat of 0.27 V, and its output conductance shunted the degeneration. The steeper
mirror with the old tails made this worse (7.6 to 8.3 dB at ss_low_rc), and the wider tails fixed
it.

A reading of the change afterwards found the limiter's second tail out of saturation at ss_low_rc
and 1.71 V (0.247 V across it against a vdsat of 0.283 V at 2.48 mA). The limiter's tails are now
w = 300 as the CTLE's are, with their diode doubled so the current stays. At tt the front end then
gives 11.9 dB of peaking and 16.5 dB of limiter gain, and at ss_low_rc 10.3 dB and 16.5 dB, with no
error in 261 bits at either (`signoff sim corners/crossed.toml frontend`, schematic).

## Window decode rebuilt (design review T6)

The window gates (pd_andc) could not switch cold at low supply. Their DC levels were right: with both
inputs high the gate's node y settles at 1.41 V at ss_cold. The failure was speed. With one input
high the tails sink more than the mirror gives, so y and the pair's tail nodes fall to 0.1 to 0.35 V
and the tails leave saturation. y must then climb about 0.65 V to an inverter threshold near 1.0 V,
and the 0.15 µm mirror pfets lose current as it rises (45 µA at 0.4 V, 21 µA at 1.0 V, into 11.6 fF),
so y peaked at 1.03 V. Wider or longer mirror pfets gave more current but as much more capacitance,
and a lower tap common mode changed nothing.

The windows are now made by four CML-to-CMOS converters on S2 and S4, one a polarity (the pulse
generator's pd_c2c), and four NAND2 gates. Both edges of every window come from a converter whose
internal node falls, which is the edge that tracks across corners: the opening edge through one
inverter and the closing edge through two. The NAND's narrow nfets and wide pfets trim the window to
one UI. The converters draw 480 µA against the gates' 600 µA. Bench pd on the schematic (`signoff sim`
on copies of the configurations pointing at a copy of the cells of commit 7754d18 with the new
decode, outside CI; tt_cold_low at a vctl of 1.49 V):

| corner | zero shift, density 0.25 to 0.75 (UI), before and after | window offset (ps), before and after | detector current (mA), before and after |
|---|---|---|---|
| tt | 0.0043, 0.0074 | −22.2, −13.1 | 2.772, 2.754 |
| ss | 0.0023, 0.0014 | +15.5, +28.8 | 2.553, 2.473 |
| ff | 0.0156, 0.0050 | −50.5, −21.2 | 3.007, 3.005 |
| ss_cold | no stable zero, 0.0049 | none, +21.1 | 2.482, 2.495 |
| tt_cold_low | no stable zero, 0.0118 | none, −5.6 | 2.701, 2.717 |
| ff_hot_low | 0.0045, 0.0015 | −42.3, −1.4 | 2.888, 2.842 |
| ss_low_rc | no stable zero, 0.0009 | none, +74.8 | 2.657, 2.629 |
| ff_high_rc | 0.056, 0.045 | −97.9, −77.5 | 2.780, 2.773 |

Every crossing now has one stable zero. ff_high_rc still misses the density shift, from the pulse
generator at the deck's band 7 (its pulse centre moves 62 ps with run length), and the windows at
ss_low_rc and ff_high_rc stay outside the plan's ±60 ps. At ss_low_rc the curve's weaker restoring
side is 36 mV. Other decodes tried first: a wider third tail (ss_cold opened but tt grew to 1.30 UI),
a feedback resistor round the output inverter (win_b reached only 0.43 to 0.57 V), windows from both
edges of the converters (0.73 UI at ss_cold against 0.92 at tt), from rising edges only (the centre
moved 116 ps between tt and ss_cold), and nfet gate caps in place of the MIM lag caps (about 10 ps
better at the two crossings, but the density shift rose to 0.019 UI at tt and 0.024 at ff).

Bench model and bench lane have not run at any crossing with the new decode, so `make crossed` has
not shown the lane locked there, and the T6 row stays open in `signoff/pending`. `make crossed` was
not run on the committed lane (547fe9f) either: its detector is this decode, but R1 has since moved
from 11.8 to 12.4 kohm and the detector's curve is now placed by its closed loop, so the lock points
above must be found again before it runs.

## Not in this run

Bench model trained at ff_hot_low and ff_high_rc only, so bench lane ran there and not at ss_cold or
ss_low_rc, where it stops at the same characterisation. The pd bench ran each crossing at a band
next to its own, and the pd_andc trials ran at ss_cold alone, on the characterisation's deck. The
ring ran only as bench ringband and inside the model's characterisation, and nothing was run on an
extracted layout. The sampler's offset row took 10 seeds at every corner. The rest are single
nominal runs.

## Delay line's new output stage (not run at the crossings)

The delay line's output stage changed in c18418f, and the band table's gm fields changed in d5b3491
(ss and ff take field 1). `make crossed` has not run on either, so no figure above covers the lane
or the model at the crossings with them. The crossed rows stay in `signoff/pending`.

## The loop's faster update (not run at the crossings)

The commits behind c18418f and d5b3491 landed as 6fc5fc4 and dc69ec1 (their own commits did not
land). Since then the detector's update became faster (no fixed C_S at LOOP's reset field, 160 µA
tap followers), C2's MIM became about 9 fF and the gm fields and band table changed (tt field 1,
ss and ff field 2), in 5310942. `make crossed` has not run on any of these, so no figure above
covers the lane, the model or the detector at the crossings as they now stand.
