# Lane logic

`rx_logic` trains the receive lane and delivers its data. It takes the deserialiser's bytes and
clock, divides clk250 into clk_word, and pairs the bytes into 16-bit words on clk_word. From
reset it waits for the coupling capacitors to charge, picks the ring's band, brings the ring to
500 MHz with the frequency loop, hands over to the phase detector, sweeps the delay code for the
widest error-free PRBS7 window and then runs. In RUN a PRBS7 checker counts errors and frequency
windows against ref_clk go on, so a lost lock is reported.

Frequency is measured in windows of 256 ref_clk periods (10.24 µs at 25 MHz), in which clk_word
counts 1280 cycles with the ring at 500 MHz. ref_clk is asynchronous. It is divided by four on its
own clock and the divided reference passes a two-flop synchroniser. The PRBS7 checker predicts each bit from the received bits seven and six before it
(b[n] = b[n-7] ^ b[n-6]), so it needs no seed and shows a single wrong bit as up to three errors.

The sequencer, the checker and the registers sit on clk_word. Only the reset synchroniser, the
divider and the gearbox's byte stage run on clk250, and the gearbox hands each byte pair over as
clk_word falls, half a clk_word period before it is taken. Only the reference divider runs on ref_clk. rst_n is asserted asynchronously and
released on clk250, one clk250 period before the first clk_word edge. clk250 runs free from the ring and has no reset, so
the logic can leave reset while the deserialiser is still held by rstb. The lane's control outputs
are registered decodes of the sequencer state and never glitch.

## Ports

| port | dir | width | what |
|---|---|---|---|
| clk250 | in | 1 | deserialiser clock, free-running |
| rst_n | in | 1 | reset, asserted asynchronously, released on clk250 |
| ref_clk | in | 1 | 25 MHz reference, asynchronous |
| d8 | in | 8 | deserialiser q0 to q7, bit 0 earliest, launched on clk250 falling and sampled on clk250 rising |
| clk_word | out | 1 | from a register, clk250 / 4 until a band is found and clk250 / 2 after, 125 MHz at lock |
| word | out | 16 | data word, bit 0 earliest |
| word_valid | out | 1 | high from the fifth word after rstb rises |
| band | out | 4 | ring band |
| dly | out | 6 | delay code |
| rd, cs | out | 2 each | detector R_D and C_S fields, from LOOP |
| gm | out | 2 | transconductance field, from the band table or LOOP |
| pd_en, fll_up, fll_dn, lf_rst | out | 1 each | loop filter controls |
| rstb | out | 1 | deserialiser reset, low in RESET and FAIL |
| locked | out | 1 | frequency lock, from LOCK until loss of lock or FAIL |
| fail | out | 1 | sequencer in FAIL |
| reg_addr, reg_wdata, reg_we | in | 4, 16, 1 | register write port, sampled on clk_word rising |
| reg_rdata | out | 16 | register read data, one clk_word cycle after reg_addr |

## Registers

Fields not listed read as 0. Addresses 11 to 15 read as 0.

| address | register | field | bits | reset | meaning |
|---|---|---|---|---|---|
| 0 | CTRL | restart | 0 | 0 | write 1 to restart from RESET, from any state; reads 0 |
| | | manual | 1 | 0 | EYEW and gm from the registers instead of the band table |
| | | retrain | 2 | 0 | on loss of lock in RUN, train again from BAND |
| 1 | STATUS | state | 2:0 | 0 | 0 RESET, 1 BAND, 2 FLL, 3 LOCK, 4 ALIGN, 5 RUN, 6 FAIL |
| | | locked | 3 | 0 | as the locked port |
| | | no_band | 4 | 0 | no band within BANDTOL of 1280, or BAND time-out |
| | | fll_timeout | 5 | 0 | frequency loop did not converge |
| | | lock_timeout | 6 | 0 | no four good windows in 32 |
| | | align_fail | 7 | 0 | no error-free delay code |
| | | lol | 8 | 0 | loss of lock in RUN, held until reset or restart |
| 2 | BAND | band | 3:0 | 0 | band in use, read only |
| 3 | DLY | dly | 5:0 | 0 | delay code in use, read only |
| 4 | LOOP | rd | 1:0 | 3 | R_D field |
| | | cs | 3:2 | 0 | C_S field |
| | | gm | 5:4 | 0 | written: gm used with CTRL.manual; read: gm in use |
| 5 | EYEW | eyew | 6:0 | 40 | written: expected eye width in codes used with CTRL.manual; read: the width in use |
| 6 | EYE | low | 5:0 | 0 | first code of the longest error-free run |
| | | high | 11:6 | 0 | last code of that run |
| | | cut_low | 12 | 0 | the run ends at code 0 |
| | | cut_high | 13 | 0 | the run ends at code 63 |
| 7 | ERRCNT | errcnt | 15:0 | 0 | PRBS7 errors in RUN, saturating; cleared on entering RUN and by any write |
| 8 | FCOUNT | fcount | 15:0 | 0 | count of the last window; 0xFFFF for a window with no end |
| 9 | CMWAIT | cmwait | 15:0 | 0xFFFF | RESET lasts cmwait × 32 clk250 cycles |
| 10 | BANDTOL | bandtol | 15:0 | 128 | largest distance from 1280 that BAND accepts |

Without CTRL.manual, EYEW and gm come from one constant table in `band_table_pkg`, indexed by the
band in use. The table is the same at every corner. `tools/make_band_table.py` writes it from the
model at each corner whose parameters are committed: the band that corner lands in, the gm field
of the highest crossover up to 12 MHz whose phase margin is at least 50° (at LOOP's reset fields, else
the field of the largest margin), and the model's eye width in delay codes. Margin is taken before
crossover because each gm step costs margin to the loop's delay and the detector's update pole.
LOOP resets to the detector's fastest update (R_D 0.5 kΩ, C_S about 22 fF, no fixed capacitor, with
160 µA tap followers), because the C_S update pole is the largest loss of phase margin at crossover.
Every other band takes the entry of the corner whose band lies nearest. The committed table comes
from ss (band 3: gm field 2, 29 codes), tt (band 6: gm field 1, 37 codes) and ff (band 14: gm field
2, 47 codes), where the model crosses over at 8.33, 9.86 and 9.74 MHz (`tools/make_band_table.py` on
the committed parameters).

## Sequencer

All times are in clk_word cycles. A window is 256 ref_clk periods and ends within 4103 cycles, or
it ends with FCOUNT 0xFFFF. The time-out of a state ends it in FAIL with the reason shown.

| state | lane controls | operation | leaves for | time-out |
|---|---|---|---|---|
| RESET | lf_rst, rstb low | waits CMWAIT × 8 cycles at clk250 / 4 for the coupling capacitors (0.8 ms time constant) | BAND | its own length |
| BAND | lf_rst | from band 15 towards band 0, settles 64 cycles and counts a window, and stops at the first band counting above 1280; takes the nearer of it and the band before | FLL, or FAIL no_band beyond BANDTOL | 66672 cycles, no_band |
| FLL | hold, pumps | switches to the chosen band, settles 64 cycles and counts it again; then pumps fll_up (count low) or fll_dn for N cycles and counts, N starting at 64 and halving at each change of sign down to 1 | LOCK at \|count − 1280\| ≤ 1, FAIL fll_timeout after 64 packets | 275015 cycles, fll_timeout |
| LOCK | pd_en | counts windows; locked after 4 in a row within ±2 | ALIGN, FAIL lock_timeout after 32 windows | 131296 cycles, lock_timeout |
| ALIGN | pd_en | for codes 0 to 63, settles 64 words and counts errors over 64 words; settles 64 words at the chosen code | RUN, FAIL align_fail with no error-free code | 8272 cycles, align_fail |
| RUN | pd_en | counts errors into ERRCNT and windows; two windows in a row beyond ±8 set lol and drop locked | BAND with CTRL.retrain | none |
| FAIL | lf_rst, rstb low | holds; STATUS gives the reason | RESET on CTRL.restart | none |

RESET holds band 15, the slowest, and counts clk_word cycles of the ring there at 0.5·VDD. The reset
value of CMWAIT then lasts 8.6 ms at ff (the ring at 484 MHz), 14.0 ms at tt and 18.6 ms at ss
(model, ring tables of the committed parameters), at least ten time constants of the coupling
capacitors. The band search also runs from the slow end, because the fast bands at 0.5·VDD run the
ring at up to 1.38 GHz. It stops at the first band above 1280, so the band handed to FLL runs the
ring one band step above 500 MHz at most, and clk_word at clk250 / 2 exceeds 125 MHz by that step.
The largest step in the band tables is 14.0 % (ss, band 1 to 0), and it grows 1.4 % at -40 °C, where
a cold ss die crosses 500 MHz there, so the logic is timed for clk_word at 144.6 MHz
(`flow/clock_period.py` writes the period into `flow/config.mk`). Each window's distance from 1280
is registered a cycle after the window ends, before the sequencer uses it.

Between FLL's packets none of pd_en, fll_up, fll_dn and lf_rst is high, so the loop filter holds
and the gm's offset cannot move vctrl. The FLL's first window re-counts the chosen band because the
ring may sit differently after the sweep has switched every band.

ALIGN settles at the centre of the longest error-free run of codes (the lowest run on a tie). Where
that run ends at code 0 or code 63 and is shorter than EYEW, the delay range has cut the eye, and
the centre of the run is not the centre of the eye. ALIGN then settles EYEW/2 codes inside the run's
inner edge, clamped to the range. For example, with EYEW 40 a run over codes 0 to 29 settles at
code 9. EYE gives both ends of the run and which end was cut.

## Word clock

clk_word is a single register on clk250 that toggles on every clk250 edge (clk250 / 2, 125 MHz at
lock) or on every second edge (clk250 / 4). The slow ratio holds from reset through RESET and BAND,
and in FAIL with no_band. The fast ratio takes over when BAND hands a band to FLL and holds through
FLL, LOCK, ALIGN and RUN and in the other FAIL reasons, so the frequency loop always trains at the
fast ratio. We need the slow ratio because the ring's speed before a band is found is not ours to
choose. With vctrl at 0.5·VDD even band 15 can run the ring far above 500 MHz (the no_band case runs
the model ring 2.5 times fast, 749 MHz in band 15), and at clk250 / 2 clk_word would then reach
187 MHz, well above the 144.6 MHz that the flow times. At clk250 / 4 it stays at 94 MHz there.

The sequencer decodes the ratio into a register on clk_word (slow_mode), like its other lane
controls. The divider takes it only on the clk250 edge where clk_word rises, so every clk_word period
runs at one ratio and no high or low phase is ever shorter than a clk250 period. It is the only path
from a clk_word register to a clk250 register. The flow times it over one clk_word period at the
fast ratio (two clk250 periods), the time it really has, because clk_word's own latency through the
divider and its tree is about one clk250 period (3.4 ns at the slow corner) and a one-period check
could never close. Hold is checked on the launching edge. A change takes effect one clk_word cycle after the state changes, well
inside the 64 settling cycles before the next window.

RESET counts CMWAIT × 8 cycles at the slow ratio, which lasts as long as CMWAIT × 16 at the fast one.
A window started at the slow ratio counts two for every clk_word cycle, so FCOUNT and every threshold
mean the same ring frequency at either ratio. The band search then resolves 2 counts (0.16 %, or
0.8 MHz of ring frequency at 500 MHz), far finer than the band steps of 4 to 14 % and the 128 counts
of BANDTOL. At the slow ratio clk_word falls to 28 MHz in band 15 at ss, whose 36 ns period can step
over a whole 20 ns phase of a 25 MHz ref_clk. This is why fcount divides ref_clk by four before the
synchroniser, and a window is 64 periods of the divided reference.

## Verification

The RTL is checked by `make -C rtl lint` (Verilator `-Wall` and Icarus `-Wall`, both without
warnings), `make -C rtl synth` (Yosys with read_slang; the target fails on any latch or SR cell) and
`make -C rtl reset`. `make -C rtl align` runs align alone against known maps of error-free codes
(inside the range, cut at either end, clamped, longest and lowest of several runs, none). The reset test runs rx_logic under Icarus with both clocks running, holds
rst_n low for 50 clk250 cycles, releases it and counts the output bits that are X or Z at any
clk250 edge over the next 4000 cycles, with reg_addr stepping through every register.

The closed-loop testbench runs rx_logic under Verilator with the lane model through DPI. The model
gives each clk250 period and the bits launched on its falling edge, and the testbench gives ref_clk
and drives the register port. A checker module asserts that the state is one-hot, that pd_en is
never high with fll_up, fll_dn or lf_rst, that fll_up and fll_dn are never high together, that the
codes are known and that the delay code in RUN lies in the reported run, and that every state but
RUN and FAIL is left within its time-out. An assertion that fires fails the case. Every case
prints max_clk_word_mhz, the frequency of the shortest full clk_word period (rising edge to rising
edge) that the testbench saw.

| case | options | passes when |
|---|---|---|
| bringup_tt, bringup_ff | none, on params_tt or params_ff | RUN and locked, no ERRCNT over 20 µs of RUN, delay code within 3 of the model's best, or within 0.06 UI of an eye centre where 64 codes span more than a UI |
| no_band | ring_scale=2.5 | FAIL with no_band only, locked never high |
| gm_offset_pos, gm_offset_neg | gm_offset_v=±0.005 | as bringup_tt |
| clk_stopped_reset | none | controls at reset while clk250 is stopped and rst_n released; then a locked RUN |
| cm_settle | cm_start_v=0, CMWAIT at reset | as bringup_tt |
| align_cut_low, align_cut_high | sample_shift_ui found by the case | the run ends at code 0 (63) alone, EYE names that end, the delay code is EYEW/2 inside its inner edge |
| fll_timeout | kvco_scale=0, ring_scale found by the case | FAIL with fll_timeout only, locked never high |
| loss_of_lock | kvco_scale=0 and ring_scale=1.03 after RUN | lol set and locked low |

Every case except cm_settle writes CMWAIT = 1 after reset. Two cases find their option on the
model at hand, so that they hold for any parameters. fll_timeout runs a first band search with
kvco_scale=0, takes the bands counting just above and below 1280, and sets ring_scale so that 1280
lies halfway between them before it restarts. A band is then chosen, but the FLL cannot close half
a band step. The alignment cases train once, take the eye's centre from the model's best code, its
width from EYE and the codes a UI from the best code at sample_shift_ui ±0.1, and shift the
sampling instant so that the run is cut by one end of the range and is still the longest. This is
possible only where 64 codes span less than 1 UI plus the eye, and the case fails with that reason
otherwise. `benches/logic.py` runs the cases two
at a time and the reset test, and prints `logic.failures`, `logic.cases` and
`logic.reset_unknown_bits` and `logic.max_clk_word_mhz`, the highest of the cases. The case train_long belongs to the model bench. It trains from reset
values with discharged coupling capacitors, runs at least 10^6 bits in RUN and prints the model's
errors, bits, training time and the codes found. With `+trace=FILE` the testbench writes a CSV line
every microsecond (time_us, state, band, fcount, vctrl_v, dly, errcnt).
