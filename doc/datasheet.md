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
| cs0, cs1 | in | detector C_S field (60, 90, 120, 150 fF) |
| g0, g1 | in | transconductor field (10, 15, 20, 30 µA/V) |
| pd_en, fll_up, fll_dn, lf_rst | in | loop filter control: detector on, frequency pumps, reset to 0.5·VDD |
| rstb | in | deserialiser reset, active low |
| q0 … q7 | out | deserialised bits, q0 earliest, launched on clk250 falling |
| clk250 | out | 250 MHz byte clock, the ring divided by two |
| vdd, vss | supply | 1.8 V ±5 % |

## Logic ports and registers

`rx_logic` runs on clk_word (clk250 / 2). Its ports and its sequencer are described in the lane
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
| 8 | FCOUNT | clk_word count of the last 10.24 µs window (1280 at lock) |
| 9 | CMWAIT | RESET length in units of 16 clk_word cycles (reset 0xFFFF, about 8 ms) |
| 10 | BANDTOL | largest distance from 1280 that the band search accepts (reset 128) |

Training from reset takes 3.4 to 6.1 ms after CMWAIT (model, the lane bench's run of the logic on
the model at each corner).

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
