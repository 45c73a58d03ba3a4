# Lane model

The C++ model in `model/` runs the lane's loops fast enough to train the logic and to count a million
bits. It steps once a UI with sub-UI event times, one class a block, and takes every number from
`params.json`, which the characterisation in `rxlane/` writes from block decks at one corner. The
receive AMI library wraps the same classes.

## Time references

Every phase in the model is referred to two waveforms of the transistor lane, so that a figure read
on the model can be found again on the transistors.

- **Data** is the limiter's differential output at the sampler inputs, `v(dp) - v(dn)`.
- **Ring boundaries** are the rising zero crossings of `S1 = v(s1p) - v(s1n)` at the ring's own
  outputs, and every quarter of the ring period after them (0, 90, 180 and 270 degrees).
- **Detector phase** `e` of a data crossing is its time after the latest ring boundary, in UI, in
  [0, 1). The detector's curve is its settled output against `e`.
- **Sampling instants** of the samplers on ck1, ck3, ck5 and ck7 are the rising zero crossings of
  S2, S4, -S2 and -S4 at the ring plus `t_ckbuf_s + t_ap_s`. S2 crosses 45 degrees (half a UI) after
  S1.

A zero of the detector's curve (with the gm's offset added) is stable where its slope times
`gmlf.sign` is negative, because the ring's frequency rises with vctrl. On this lane `gmlf.sign` is
-1, so the stable zero is where the output rises with `e`: data that comes late makes the output
positive, which lowers vctrl and slows the ring.

## params.json

All values are SI (seconds, volts, hertz, ohms, farads). Voltages are differential unless named
otherwise. A missing key, a wrong type, a list of the wrong length or a value that is not finite is
an error that names the key. The characterisation also writes `generated_by`, `notes`, `cpu_s` and
`checks`, which the model does not read.

| key | what |
|---|---|
| `format` | 1 |
| `corner`, `vdd`, `temp_c`, `source` | the corner, and `schematic` or `extracted` |
| `ui_s` | 500e-12 |
| `channel.dt_s` | sample step of the pulse responses, `ui_s / 32` |
| `channel.thru_v` | differential pad voltage for a one-UI pulse of +1 V differential driver EMF (60 ps edges, first edge starting at t = 0), receiver loaded by its termination and pads, from t = 0 |
| `channel.next_v` | the same from the aggressor's driver (NEXT at the receive breakout) |
| `driver.swing_v` | differential EMF of the bench driver, peak to peak (1.6) |
| `common_mode.final_v` | pads' settled DC level (centre tap) |
| `common_mode.tau_s` | time constant of the coupling capacitors charging through the divider |
| `common_mode.ctle_min_v` | pad common mode below which the CTLE passes no signal |
| `frontend.ctle_gain` | CTLE DC gain, pads to limiter input |
| `frontend.ctle_zeros_hz`, `frontend.ctle_poles_hz` | real zeros and poles of the CTLE |
| `frontend.lim_gain`, `frontend.lim_vsat_v` | limiter as `vsat * tanh(gain * x / vsat)` |
| `frontend.lim_poles_hz` | real poles after the limiter's tanh |
| `frontend.latency_s` | pure delay from pads to sampler inputs beyond the poles |
| `delay.code_s` | 64 delays of dly, input to output, code 0 to 63 |
| `pd.curve_phase_ui`, `pd.curve_v` | the detector's settled output against `e` over one UI, offset included, at `pd.curve_code` with the lane's loads, placed in phase through the lock point of the detector's loop closed on the ring |
| `pd.curve_code`, `pd.curve_rd`, `pd.curve_cs` | delay code and R_D, C_S fields of the curve |
| `pd.width_s`, `pd.t_pg_s` | pulse width and the pulse's start after the data crossing at dly's output |
| `pd.rd_ohm`, `pd.cs_f` | R_D and C_S by field (4 each) |
| `pd.kpd_v_per_rad` | slope at the stable zero per radian of ring phase (information) |
| `pd.update` | fraction of the way to the curve that one pulse moves V_CS at the curve's fields; other fields scale its time constant by R_D C_S |
| `gmlf.gm_a_per_v` | transconductance by g field (4) |
| `gmlf.pole_hz` | the gm's pole by g field (4): the single pole whose phase lag matches the gm's from 1 to 30 MHz, with its output held at the lock level. The loop's gain and the current into the loop filter both pass through it |
| `gmlf.offset_v` | gm input offset by g field (4), added to the detector's output at the field in use |
| `gmlf.droop_v_per_s` | vctrl drift in hold (signed) |
| `gmlf.r_ohm`, `gmlf.c1_f` | loop filter's resistor and main capacitor |
| `gmlf.c2_f` | C2: the whole vctrl node as rx_lane wires it (the MIM, the ring's and the detector's vctrl inputs, the gm's output and the wire), from an AC run of the lane's wiring at the lock band and vctrl with the filter's R and C1 branch taken off, read at 10 MHz |
| `gmlf.c2_mim_f` | the filter's C2 capacitor alone (information) |
| `gmlf.reset_v` | vctrl with lf_rst high |
| `gmlf.fll_v` | differential gm input forced by fll_up (fll_dn forces the negative) |
| `gmlf.sign` | +1 where a positive gm input raises vctrl, else -1 |
| `gmlf.vctrl_min_v`, `gmlf.vctrl_max_v` | vctrl's range |
| `ring.bands` | 16 entries `{band, vctrl_v[], f_hz[]}`, vctrl rising: the loaded ring's points at the band chosen for 500 MHz, and every other band that curve scaled by a stepped survey at mid vctrl (about 1 %) |
| `ring.stage_jitter_s` | rms jitter of one stage crossing, from .noise of one stage |
| `ring.control_pole_hz`, `ring.control_delay_s` | the ring's frequency after a 10 mV vctrl step at the chosen band and vctrl, fitted as a pole and a delay: the tail bias node nb and the vctrl mirror. The loop takes both; the lane's ring follows vctrl through one lag of their sum |
| `clock_path.t_tap_s`, `clock_path.t_ckbuf_s`, `clock_path.t_ap_s` | detector tap, clock buffer and sampler aperture delays |
| `sampler.offset_v` | the four samplers' offsets |
| `sampler.noise_v_rms` | input-referred noise of one decision |

## Verilator interface

`model/dpi.cpp` exports, for the SystemVerilog testbench:

```
import "DPI-C" function int  rxm_init(input string params, input string options);
import "DPI-C" function void rxm_step(input bit [31:0] controls, output bit [63:0] result);
import "DPI-C" function real rxm_read(input int what);
import "DPI-C" function void rxm_set(input string key, input real value);
```

`rxm_init` returns 0, or prints the reason and returns non-zero. Options are `key=value` words:
`seed`, `ppm` (driver rate against 2 Gb/s), `aggressor` (0 or 1), `cm_start_v` (pads' initial DC
level, default `common_mode.final_v`), `gm_offset_v` (added to the `gmlf.offset_v` of the field in use), `ring_scale`
(multiplies every ring frequency), `kvco_scale` (multiplies the ring's frequency change from the
vctrl of its band's reset point), `sample_shift_ui` (moves every sampling instant). `rxm_set` changes
one of them while running. The defaults are 1, 200, 1, final, 0, 1, 1 and 0.

Each `rxm_step` runs the lane for one clk250 period under the controls given and returns the eight
bits the deserialiser launches on the next falling edge of clk250, with that period's two halves.

| controls bits | port | result bits | what |
|---|---|---|---|
| 3:0 | band | 7:0 | d8, bit 0 earliest |
| 9:4 | dly | 31:8 | clk250 high time, fs |
| 11:10 | rd | 55:32 | clk250 low time, fs |
| 13:12 | cs | 63:56 | 0 |
| 15:14 | gm | | |
| 16 | pd_en | | |
| 17 | fll_up | | |
| 18 | fll_dn | | |
| 19 | lf_rst | | |
| 20 | rstb | | |

`rxm_read` gives 0 time (s), 1 vctrl (V), 2 detector output with gm offset (V), 3 phase error against
the stable zero (UI), 4 bits compared, 5 bit errors, 6 ring frequency (Hz), 7 pads' common mode (V),
8 sampling offset from the eye centre (UI), 9 the delay code whose sampling instant lies nearest
the eye centre, 10 C1's voltage (V), 11 S1's phase (rad, 0 at its rising zero crossing).

Bits are compared in blocks of 256 decisions against the sent pattern at 128 lags. A count takes its
lag from its own first block, and each later block is counted at the lag held from the blocks before
it and only then moves to a better lag. A slip therefore counts wherever it falls, a block boundary
included, and costs up to about one block of errors. Read 3's phase error is the mean over the
crossings since the count began. The eye centre of reads 8 and 9 is the mean
data crossing plus half a UI. While rstb is low and lf_rst is high the model skips the data path and
only runs the ring, the common mode and the loop filter; on leaving that state it runs the data path
64 UI before it samples again. Any failed call (an exception, an unknown key for `rxm_set`, an index
that `rxm_read` does not know) prints the reason and ends the simulation with status 2.

## Command line

`build/model/rxmodel` runs the model without the logic. Each subcommand prints `name = value` lines,
the noise and jitter it assumes as `# ` lines, and exits non-zero on any error.

| subcommand | what |
|---|---|
| `check PARAMS` | the curve plus the gm's offset has exactly one stable zero and 20 mV of restoring output on its weaker side, else exit 3 |
| `loop PARAMS --band B --vctrl V --gm G --rd R --cs C` | crossover and phase margin of the type-II loop |
| `run PARAMS --band B --code D --vctrl V --bits N` | the lane locked with fixed codes, errors over N bits |
| `eye PARAMS ... --bits-file F --start T0 --settle N --compare M --out CSV` | the waveform at the sampler inputs and the sampling instants, and the ring's phase for the transistor lane's start |
| `jtol PARAMS --band B --code D --vctrl V` | sinusoidal jitter tolerated at 4 MHz |
| `jitter PARAMS --band B --vctrl V --gm G --rd R --cs C` | recovered-clock jitter from the ring's stage jitter, filtered by the loop |

The eye CSV has the columns `kind,time_s,value`: `wave` rows at UI/32 and `sample` rows carrying the
sent bit. `--edges-file` takes the driver's edge times of the transistor deck, so both lanes see the
same jitter. `handoff.ring_phase_rad` is S1's phase at t = 0, run back from the first compared bit at
a quarter of the data rate.

## Receive AMI library

`make ami` builds `build/ami/rx.so` with g++ from `model/ami.cpp` and the model's own library. It
exports the IBIS AMI functions `AMI_Init`, `AMI_GetWave` and `AMI_Close`, and `ami/rx.ami` declares
its parameters. Every In parameter is required except `seed`.

| parameter | usage | what |
|---|---|---|
| `params` | In | path of `params.json` at the corner |
| `band`, `delay_code` | In | ring band (0 to 15) and delay code (0 to 63) |
| `vctrl` | In | loop filter voltage at the start, V, within `gmlf.vctrl_min_v` to `gmlf.vctrl_max_v` |
| `gm`, `rd`, `cs` | In | fields of LOOP (0 to 3) |
| `seed` | In | seed of the ring's phase noise and the samplers' noise (default 1) |
| `status` | Out | `waiting`, `locked`, or `error: ` and the reason |
| `vctrl_v` | Out | loop filter voltage at the end of the last `AMI_GetWave` call |

The library runs only at the model's own grid: `bit_time` must equal `ui_s` and `sample_interval`
must equal `channel.dt_s` (UI/32). `AMI_Init` passes every row of the impulse matrix, the channel's
and each aggressor's, through the CTLE (`frontend.ctle_gain`, zeros and poles) in place. It returns 0
on a bad parameter, a garbled `params.json` or a detector curve without exactly one stable zero, and
its message then begins with `error:` and names the key.

`AMI_GetWave` takes the differential pad voltage, in whole UIs (32 samples each), and runs the whole
lane on it: CTLE, limiter, detector, loop filter, ring and samplers with the noise `rxmodel eye`
assumes. It returns the sampler inputs `v(dp) - v(dn)` on the input's time axis, so the front end's
latency stays in the waveform. The ring starts as `rxmodel eye` starts it. It waits for the first 64
data crossings, then locks to them at `vctrl` and the loop tracks from there. Where 64 crossings do
not arrive within 192 UI, it locks to those it has. `clock_times` carries the sampling instants less
half a UI, at most one a bit of the call and ended by -1, and none before the lock. Instants that fall
near the end of a call are given in the next call, because the clock runs 2 to 3 UI behind the data
it has been handed. After a failure the call returns 0, the waveform is NaN and every later call fails.

`rxlane/ami.py` drives the library through pyibis-ami. It builds the pad voltage of the bench's bits
and edges from `channel.thru_v` and `channel.next_v`, calls `AMI_Init` on the impulse responses of
both and `AMI_GetWave` once on the whole waveform, and measures the eye on the bits that
`rxmodel eye` compares. Bench lane prints that eye beside the transistors' as `ami_eye_height_mv`,
`ami_eye_width_ui`, `ami_height_err_pct` and `ami_width_err_pct`.
