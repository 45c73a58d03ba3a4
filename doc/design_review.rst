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
     - The lane bench measures the clock path at the corner and picks the delay code from it. The
       model's clock path is not built yet.
     - bench lane prints the sampling instant's offset from the eye centre.
   * - R4
     - The termination's divider cannot hold the pad common mode against a DC-coupled driver.
     - breaks ss lane rows
     - The link is AC-coupled at the receive connector (100 nF per leg, bench elements), and the
       driver starts at the pattern mean.
     - bench lane prints the pads' DC level.
   * - R5
     - Between pumps the gm offset still drives the loop filter, so the frequency loop hunts.
     - breaks bring-up
     - gmlf steers its output off the filter unless pd_en or a pump is on (hold). The FLL packets
       belong to the logic, which is not built yet.
     - gmlf hold droop from its own bench; the logic bench case with a gm offset is not built yet.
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
       Alignment's end handling belongs to the logic, which is not built yet.
     - delay bench prints range and largest step at each corner.
   * - R8
     - R_D and C_S barely move Kpd, so nothing trims the loop's crossover.
     - costs jitter tolerance margin
     - A 2-bit gm field (10, 15, 20, 30 uA/V) in gmlf.
     - The model's crossover and margin print is not built yet.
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
       low at tt, ss and ff. The logic bench case with clk250 stopped is not built yet.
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
     - Not built yet: the sequencer must hold in reset until the common mode has settled, or the
       centre tap must be precharged. The arithmetic holds for the drawn divider.
     - Listed in ``signoff/pending``.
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
     - Not built yet: the logic takes both from a fixed table indexed by the band it found, from the
       same register reset values at every corner.
     - Listed in ``signoff/pending``.
