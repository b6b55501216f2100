Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, with the
requirements and the plan alone. They worked concrete cases through it by hand and reported the
faults below, each with its failing case. A second reading of the revised plan added the cases
of the second table. The fixes are in the design; the last column names the run that covers
each case, and the figures are from single-corner ``signoff sim`` runs unless the whole
sign-off run is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - A single 100 MOhm triode PMOS is an RC line of about 120 us; at 5 us it passes 1% of
       its current, and fractional bits built as longer strings never reach their weight.
     - breaks undershoot and code
     - The feedback unit is a T of three lvt PMOS (Ra, Rb, Rc), one 0.42/20 um device each, so
       each element's RC is near 2 us and the middle node's near 1 us. Fractional bits keep Ra
       and Rb and shorten Rc.
     - code_sweep bench, rows sweep_monotonic and sweep_step_spread at every corner: monotonic,
       largest step 20% off the mean at tt and 28% at ss_hot, zero crossing at code 17.3 at tt.
   * - With R1 between x and the summing node, the on units load x and the search ends at
       code 0.
     - breaks gain, code, undershoot
     - R1 is ahead of Cd only, and the array's near ends sit on pa (see the second table,
       first case). The zero then needs 10/(1 - R1 Cd/(Rf Cf)) units; the fixed part is 8.25
       units.
     - pulse bench (gain, peaking, undershoot at codes 16 and 0) and channel bench (found
       code) at every corner.
   * - Switching a bit by its gates dumps channel charge into x and onto vgf.
     - breaks the trim
     - Every gate stays on vgf or vgfn; a trim unit's far end is steered between x and vret,
       which sit at one level, by two transmission gates.
     - The code-step run (each bit toggled at the read time, no charge) is not built yet and
       stands in the open list. The code sweep's monotonic steps show no code-dependent offset.
   * - vgf from a nA replica settles in milliseconds, and the input charges through 100 MOhm
       after power-up.
     - breaks the function and the CI budget
     - Unity-gain buffers drive vgf, vgfn, vref, vret and vwell; a reset switch across Cf sets
       the input and pa; the logic waits 60 cycles; the channel bench starts from the
       operating point with reset held.
     - startup bench, row bias_startup: 9.4 us at ss_cold, the worst corner (whole sign-off
       run).
   * - The standard pfet_01v8 leaves vgf negative at ss_cold.
     - breaks the function at ss_cold
     - Mf, the array and the replica are pfet_01v8_lvt; the input device is lvt too.
     - levels bench, rows levels_vgf (vgf at least 0.2 V) and levels_headroom: vgf 0.23 V at
       ss_cold, 0.68 V at tt (whole sign-off run).
   * - Unbalanced kickback at the comparator inputs runs the search to a code end.
     - breaks code, undershoot
     - Matched transmission gates with dummies onto two matched 1 pF MIM caps; narrow input
       pair.
     - comparator bench, row comparator_offset: sigma 0.86 mV over 30 samples (whole
       sign-off run).
   * - The hold opened on the comparator's edge and the read came one cycle early; the
       comparator kept firing into out after the search.
     - breaks undershoot
     - Switches and inject move on falling edges only, the sample opens exactly 5 us after
       injection, the comparator decides half a cycle later and the logic reads half a cycle
       after that; both switches stay open after done.
     - logic bench in Icarus (schedule and edges) and the channel bench, which records both
       comparator inputs (channel_trim.txt in its run folder).
   * - The gain N/(e Csh) follows the MIM's spread to 23.7 mV/fC at ff_cold.
     - breaks gain at ff_cold
     - gsel on Csh (0.85 to 1.15 in 10% steps) and tsel on R1 and Rsh, set at test from a
       calibrated charge at the detector input.
     - pulse bench, row gain at every corner.
   * - The RC product spans 0.73 to 1.31 of nominal; ff_cold peaks too early and ss biases
       the trim.
     - breaks peaking and the trim
     - tsel with settings -12%, 0, +13% and +25% on R1 and Rsh together.
     - pulse bench, row peaking at every corner: 543 ns at tt.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - The array's gates and wells load y as heavily as Cd, which the shaping formula omits.
     - breaks shaping and the tail
     - The array's near ends sit on pa and R1 is in series with Cd alone; the fixed units are
       recentred. The wells of Mf and the array sit on the quiet vwell rather than the near
       end, since a well on pa couples pa into x past R1 (2.5% of the peak a unit).
     - pulse bench, gain and undershoot at codes 16 and 0; channel bench, found code 13 to 16
       at the four corners and 7 to 18 over ten mismatch samples (whole sign-off run).
   * - A 1 MHz clock has no rising and falling edges 5 us apart.
     - breaks the 5 us compare
     - inject rises on the falling edge at 2.0 us, sample opens at 7.0 us, the comparator
       decides at 7.5 us and the logic reads at 8.0 us.
     - logic bench in Icarus; channel bench.
   * - A known charge through Cinj, which is MIM like Csh, hides the MIM's spread from the
       gain trim.
     - breaks gain
     - The production trim (benches/test_trim.inc) uses a calibrated charge at the detector
       input; Cinj serves the on-chip pole-zero trim only.
     - pulse bench, row gain at every corner.
   * - A linear model passes its INL row at every corner whatever the transistors do.
     - hides an INL miss
     - The model is not built yet. It must take the preamplifier's and shaper's large-signal
       transfer and the feedback unit's current against voltage from block runs, and be
       compared with the transistors at 20 fC as well as 10 fC.
     - Open list (model rows).
   * - The unity-gain bias buffers have no stability row.
     - hides an oscillation
     - buffer_loop bench, one row for each of the five buffers, 60 degrees at every corner.
     - buffer_loop bench: 88 to 92 degrees at tt.
   * - The preamplifier's upper headroom is least at ff and 85 C, which no corner covers.
     - breaks gain and the trim at ff, 85 C
     - Rows levels_headroom_ff_hot and inl_ff_hot run the levels and linearity benches at ff,
       1.9 V and 85 C.
     - whole sign-off run (see the open list).
