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

Each bench was run once at each corner with
`signoff sim corners/crossed.toml BENCH --corner C --out build/crossed/BENCH_C`, one ngspice process
at a time. The sampler ran with `--samples 10` (about 15 s a sample) on two processes. Every figure
below comes from these runs on the schematic, that is transistors with estimated wire loads.

The gmlf bench needs the detector's output common mode and the ring's vctrl at 500 MHz. At the
locked corners the deck picks them from the supply. A crossing gives them as `detector_cm` and
`lock_vctrl` in its corner's params, which signoff writes after the deck, so they replace the
defaults. The values come from the model's ring and detector characterisation (`rxlane.ringchar`,
`rxlane.pdchar`) run at each crossing on the ring and detector as last committed. The same code at
tt gives band 4, 0.883 V and 0.450 V, as in the committed tt parameters. They must be found again
whenever the ring or the detector changes.

| corner | band | lock_vctrl | detector_cm |
|---|---|---|---|
| ss_cold | none reaches 500 MHz | 0.93 V (the ss level) | 0.47 V |
| ff_hot_low | 15 | 0.85 V | 0.49 V |
| ss_low_rc | 7 | 0.87 V | 0.41 V |
| ff_high_rc | 7 | 0.96 V | 0.50 V |

At ss_cold the ring's fixed-band run at band 0 gives 452 MHz at most, at 0.9·VDD. The gmlf bench
there holds the ss lock level, and the common mode was read from the detector sweep with the ring at
band 0 and 0.93 V (about 400 MHz). Renaming the deck's parameters left the locked figures alone: at
ss through `signoff/lane.toml`, gm by field, offset and droop print exactly as before.

The front-end deck first included the channel by a path relative to the folder where
`tools/simdeck` runs it, which signoff could not resolve, so its figures below come from a copy of
the deck placed where that path reached the channel. The deck now includes `$ROOT/channel/channel.sp`,
which signoff and `tools/simdeck` both fill in.

## Results

Rows marked locked copy the specification's limits. The others hold budgets from the plan's block
table.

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
| gmlf | hold droop (mV per 10 µs) | 0.0001 | 0.0001 | 0.0037 | 0.0037 | 0.0000 | ≤ 1 | met | schematic |
| frontend | CTLE peaking at 1 GHz (dB) | 11.9 | 13.8 | 9.4 | 9.7 | 15.2 | 10 to 13 | missed at every crossing | schematic |
| frontend | CTLE bandwidth (GHz) | 6.6 | 5.5 | 7.9 | 7.1 | 6.3 | ≥ 2 | met | schematic |
| frontend | limiter gain (dB) | 14.5 | 18.4 | 8.9 | 11.5 | 18.8 | ≥ 12 | missed at ff_hot_low, ss_low_rc | schematic |
| frontend | limiter bandwidth (GHz) | 3.8 | 3.2 | 4.5 | 3.9 | 3.7 | ≥ 1.5 | met | schematic |
| frontend | limiter swing (mVppd) | 1255 | 1428 | 1069 | 1104 | 1411 | ≥ 400 | met | schematic |
| frontend | PRBS7 errors at the limiter output, 261 bits | 0 | 0 | 0 | 0 | 0 | 0 | met | schematic |
| des | PRBS7 errors, 112 bits | 0 | 0 | 0 | 0 | 0 | 0 | met | schematic |
| des | outputs high in reset | 0 | 0 | 0 | 0 | 0 | 0 | met | schematic |
| des | clk250 period in reset (ns) | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 | 3.99 to 4.01 | met | schematic |

Some figures carry no row but show where the margins went. The eye at the limiter output measured
1262, 1441, 782, 972 and 1433 mV high (tt, ss_cold, ff_hot_low, ss_low_rc, ff_high_rc). The delay
line's output fell from 555 mVppd at tt to 337 and 310 mVppd at the two low-resistor crossings, and a
one-bit pulse there moved 49 ps at code 63 against 19 ps at tt. The gm offset stayed under 4 mV.

For comparison, the same benches at the locked corners gave CTLE peaking of 11.9, 12.2 and 12.2 dB
(tt, ss, ff), limiter gain of 14.5, 15.9 and 15.1 dB, and sampler resolve times of 224, 285 and
167 ps.

## What failed

**CTLE peaking and limiter gain.** Both scale with the product of a transistor's gm and a poly
resistor. At the locked corners slow, hot transistors meet high resistors and fast, cold ones meet
low resistors, so the two errors cancel. At the crossings they add, and peaking spans 9.4 to
15.2 dB while the limiter falls to 8.9 dB at ff_hot_low. Every tail carries a mirror of the host's
fixed 50 µA, so nothing in the bias follows the resistors. The fix is a bias whose gm tracks 1/R
(a constant-gm reference on res_high_po, for example). That changes every CML block at every corner
and needs the lane rerun, so it was not made here. The front end still carries the PRBS without error
at every crossing.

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

## Not in this run

The detector, clock-path, model and lane benches were not run at the crossings, and the gmlf
operating points given for the crossings in `corners/crossed.toml` come from the ring and detector
before the re-centring, so they must be found again. The ring ran only as bench ringband, and nothing
was run on an extracted layout. The sampler's offset row took 10 seeds at every corner. The rest are
single nominal runs.
