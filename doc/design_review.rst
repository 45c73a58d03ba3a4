Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who were given
only the requirements and the plan. Each finding below is a failing case worked through the plan by
hand, with its severity, the fix now carried by the design and the test or run that covers it. Where
the covering part is not built yet, the row says so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Windows decoded from buffered CMOS clocks lag the sampled ring phase by about 27 degrees at
       tt, so a pulse straddles the previous path near its peak and the detector has no zero.
     - breaks every lane row
     - Windows are decoded inside pd from the ring's analog phases S2 and S4 with CML gates, and S1
       and S3 reach the switches through matched CML taps.
     - pd bench, driven from the transistor ring, prints the zeros it finds over a full UI.
   * - R2
     - A pulse width copied from gate delays set at tt grows to about 0.7 UI at ss and leaves its
       window.
     - breaks ss rows
     - The pulse generator delays din through cells that track the ring on vctrl and band (see also
       case 4 of the second review).
     - pd bench prints W in UI at each corner.
   * - R3
     - The clock path (clock buffer, tap and sampler aperture) was missing from the start-code
       arithmetic, which puts the samplers 0.3 to 0.4 UI off the eye centre.
     - breaks prbs and model-eye rows
     - The characterisation measures the clock path (tap, clock buffer and sampler aperture) at the
       corner, and the model samples there.
     - bench lane prints the transistors' and the model's sampling offset from the eye centre.
   * - R4
     - The termination's divider cannot hold the pad common mode against a DC-coupled driver.
     - breaks ss lane rows
     - The link is AC-coupled at the receive connector (100 nF per leg, bench elements), and the
       driver starts at the pattern mean.
     - bench lane prints the pads' DC level.
   * - R5
     - Between pumps the gm offset still drives the loop filter, so the frequency loop hunts.
     - breaks bring-up
     - gmlf steers its output off the filter unless pd_en or a pump is on (hold). The FLL pumps
       packets of N clk_word cycles and halves N at each sign change.
     - bench gmlf prints offset and hold droop; logic bench cases gm_offset_pos and gm_offset_neg.
   * - R6
     - The loop's slow pole is longer than the settling window, and the ring starts from its
       balanced point.
     - breaks prbs at ss
     - The ring starts from an .ic at full swing at the detector's lock phase, vctrl starts at the
       characterised 500 MHz value, and the lane settles 320 bits before comparing.
     - bench lane prints the ring frequency error and the phase error at the first compared bit.
   * - R7
     - A 0.6 UI delay range centred at tt cannot reach the eye centre at ff.
     - breaks prbs at ff
     - Delay range of at least 1 UI at ff, step at most 25 ps at ss, no stage over 0.15 UI at ss.
       Where the error-free run touches code 0 or 63, alignment settles EYEW/2 inside its inner edge.
     - delay bench prints range and largest step; logic bench cases align_cut_low and
       align_cut_high.
   * - R8
     - R_D and C_S barely move Kpd, so nothing trims the loop's crossover.
     - costs jitter tolerance margin
     - A 2-bit gm field (10, 15, 20, 30 uA/V) in gmlf, chosen by band from the model.
     - bench model prints crossover and phase margin at each corner.
   * - R9
     - CI time past the 30-minute aim.
     - costs CI margin
     - One stepped transient each for ring and delay, at most two workers in the lane bench.
     - CI prints each bench's wall time.

Second review
-------------

A second reading of the plan, again without simulation, gave five more cases. Each was checked
with the shortest run that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The logic holds rstb low while rst_n is low, and rstb reset the divider that makes clk250, so
       the logic's synchronised reset release would wait for clock edges that never come.
     - lane never starts
     - The ring / 2 in des has no reset and starts by itself. rstb clears only the output register.
     - des bench (schematic, ``make bench-des``): clk250 runs at 4 ns from power-up with rstb held
       low at tt, ss and ff. Logic bench case clk_stopped_reset.
   * - 2
     - The delay code is trained once, but the clock path's fixed part moves with temperature, so a
       lane trained cold and run hot samples off the eye centre.
     - bit errors after warm-up
     - Not built yet: a drift budget at a fixed band and code, and cases trained cold and run hot.
     - Listed in ``signoff/pending``.
   * - 3
     - The termination's divider (about 4 kOhm Thevenin) charges the two 100 nF coupling capacitors
       with a 0.8 ms time constant, longer than the bring-up sequence before the detector is
       enabled.
     - bring-up fails on a good link
     - The sequencer holds RESET for CMWAIT x 16 clk_word cycles (reset value 0xFFFF, about 7 to 9 ms
       with the ring in band 0), and the model charges the pads' common mode from 0 V.
     - Logic bench case cm_settle; bench model trains from discharged capacitors.
   * - 4
     - Two full ring cells make a 1 UI pulse, and a slow cell remembers the previous run, so the
       pulse centre moves with transition density.
     - density shift over its limit
     - The pulse generator uses two cells of about half a ring stage each, on a quarter-scale copy
       of the ring's bias. W is 0.53 UI at tt (schematic, bench pd). The pulse centre still moves
       21, 12 and 39 ps between one-bit and five-bit runs at tt, ss and ff (the detector's own runs).
     - pd bench (schematic, whole signoff run): density shift 0.015 UI at tt and ss; 0.052 UI at ff
       is still over the limit and listed.
   * - 5
     - EYEW and the gm field are chosen from the corner, which a chip cannot know.
     - alignment off centre at ff
     - The logic takes both from one constant table indexed by the band it found, the same at
       every corner, written from the model at each corner by ``tools/make_band_table.py``.
     - Logic bench cases bringup_tt and bringup_ff.

Review of the first lane
------------------------

The first lane's netlists, its lane bench and its start-code search were read, and its waveforms at
tt and ff and the slipping runs at tt, ss and ff were measured. Seven findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The held C_S voltage spans about 65 mV either way in the slipping runs at tt, against about
       230 mV that Kpd implies, and at ss the whole curve sits positive, so the lane at ss does not
       start.
     - breaks every ss row
     - The cause was the measurement: at ss one pulse moves C_S 13 to 15 % of the way, so held values
       in a 4 % slip trail the phase and flatten the curve to its mean. The detector's curve is now
       solved from a slow and a fast slip with the per-pulse update fitted, and has one stable zero
       at tt, ss and ff. The pulse generator's memory and the XNOR's polarity skew are gone, and
       bench pd finds one stable zero at both densities at every corner.
     - bench model prints the stable zero and the restoring range at each corner (``rxmodel
       check``); bench pd prints the zeros at each density; bench lane runs at tt, ss and ff.
   * - L2
     - The gm's input offset holds the lock point off the detector's zero.
     - costs margin, drift
     - The gmlf bench measures offset and hold droop at every corner (0.5, 0.6 and 1.8 mV; under
       3 uV per 10 us), and the model carries both. Cutting the offset is corner work.
     - bench gmlf; logic bench cases with +5 mV and -5 mV of gm offset.
   * - L3
     - An off band switch leaves its capacitor's lower plate floating, so the ring creeps and a
       stepped-band table is wrong.
     - breaks model agreement and hand-off
     - Every off lower plate is tied to its own top plate by a keeper on while its band bit is low,
       in the ring and in the detector's replica cells. The ring is characterised with bands stepped
       in one transient.
     - ring bench (``make bench-ring``) prints the drift after a band change; the characterisation
       compares a stepped and a fixed-band run at the chosen band.
   * - L4
     - The detector's data path and the samplers' clock path do not track, so a lane trained cold
       samples off centre hot.
     - bit errors after warm-up
     - Measured, not fixed: the samplers move 0.21 to 0.48 UI over temperature and supply against
       the 0.1 UI budget, mostly the delay line, the pulse generator's CMOS stages and the clock
       buffer (Drift after training, in the project's documents).
     - ``benches/drift.py``; listed in ``signoff/pending`` (drift_case).
   * - L5
     - At ff the ring needs band 15, the top band.
     - no band on some dies
     - The band range is re-centred (fixed load 25 fF, band LSB 17 fF a side): tt lands in band 6,
       ss in 3 and ff in 14, and every locked and crossed corner reaches 500 MHz with vctrl inside
       30 to 70 % of VDD.
     - bench ringband, row ring_band_margin at tt, ss and ff and at the crossed corners.
   * - L6
     - The lane bench at ff took 21.6 of CI's 22 minutes.
     - costs the 30-minute aim
     - The model's hand-off replaces the start search. Characterisation takes about 2.5 minutes a
       corner on two workers, training on the model under 20 s.
     - CI prints each bench's wall time.
   * - L7
     - Three zero finders for the detector curve, and the lane code imports the bench driver from
       the channel, a higher floor.
     - costs clarity
     - One zero finder (``rxlane.zc``), used by the detector bench, the detector characterisation
       and the behavioural lane; the start search has gone. The driver is ``rxlane.driver``, below
       both the lane code and the channel.
     - tests/test_zc.py, tests/test_channel.py.

Review of the extended plan
---------------------------

One more reading of the specification, the plan and the first lane's figures, by a reviewer who
had no part in the plan, without simulation. Five findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - At ff the ring reaches 500 MHz only in band 15 at 0.73 V, so at mid vctrl band 15 counts 74
       to 114 high, beyond a 38-count BANDTOL, and BAND fails a good ff die.
     - breaks ff bring-up
     - BANDTOL resets to 128 counts, and the FLL's first window counts the chosen band again.
     - logic bench case bringup_ff on ff parameters; bench model at ff; the band range is re-centred
       (L5).
   * - N2
     - With floating off plates a stepped-band run reads 6.6 % off a fixed-band run.
     - breaks prbs and model-eye rows
     - Off plates held (L3); the characterisation checks a stepped run against a fixed-band run at
       the chosen band.
     - the ring characterisation in benches model and lane; bench lane prints the ring's frequency
       error at the handed band and vctrl.
   * - N3
     - A model built from zero and slope alone locks where the transistors do not.
     - false pass of jtol
     - The model carries the detector's whole curve with the lane's loads, plus the gm's offset, and
       bench model fails without one stable zero and 20 mV of restoring range on the weaker side.
     - bench model (``rxmodel check``); bench pdoffset with 10 mismatch samples at tt, row
       pd_restoring_mismatch.
   * - N4
     - ORFS with slow and fast corners reads Liberty files the stock platform does not set.
     - breaks the flow rows
     - Not built yet: the flow script sets them.
     - Listed in ``signoff/pending`` (flow).
   * - N5
     - An IBIS DC sweep with the centre tap free shows the divider's 4 kOhm, and no bench compares
       the AMI model with the transistors.
     - wrong release, ami rows never judged
     - The AMI library runs through pyibis-ami in bench lane. The IBIS file is not built yet.
     - bench lane prints ami_height_err_pct and ami_width_err_pct at each corner; ``signoff/pending``
       lists ibis.

Review of the constant-gm tails and the loop fields
---------------------------------------------------

Two changes moved the architecture: the CTLE and limiter bias their tails from their own
constant-gm references instead of the shared vbn mirror, and LOOP resets to R_D field 3 and C_S
field 0 with gm field 0, R1 12.4 kOhm and C2 53 fF. A reviewer who had no part in either read them
and worked cases by hand, with the model's ``loop`` command and short operating-point decks on the
schematic. Four findings; the start-up of both references, their currents against the energy row
and the headroom of the CTLE's tails held.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - GM_RESET stayed at field 2, so a host that sets CTRL.manual without writing LOOP.gm runs gm
       field 2: 27 degrees of margin at ss, while LOOP reads back field 0 before the write.
     - loop margin under manual control
     - GM_RESET is 0.
     - logic bench and reset test.
   * - G2
     - The model's R_D leaves out the sampling switch (184 to 521 Ohm), and its C2 is the capacitor
       alone while the vctrl node carries about 120 fF. Counted by hand, the margin at ss is 49.5
       degrees and the update pole 27 MHz, under 4 times the crossover.
     - false pass of loop_phase_margin
     - The detector is characterised at LOOP's reset fields, so its update includes the switch and
       the tap follower; measured so, the margin is about 44 degrees at ss. The node's capacitance is
       not in the model yet.
     - bench model (loop_phase_margin, loop_crossover); ``signoff/pending`` lists the margin with
       both figures.
   * - G3
     - The crossover stays in 8 to 12 MHz only near the trained vctrl: over 30 to 70 % of VDD at the
       lock band it spans 4.0 to 8.8 MHz at ss and 4.7 to 12.5 MHz at ff.
     - crossover row holds at one point
     - None yet; the gm field would follow band and vctrl at hand-off.
     - ``signoff/pending`` (loop_vctrl_range).
   * - G4
     - The limiter's second tail is out of saturation at ss_low_rc and 1.71 V (0.247 V across it
       against 0.283 V of vdsat at 2.48 mA).
     - gain loss at a crossing
     - Limiter tails w = 300 with the diode doubled.
     - bench frontend in ``corners/crossed.toml`` at ss_low_rc.

Review of the corners work
--------------------------

The corners work's netlists, logic and model were read, and the transistor lane's waveforms at tt, ss
and ff were measured. Seven findings. T1, T2, T3 and T7 are fixed. T4, T5 and T6 are built, but
rows they feed are still open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The band search started at band 0, which runs the ring at up to 1.38 GHz, so clk_word reached
       345 MHz during RESET and BAND against the flow's 125 MHz.
     - bring-up at ff; flow figures untrue
     - RESET holds band 15 and the search runs from band 15 towards band 0, stopping at the first
       count above 1280. clk_word runs at clk250 / 4 until a band is found (and in FAIL no_band),
       at clk250 / 2 after, so a ring too fast in every band cannot run the logic above its timed
       clock. The flow times clk_word at 144.6 MHz.
     - logic bench (max_clk_word, model, fresh-clone CI run of 5310942): 131.1 MHz at most, in
       loss_of_lock; 93.7 MHz in no_band, whose ring runs 2.5 times fast. bench flow. clk250 itself
       still runs above its timed frequency in no_band (``signoff/pending``, clk250_no_band).
   * - T2
     - The ring's control node carries about 0.85 pF on one diode, a pole the model's loop leaves out.
     - loop margin overstated
     - The ring's characterisation steps vctrl by 10 mV and fits the frequency's lag as a pole and a
       delay (nb and the vctrl mirror). The model's loop counts both, and its ring follows vctrl
       through one lag of their sum. Shorter mirrors at nb and pg, tried first, moved the lane's
       operating points and lost margin at ss. The repair is a faster detector update: no fixed C_S
       at LOOP's reset field and 160 uA tap followers (update pole 84 to 183 MHz), C2's MIM at about
       9 fF, and gm fields sized so that the band table finds 8 to 12 MHz with at least 50 degrees.
     - bench model (loop_phase_margin and loop_crossover, model, fresh-clone CI run of 5310942):
       51.9, 51.9 and 60.8 degrees at 9.86, 8.32 and 9.73 MHz at tt, ss and ff.
   * - T3
     - Bench pdoffset and the gm offset run at other fields than the logic sets.
     - row off the operating point
     - Bench pdoffset runs at tt at the band table's gm field (1), R_D 3 and C_S 0, with its data
       phases taken again from its own curve, and a 10 ps step. params carry the gm's offset for
       each field, and the model uses the offset of the field in use.
     - bench pdoffset (pd_restoring_mismatch); the model's tests (offset by field).
   * - T4
     - The transistors sample 0.065 to 0.13 UI from where the model does on the same bits.
     - model timing untrue
     - Bench lane timed the transistors at the clock edge and the model at the decision instant, so
       it now times both at the edge plus the samplers' aperture. The detector's swept curve is
       placed in phase through the lock point of its loop closed on the ring, which moved the
       model's zero 0.013 to 0.028 UI. The detector driven through the delay line is a row.
     - bench lane (sample_point_agreement, schematic and model, fresh-clone CI run of 5310942: 0.004
       UI at tt, 0.003 at ss, 0.024 at ff); bench pd_dly (pd_density_through_dly, listed);
       ``signoff/pending``.
   * - T5
     - At ss the lane compares while its loop is still pulling in.
     - offset read mid-transient
     - Bench lane hands over a vctrl that is exact on the transistor ring (design review U4) and
       compares the first 256-bit window from 320 bits over which the ring's phase walks less than
       0.02 UI, and prints the settling figures.
     - bench lane (fresh-clone CI run of 5310942: walk 0.002, 0.008 and 0.004 UI at tt, ss and ff,
       0 errors in 256 bits at each).
   * - T6
     - Cold at low supply the detector's window gates do not switch.
     - lane dead at a specified condition
     - The window gates are replaced by CML-to-CMOS converters on S2 and S4 and NAND2 gates, every
       edge from a converter's falling node. The detector has one stable zero at every crossing,
       tt at -40 °C and 1.71 V among them; the layout follows (DRC and LVS clean).
     - bench pd at the crossings (``doc/crossed_corners.md``, outside CI); bench model and bench lane
       at the crossings not run yet, ``signoff/pending``.
   * - T7
     - A FAIL of the Verilator bench exited 0, train_long passed with errors, ``rxmodel run``
       defaulted to 0 ppm, a slip on a 256-bit block boundary counted nothing, and phase_error_ui
       was the last crossing's.
     - a failure could read as a pass
     - FAIL ends in ``$fatal``; a long run with errors fails; one 200 ppm default; each block is
       counted at the lag held from the blocks before; the phase error is a mean over the compared
       bits. Bench lane prints each stage and the transient's progress.
     - logic bench and its tests, the model's tests (a slip on a block boundary), pytest.

Review of the drawn detector
----------------------------

The drawn detector, the loop model with the ring's control pole and benches lane and pd_dly were
read after the clean-clone CI run of 6b9a461, and the lane's waveforms and the detector's extracted
netlist were measured. U1 to U6 came from that reading and U7 from a later run of the lane on the
extraction. Each stays open with its row in ``signoff/pending`` or with the part named below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The drawn detector has no stable zero at tt, ss or ff. Its replica outputs carry 18 to 32 fF
       of wiring against the 1 to 10 fF it was sized on, so the pulse is 0.60 to 1.32 UI wide and
       the windows sit 183 to 276 ps from their crossings. The window path is CMOS gates balanced
       by MIM lag, which does not track.
     - drawn-detector row and the lane on it
     - Delays that must match from like stages under one bias or a fixed fraction of the ring
       period, timing nodes loaded above their wiring, a floor plan with short timing nets, the
       delay line's output swinging like the limiter's, and the lane on the extraction.
     - open. The delay line's output now swings and sits like the limiter's (bench delay and bench
       pd_dly), which brought the lane's sampling points at ss within 0.003 UI of the model's. A
       fifth detector, with coupling written into its wire loads, met pd_density_shift on its own
       extraction at every corner with the schematic within 10 ps, but through the delay line at
       ss its curve kept 4.4 mV of restoring range on one side in bench model, so it is not kept
       (both outside CI). pd_density_shift and pd_extracted_in_lane stay in ``signoff/pending``.
   * - U2
     - The model's C2 is the 53 fF MIM alone, while the vctrl node also carries the ring's and the
       detector's inputs and about 22 fF of wire, so each phase margin reads 2 to 2.4 degrees high.
     - loop margin overstated
     - C2 measured as the whole vctrl node by AC in the lane's wiring.
     - built: bench model prints c2_total_ff and c2_pole_mhz, and the phase margin counts the
       node (loop_phase_margin still listed in ``signoff/pending`` at tt and ss).
   * - U3
     - Bench pd_dly runs the delay line at code 32, while training found 25, 37 and 4.
     - row judged off the operating point
     - Run the trained code and codes 0 and 63, and judge the worst.
     - built: bench pd_dly runs the code trained on the corner's committed parameters and codes 0
       and 63, judged on the worst; the row is still missed and listed in ``signoff/pending``.
   * - U4
     - At ss the lane compares no bits. The model hands over a vctrl at which the transistor ring
       runs 0.13 % fast, and "settled" is the period at one instant.
     - four specification rows unmeasured at ss
     - The ring's f(band, vctrl) exact at the hand-off point, and settling judged by the phase walk
       over the compared bits (under 0.02 UI).
     - built: bench lane prints handoff_error_ppm, handoff_ring_error_ppm and the compared
       window's phase walk; ss compares 256 bits again.
   * - U5
     - The flow times clk_word at 137.5 MHz on an assumed band step of about 8 %, while the band
       tables give 9.5 % at ss and 11 to 14 % between bands 0 and 3.
     - flow rows can be untrue on some dies
     - The flow's period from the band table's largest step across 500 MHz plus the supply and
       temperature spread.
     - built: flow/clock_period.py sets clk_word to 144.6 MHz; bench flow.
   * - U6
     - Bench pdoffset's sample 1 sits in a transient operating point for the bench's whole time
       limit in every CI run.
     - costs CI time
     - The deck's phases found again on the current curve.
     - built: the transient runs under Sparse and the phases are the current curve's; bench
       pdoffset gives all ten samples.
   * - U7
     - The lane at tt on the detector's committed extraction does not lock, and the documents
       called that lane not simulated.
     - documents untrue
     - Say so in the documents.
     - built: the documents and pd_extracted_in_lane say so.
