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
     - code_step bench, row code_step at every corner: each bit toggled at the read time with
       no charge moves out between the next hold and sample by at most 0.007 LSB at tt, against
       0.1 LSB.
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

Review of the first cut
-----------------------

A whole sign-off run of the first cut met every locked row on the schematic, and a reading of
its waveforms found the cases below. The comparator's clocking changed as a result, and a
reader with no part in that change read the changed plan before it was simulated. The cases
that reading found are marked as such. Figures are from single-corner ``signoff sim`` runs of
the bench named, on the extracted core unless the schematic is named.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - The comparator does not see the shaper's tail. The latch evaluated on every clock edge
       while the baseline cap floated, each evaluation swung it by about 180 mV through the
       input pair's gate capacitance, and at the channel bench's tolerance it stepped by about
       0.2 mV a cycle. The search ended at code 13 with the balance at 17.3.
     - breaks the trim
     - The logic's strobe output gates the comparator's clock, so the latch evaluates once per
       trial, after both switches have opened.
     - comparator_trial bench (the real shaper, baseline held through whole trials), rows
       comparator_held_error and comparator_decision at every corner: held error at most
       0.033 mV against 0.1 mV (schematic). Channel bench, rows search_decisions and
       search_balance at every corner: no wrong decision, at most 0.84 code from balance (whole
       sign-off run). ``make channel-tight`` (reltol 1e-5) found code 17 at tt, as the bench's
       own tolerance did, before the trim range was recentred (schematic).
   * - What remained at a tight tolerance: the held difference was 1.13 times the shaper's
       own change less 0.54 mV.
     - breaks the trim
     - inject fell at step 12 and sent a test charge of the other sign, whose tail reached the
       next trial. It then fell at the read, in a trial of 24 cycles (20 cycles again since
       the review of the built channel). The measurement read out
       exactly at each switch's edge, where the switch kicks out by a few mV for some 10 ns,
       and now reads it 2 ns ahead.
     - Fit of the held difference against the shaper's change over the five trials: 1.003
       times less 0.002 mV at tt, slopes 1.002 to 1.008 over the four corners (channel bench,
       schematic). Known-answer case with a kick at each switch edge.
   * - The latch's tail floated between evaluations, crept from 0.53 to 0.67 V and coupled
       2.3 mV into the held baseline (reading of the changed clocking).
     - breaks the trim
     - An NMOS grounds the tail through every reset.
     - comparator_trial bench, as above.
   * - Gated after the reset delay, the late reset edge lets a 25 ns evaluation through as the
       strobe rises (reading of the changed clocking).
     - breaks the trim
     - The strobe gates the raw clock, ahead of the delay.
     - comparator_trial bench; logic testbench checks that the strobe covers exactly one
       rising edge.
   * - No bench saw the comparator's inputs during the search (reading of the changed
       clocking).
     - hides a trim fault
     - comparator_trial bench on the real shaper. The logic testbench checks the strobe, and
       the co-simulation check's ideal comparator evaluates only inside the strobe.
     - ``make test``; comparator_trial bench at every corner.
   * - The untrimmed undershoot was read from 5 us after the charge, while at code 0 it peaks
       3.8 to 4.5 us after it.
     - understates a reported figure
     - The undershoot is the largest excursion of opposite sign anywhere after the peak, and a
       tail of the same sign is still read from 5 us on.
     - Known-answer cases with the zero mis-set, in both orders. pulse bench, row
       untrimmed_undershoot: 2.39% at tt (schematic).
   * - The decay constant is about 3.5 us where the specification asks for near 10 us.
     - misses a requirement
     - At 1 nA the units work near weak inversion, where the T unit gives at most about
       2 UT / I. Three attempts (design notes) trade the constant against pa's headroom; none
       is kept. ``make leakage-range`` records the largest leakage at which the channel still
       trims and meets the undershoot row.
     - decay bench, row decay_constant (7 to 13 us) at every corner: open, 2.5 to 5.8 us.
   * - ENC misses the 300 e stretch (305 e at tt, 338 e at ss_hot). The sink XM2 gives 27% of
       the output noise and the input device 6%.
     - misses a stretch row
     - XM2 at 80/8 um, and vref, vcn and the shaper's vbn2 filtered by triode PMOS chains
       into MIM caps.
     - noise bench, row enc_stretch: 229 e at tt and 252 e at ss_hot.
   * - Fast and hot: INL 2.9% and headroom 0.26 V at ff, 1.9 V and 85 C; at ff, 85 C and
       1.7 V the search ends at code 2.
     - breaks INL and the trim range at ff, 85 C
     - The preamplifier's load left saturation (design notes). It runs at 10 uA, and the fixed
       part of the array was 8.75 units, which centred the balance (8.25 units since the
       shorter R1, design notes).
     - Rows inl_ff_hot (0.31%) and levels_headroom_ff_hot (0.22 V, open after three
       attempts). code_sweep bench: balance 14.6 to 15.8 at the corners and 13.2 to 17.6 at
       the crossings.
   * - The crossings of the specification's ranges and the code-step run were never run.
     - hides corner faults
     - records/crossings.toml adds ss_cold with low passives, ff at 85 C and 1.7 V with low and
       high passives, and ff_cold with high passives. The crossings' first run found the load
       fault above; vgf at ss_cold with low passives is 0.194 V against 0.2 V and stays listed.
     - ``make crossings``; code_step bench, row code_step at every corner.
   * - The comparator had no estimated wire loads, and the loop benches included the blocks by
       path, so they would not simulate the drawn core.
     - hides layout effects
     - Wire loads in the comparator. ip/channel.spice has an open form (channel_open) that
       opens each loop at a pair of ports, and every loop bench uses it.
     - preamp_loop, shaper_loop and buffer_loop benches at every corner, on the extracted
       core.
   * - The input follows the supply. The detector returned to ground while the input sits a
       Vsg below VDD, so 1 mV on VDD moved out by 40 mV, as much as 2 fC.
     - breaks noise and the trim on a real supply
     - The detector returns to VDD, the input device's source, and is decoupled there at the
       chip. vref and vcn are filtered to VDD, so x and the fold node follow it as well.
     - supply_step bench, row supply_step (charge from a 1 mV step, at most the
       specification's ENC of 450 e): 337 e at tt and 431 e at ss_hot.
   * - INL near 1% at the cold corners at their balance codes, with the linearity bench at
       code 16 and tt only.
     - hides an INL miss
     - The linearity bench finds its own code by the search's binary steps on static codes,
       then sweeps 1 to 20 fC. The stated cause, forward-biased wells, is not the cause
       (design notes).
     - linearity bench, rows inl_corners and gain_20fc at every corner: ff_cold then open at
       1.03%, met at 0.84% since the shorter R1 (whole sign-off run of 2044675).

Review of the built channel
---------------------------

The channel was read again with every part of the specification built: its netlists, layout
script, model and the reports of a whole clean-clone sign-off run, with single-corner runs on
the extracted core. The cases below are the faults that reading found. Figures are from
single-corner ``signoff sim`` runs of the bench named, on the extracted core, unless the whole
sign-off run is named.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - The search's trial lasted 24 cycles, not the specification's 20 us, and nothing listed
       the departure. inject's fall drives pa below the input, and the units' reverse tail
       was still in the next trial.
     - departs from the specification
     - 20-cycle trials, with inject falling at the read, 13 us ahead of the next hold. A slow
       fall of inject cannot keep pa above the input within a trial and measured worse
       (design notes, trial of 20 cycles).
     - logic bench, row logic_trial_period: 20 us. channel bench at every corner: no wrong
       decision, balance distance -0.43 to -0.04 code, tail 0.08 to 0.17%.
   * - The decay constant's stated bound (n UT / I) was wrong. With the return near the
       input's level the unit gives at most (Vpa - Vin)/I, and a T beats that only when its
       shunt arm carries little DC current.
     - misses the specification's circuit
     - Bound corrected against the decay and levels benches at every corner. A fourth
       attempt returned the shunt arms at Mf's middle node through a slow servo: 4.72 to
       12.2 us, a spread of 2.59 against the window's 1.86. The row stands out of reach with
       four attempts' records. The decay bench prints the constant at 0.3, 1 and 3 nA.
     - decay bench, row decay_constant: open, 2.54 to 5.64 us; 5.72, 3.96 and 2.30 us at
       0.3, 1 and 3 nA at tt.
   * - The trim segments are not common-centroid: bit 0 sits 8 columns off the centre, bits
       1, 2 and 3 two, two and one, and the fixed half 8.
     - departs from the specification
     - Open: the array is to be drawn again with every segment split about Mf. The README
       states the placement as it is.
     - open list, segments_common_centroid.
   * - The model agrees with the transistors only at the 10 fC peak; at 20 fC it reads up to
       4.12% high over mismatch.
     - the model misleads chip simulations
     - Open: the model is to take the amplifier's bandwidth from an AC run and fit the units
       over the trial's 5 us.
     - open list, model_peak_20fc.
   * - The comparator's offset, about 2 codes, and not the step, sets the trim's resolution
       over mismatch.
     - limits the main figure over mismatch
     - Reported as a row; an offset-cancelled search is later work.
     - comparator_codes bench, row comparator_offset_codes: 0.97 codes sigma over ten
       samples at tt, with its trials on the 20-cycle schedule (1.12 codes in the whole
       sign-off run of 2044675, whose trials were still 24 cycles).
   * - The leakage range was stated from tt alone; at ss_hot with 3 nA pa's headroom is
       0.302 V.
     - overstates the datasheet
     - ``make leakage-range`` runs every locked corner with the channel, pulse and levels
       benches, and the datasheet states the range that holds at every corner.
     - make leakage-range (record): every row holds at 1 nA at every corner; at 3 nA the
       trim holds but pa keeps 0.299 V above a 20 fC peak; at 10 nA four wrong decisions at
       ss_cold.
   * - A detector hit during the power-up search corrupts a trial: a 1 fC pulse still
       exceeds a code 3.7 us later.
     - breaks the trim in beam
     - The datasheet's rule: the trim runs with the detector dark, and rst_n starts it
       again. A majority of trials is later work.
     - make detector-hit at tt (record): with 1 fC 2 us before the first or the second
       trial's sample the search still found code 15.
   * - The cascode level's source XMP5 left saturation at every corner, carrying 1.38 uA in
       place of 2.5 uA at ss_cold.
     - margin gone at the corners
     - XMP5 near weak inversion from a diode of its own size, and vcn one cascode Vgs above a
       PTAT drop in res_high_po (design notes).
     - levels bench, row levels_cascode_source: 0.246 to 0.569 V at the corners, 0.226 V at
       the worst crossing.
   * - The input picks up digital edges: bitb0 puts 4.4 fC onto in, bitb1 5.6 fC onto x, and
       the link to the input device is not drawn.
     - injects charge into the input
     - Open: shields, separated trim nets and the drawn link, with the array drawn again.
     - open list, quiet_input.
   * - supply_step passed by 19 e at ss_hot on in's capacitance to vss, and the VDD pad is the
       input's reference.
     - margin rests on a parasitic
     - Open: the input's reference is to get a pin of its own. The shorter R1 and the new
       cascode level leave 394 e at ss_hot.
     - supply_step bench: 312 e at tt and 394 e at ss_hot.
   * - The reset test made comp known at release, so a read before the first decision went
       unseen.
     - hides a logic fault
     - comp stays unknown until the first strobed rising edge. A strobe moved one step late
       (scratch copy) gives 5 unknown outputs.
     - reset test, row logic_reset: 0 unknown outputs.
   * - ENC depended on where .noise stopped, and the shaper's input pair gives a shelf of 70 to
       90 nV/sqrt(Hz) from 3 to 20 MHz.
     - understates ENC
     - The noise bench raises its stop a decade at a time and gives the ENC once it moves by
       less than 1 e over a decade. Three band limits were tried and none kept (design
       notes); the open list carries it.
     - noise bench, rows enc and enc_stretch, converged at 100 GHz.
   * - Text that no run supports: 8.25 fixed units in the block diagram, the shaper's 300
       and 860 ns, XMB7's 3.7 nA, the README's worst residual.
     - misleads a reader
     - The fixed part is now 8.25 units, the shaper's comment gives 182 and 661 ns as drawn,
       XMB7's 12.6 nA is from the operating point, and the README's results follow the whole
       run that it names.
     - reading.
   * - Datasheet: tsel and gsel of 1 and 1 at tt, the supply step's 394 e read as out's own,
       no load stated for out.
     - misleads a user
     - Settings as printed; the second CR-RC named; out drives the comparator only.
     - pulse and supply_step benches, four corners.
