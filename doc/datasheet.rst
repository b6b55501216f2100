Channel datasheet
=================

The channel amplifies the charge of a 2 pF PIN diode with 1 nA of leakage and shapes it
into a CR-RC pulse that peaks about 0.5 us after the charge. A folded-cascode preamplifier
integrates the charge on Cf (100 fF), and its feedback unit Mf, a T of three lvt PMOS in
triode, discharges Cf. A pole-zero network cancels the slow decay that Mf leaves. Its
resistor is an array of copies of Mf on the same gate bias, so the zero follows the pole over
process and temperature. The last few units of that array are set by a 5-bit trim, which the
channel finds by itself at power-up with a comparator and a binary search. A two-stage CR-RC
shaper follows, whose time constant and gain are set once at test by tsel and gsel.

Every figure below names the run that made it. "Whole sign-off run" means the last
``signoff run`` of the channel configuration, whose rows are listed under Results. "make
plots" means the runs made for the plots, single-corner ``signoff sim`` runs on the same
netlists.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Function
   * - in
     - input
     - Detector. It sits a Vsg below VDD, so the detector returns to vdd.
   * - out
     - output
     - Shaper output, a falling pulse from a baseline near 1.20 V at tt (pulse bench at tt on
       a4cdfbc). It drives the on-chip comparator and its route only: the shaper's phase
       margin is shown with that load alone (the comparator and 30 fF of route), so any
       further load, such as a pad, a probe or a discriminator, needs a buffer.
   * - comp
     - output
     - Comparator decision, high when the trial's tail is positive.
   * - vtp
     - input
     - Test pulse level, 1.0 V for a 20 fC test charge through Cinj (20 fF).
   * - inject
     - input
     - Test charge step on Cinj, from the trim logic.
   * - rst
     - input
     - Preamplifier reset across Cf. It also bypasses the bias filters while high.
   * - hold
     - input
     - Baseline switch of the comparator, high while the baseline cap tracks out.
   * - sample
     - input
     - Signal switch of the comparator, high while the signal cap tracks out.
   * - strobe
     - input
     - Enables the comparator's clock for one cycle of each trial.
   * - clk
     - input
     - 1 MHz clock. The comparator evaluates on the rising edge inside the strobe.
   * - trim0 to trim4
     - input
     - Pole-zero trim code. The bits weigh 1/8, 1/4, 1/2, 1 and 2 feedback units.
   * - tsel0, tsel1
     - input
     - Time constant setting of R1 and Rsh, static.
   * - gsel0, gsel1
     - input
     - Gain setting of Csh, static.
   * - vdd
     - supply
     - 1.7 to 1.9 V.
   * - vss
     - supply
     - Ground.

hold, sample, strobe, inject and trim0 to trim4 are driven by the trim logic, which reads
comp. They move on falling edges of clk.

Supplies and bias
-----------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply (vdd)
     - 1.7 to 1.9 V
   * - Temperature
     - -40 to 85 C
   * - Detector
     - 2 pF with 1 nA of leakage; the trim holds to 3 nA (see the leakage range)
   * - Clock
     - 1 MHz
   * - Test pulse level (vtp)
     - 1.0 V
   * - Power at tt, comparator clocked
     - 0.75 mW (power row, whole sign-off run)

The channel biases itself. A beta multiplier with a start-up circuit sets the currents, and
unity-gain buffers drive the feedback gates (vgf, vgfn), the shaper's reference (vref), the
trim return (vret) and the units' wells (vwell). No external reference is needed.

At power-up rst must stay high until the bias has settled, which takes at most 9.37 us after
the supply ramp at ss_cold (bias_startup row, whole sign-off run). Once rst falls, pa needs
about 20 us to reach its level. In the channel bench rst falls at 0.2 us, the production
pulses come at 25 and 33 us, and the trim logic leaves its own reset at 40 us.

The detector must return to vdd and be decoupled to vdd at the chip. The input follows the
supply through the input device, and vref and vcn are filtered onto caps to vdd for the same
reason, so that the whole channel moves with vdd. A 1 mV step of vdd with a 100 ns edge then
puts at most 394 e into the channel at ss_hot, against the ENC limit of 450 e (supply_step row,
whole sign-off run of 2044675). That figure is read through a second CR-RC of 500 ns that the
bench adds after out, as a following shaping stage would read it, and the 10 fC pulse that
scales it passes through the same filter. out itself moves further. The filter's largest
move is 0.31 to 0.42 mV (step_high and step_low), while out, which the filter passes only
through the step's edge, settles 0.87 to 0.90 mV off its earlier level, 0.90 mV at ss_hot
(out_shift_mv; supply_step bench at each corner on a4cdfbc). The bench prints no figure for
the largest move of out itself, so decoupling sized from the 394 e holds only behind such a
second stage.

Production settings
-------------------

tsel scales R1 and Rsh together, and so both time constants of the shaper. gsel scales Csh,
and so the gain. Both are static pins, set once at test.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Setting
     - R1 and Rsh (tsel)
     - Csh (gsel)
   * - 0
     - 0.88
     - 0.85
   * - 1
     - 1.00
     - 0.95
   * - 2
     - 1.13
     - 1.05
   * - 3
     - 1.25
     - 1.15

The factors are 0.88 + 0.12 tsel0 + 0.25 tsel1 for R1 and Rsh, and 0.85 + 0.1 gsel0 + 0.2
gsel1 for Csh. The nominal setting is tsel = 1 and gsel = 1.

The tester applies two calibrated 10 fC pulses at the detector input, with the trim at code
16. Cinj is not used for this, because it is a MIM cap like Csh and would hide the MIM's
spread from the gain setting.

- The first pulse, at tsel = 1 and gsel = 1, gives the peaking time. tsel is the setting
  whose factor brings it nearest to 520 ns.
- The second pulse, at the new tsel, gives the gain. gsel is the setting that brings it
  nearest to 20 mV/fC.

The second pulse is needed because tsel moves the gain by about 4%. The comparator's clock
must stay off during these pulses, because each decision kicks about 30 mV into out for some
100 ns, which the tester would read as the peak. At the four corners the pulse bench printed
tsel and gsel (test_trim_tsel and test_trim_gsel) of 2 and 2 at tt, 0 and 0 at ss_hot, 1 and
0 at ss_cold, and 3 and 3 at ff_cold (pulse bench at each corner on a4cdfbc).

Power-up trim
-------------

After its reset the trim logic waits 60 cycles and then makes five trials of 20 cycles each,
one for each bit from trim4 down, starting at code 16. One test charge is sent in the wait, on
the steps of a trial that ends where the first one starts, and no decision is taken on it. The
first trial then follows the opposite tail of an earlier fall of inject, as every later one
does.

A trial compares the shaper output just before a 20 fC test charge with the output 5 us after
it. The bit under test is kept when the tail is positive, and the search ends after the fifth
trial with done high and both switches open, 148 us after the logic leaves its reset (channel
bench at tt, done at 188 us with the reset released at 40 us).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Falling edge
     - Action
   * - 1
     - hold falls, the baseline is held.
   * - 2
     - inject rises, a 20 fC test charge enters the input.
   * - 7
     - sample falls exactly 5 us after inject, and strobe rises. The comparator evaluates on
       the rising edge that follows.
   * - 8
     - The logic reads comp, keeps or clears the bit and sets the next one. strobe and
       inject fall, and hold and sample rise unless the search has ended.
   * - 9 to 19, 0
     - Both caps track out while the tail of inject's fall settles.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Signal
     - Direction
     - Meaning
   * - hold, sample
     - logic to comparator
     - High while the baseline and signal caps track out.
   * - strobe
     - logic to comparator
     - Enables the comparator's clock for one cycle of each trial.
   * - inject
     - logic to preamp
     - A step on Cinj, 20 fC into the input.
   * - trim[4:0]
     - logic to pole_zero
     - Steers the trim units' far ends to x (1) or vret (0).
   * - done
     - logic out
     - The search has ended, and the switches stay open.

.. figure:: trim_trials.png

   The five trials at tt, after the test charge in the wait, whose two edges lie near 82 and
   88 us. Above, out and the two comparator caps. Below, the shaper's own
   change from hold to sample against what the comparator holds, with the code of each
   trial (channel bench at tt, make plots).

In that run the search found code 15, 0.08 code from the balance that its own trials give,
with no wrong decision. The comparator held the shaper's change to within 0.018 mV. Over the
corners the search found codes 15 to 16 and over ten mismatch samples codes 9 to 17, and the
tail at the found code stayed within 0.40% of the peak (whole sign-off run of 2044675).

The power-up trim must run with the detector dark, and asserting rst_n and releasing it starts
the search again. A detector hit adds its own pulse to the trial that it falls in. With 1 fC
2 us before the first trial's sample at tt, the comparator held -5.36 mV in that trial in
place of -0.79 mV. That trial clears trim4 at tt and the hit's pulse has the same sign, so the
search still found code 15, with a residual tail of 0.153%, as without the hit. The same hit
2 us before the second trial's sample left 0.78 mV of the 4.76 mV on which the decision for
trim3 rests, and that decision held (``make detector-hit`` at tt, and with HIT_TRIAL=2 for the
second trial). Since 1 fC took 3.98 mV of that margin, a hit of about 1.2 fC there would turn
the decision.

.. figure:: code_sweep.png

   Shaper output 5 us after the 20 fC test charge at every code, the quantity that each
   trial compares (code_sweep bench at tt, make plots).

One code moves that output by 0.51 mV at tt, and the sweep crosses zero at code 15.3 (make
plots). The largest step lies 23% off the mean step at tt and 31% at ss_cold
(sweep_step_spread row, whole sign-off run of 2044675). Untrimmed, at code 0, the tail is 1.84
to 2.26% of the peak over the corners (untrimmed_undershoot row, same run).

Pulse response
--------------

.. figure:: pulse_corners.png

   A 10 fC pulse at code 16 at each corner, after the production settings. The lower plot
   magnifies the tail (pulse bench, make plots).

Over the corners the gain is 18.8 to 21.5 mV/fC and the peaking time 455 to 523 ns, after
the production settings (gain and peaking rows, whole sign-off run of 2044675). The INL over
1 to 20 fC is 0.50% at tt, and up to 0.84% at ff_cold at the code that the search finds
(inl and inl_corners rows, same run).

The rows hold for charges of 1 to 20 fC, and 20 fC is the largest charge for which the channel
is specified. At 20 fC the gain stays within 19.0 to 22.2 mV/fC at every corner (gain_20fc
row), and pa keeps 0.361 V of room above its peak at tt against the 0.35 V that the levels row
asks (levels_headroom row, both from the whole sign-off run on a clean clone of 2044675). At
8.5 mV/fC on pa that margin is worth about 1 fC, so the rows were not run beyond 20 fC. At ff,
1.9 V and 85 C the room is 0.216 V, which is open.

Layout
------

.. figure:: core_layout.png

   The drawn core (``make layout``, ``make layout-png``). Mf and the array units sit in one row
   about a common centre, and Cf with the ten Cd units forms a common-centroid MIM array with a
   ring of dummies.

The core passes DRC, LVS against its schematics and the capacitance-only extraction, and the
channel's rows run on that extraction (core run of the same clean clone).

Noise
-----

ENC is an estimate from .noise around the idle operating point, integrated at the output from
1 kHz to a stop that rises a decade at a time until the ENC moves by less than 1 e, and
referred to the input by the gain of a 10 fC pulse. The comparator
stays idle with both switches tracking, since ngspice has no periodic noise analysis. ENC is
238 e rms at tt and 266 e rms at ss_hot with the 2 pF detector and 1 nA of leakage, converged
at 100 GHz (enc row, whole sign-off run of 2044675).

.. figure:: noise_breakdown.png

   Share of the output noise power by source at tt, an estimate from .noise (noise bench,
   make plots).

The shaper amplifier and Mf give the largest shares, 30% and 19%. The input device gives
about 11%, and the leakage with its bias resistor about 10% (make plots on 2044675).

Leakage range
-------------

The channel is specified to the specification's 1 nA of detector leakage. The range is the
largest leakage at which every corner keeps the found code, the residual tail, the search's
decisions, its distance from balance, the gain and pa's headroom within their rows, with the
production trim of tsel and gsel run at that same leakage, as a tester must run it at the
detector's operating leakage, since the leakage moves pa's level and with it the gain. The
table gives the spread over tt, ss_hot, ss_cold and ff_cold at each leakage, and the least
headroom above a 20 fC peak (``make leakage-range`` on the circuit of 2044675, the channel,
pulse and levels benches at each leakage).

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 16 16 16 12

   * - Leakage
     - Found code
     - Wrong decisions
     - Distance from balance, codes
     - Residual tail
     - Gain, mV/fC
     - Least headroom
   * - 1 nA
     - 15 to 16
     - 0
     - -0.45 to -0.08
     - 0.08 to 0.20%
     - 18.8 to 21.5
     - 0.361 V
   * - 3 nA
     - 17 to 18
     - 0
     - -0.92 to 0.14
     - -0.05 to 0.15%
     - 19.1 to 22.2
     - 0.299 V
   * - 10 nA
     - 17 to 31
     - 4 at ss_cold
     - up to 10.5
     - -0.51 to 0.07%
     - 20.0 to 23.6
     - 0.180 V
   * - 30 nA
     - 0 to 31
     - 2 to 5
     - up to 44
     - down to -3.57%
     - 14.0 to 25.2
     - 0.052 V
   * - 100 nA
     - 26 to 31
     - 0
     - not read
     - no pulse
     - no pulse
     - 0.022 V

At 3 nA the search trims at every corner and the gain stays in its window, but pa keeps only
0.299 to 0.321 V above a 20 fC peak at tt, ss_hot and ff_cold against the 0.35 V that the
levels row asks, so the full charge range holds at 1 nA alone. At 10 nA the search makes four
wrong decisions at ss_cold and ends at code 31, and the gain at ff_cold leaves its window. From
30 nA the output moves far from its rest and the search fails at the slow corners, and at
100 nA out sits near ground and the channel gives no pulse.

Model
-----

The channel has a real-number SystemVerilog model (model/) for the chip's own simulations. It
runs in Icarus with a fixed step of 4 ns and takes its parameters from a file that the model
bench writes from block runs at one corner. Each block of the IP is one module.

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Module
     - Equation
     - Parameters, from
   * - preamp_model
     - Cf's charge q integrates the detector current and the test charge less Mf's own
       current I_f(pa - pa0), lagged. pa follows pa0 + q (g0 + g1 q + g2 q^2) through a fast
       lag, and a tenth of it through a slow one near 200 ns.
     - I_f from a DC sweep of pa in the core and its lag from a step of pa; g0 to g2 from the
       core's response to 1 to 25 fC with the summing node held, read 1 us after each charge;
       both lags and the slow share from the 5 fC pulse; the test charge from inject's edges.
   * - pole_zero_model
     - The array's current into x is the code-0 table plus the table of each set bit, at
       pa - pa0, through the units' own lag, plus pa's coupling into x.
     - DC sweeps of pa at code 0 and with each bit alone; lag and coupling fitted to the
       charge that the units pass within 1 us of a 20 mV step of pa.
   * - shaper_model
     - R1 charges all of y's capacitance, and Cd's share of its current reaches the virtual
       ground. Rsh and Csh form the other section, and out is the DC transfer of the shaper at
       the current that the feedback carries.
     - DC sweeps of a current into x and of y at every tsel, Csh from a 250 kHz run at every
       gsel, Cd and y's capacitance from a 1 MHz run of the core with R1 on y.
   * - comparator_model
     - comp = out at sample's fall less out at hold's fall, against the offset, on the clock
       edge inside the strobe.
     - the offset from the comparator bench's own ramp.

The bench command `model` (model/model_bench.tcl) runs these decks through the sign-off's
header and netlist at the corner and sample that it is run at, so the core is the extracted
one. It reads nothing from an earlier run. It then takes tsel and gsel from the production trim
on the transistors, runs the trim search (the same RTL) on the model, and prints the model's
INL over 1 to 20 fC at the code found, its 10 fC and 20 fC peaks against the transistors' own
at that code, and the baseline shift of a seeded 100 kHz Poisson train of 10 fC pulses. The
baseline is sampled just before each pulse that follows 5 us with no pulse, so that it holds
the far tails of all earlier pulses but not the main lobe of the last one.

At tt the model's INL is 0.58%, its 10 fC peak lies 0.51% below the transistors' (19.65
against 19.75 mV/fC) and its search ends at code 13, where the transistors' own ends at 15 in
the channel bench, since the model overstates the opposite tail of inject's fall and its
search's balance moves further below the static one (design notes, trial of 20 cycles). Over the corners the INL is 0.27 to
0.95% and the peak error -0.51 to 2.83%, and over five mismatch samples at tt they are 0.42 to
0.64% and -1.22 to -0.14%. The baseline shift stays within 0.18% of the peak (whole sign-off
run on a clean clone of 2044675). The INL at ff_cold (0.95%, where the transistors' own is
0.84%) and the peak error at ss_hot are within 0.2% of their limits, so those rows are a risk.
The model knows nothing of the shaper amplifier beyond its DC transfer and its feedback at
250 kHz, so a slower amplifier is not followed. A planted fault with the Miller capacitor
drawn at ten times its area shows it, and the agreement row catches it. A run of the model bench takes about 2.5 min at one corner.

The logic's testbench runs on parameters taken at tt (model/channel_model_tt.par, made by
`make model-parameters`).

Trim logic
----------

The trim search (rtl/trim_search.sv) is the RTL that the channel bench runs in d_cosim. Three
checks stand on it.

- The self-checking testbench (tests/logic/trim_search_model_tb.sv, bench `logic`) runs the
  whole search on the model. For each case it first sweeps every code on the search's own
  schedule, takes the highest code that reads high as the reference, and then checks that the
  search ends there, that done rises and that the sweep is monotonic. The cases place the
  balance at codes 0, 1, 15, 30 and 31 and beyond both ends by scaling the fixed units, and
  set offsets of three code steps of both signs.
- The reset test (tests/logic/trim_search_reset_tb.sv, bench `reset`) asserts rst_n with comp
  unknown and checks every output bit for x or z on every edge during and after reset.
- The flow script (flow/flow.tcl, bench `flow`) takes the RTL through the stock OpenROAD flow on
  sky130hd with the slow (ss, 100 C, 1.6 V) and fast (ff, -40 C, 1.95 V) libraries and a 5%
  derate, and times the routed design at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Check
     - Result
     - Run
   * - testbench cases and failures
     - 10 cases, 0 failures
     - logic bench, whole sign-off run of 2044675
   * - unknown outputs after reset
     - 0
     - reset bench
   * - route violations
     - 0
     - flow bench
   * - worst setup and hold slack
     - 247.8 ns and 0.25 ns (fast)
     - flow bench

Every case ends at its reference code, both ends of the array and both offsets among them.
The test charge that the search sends in its wait matters here. Without it, the first trial
followed no earlier fall of inject, read one code high, and the case with the balance at 15.5
ended at 16.

The flow's hold slack of 0.25 ns at the fast corner is thin. The comparator's input delay in the constraints is
250 ns after the rising edge, since its latch resolves an exact tie by about 200 ns.

Results
-------

.. include:: datasheet_rows.rst
