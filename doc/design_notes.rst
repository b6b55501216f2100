Design notes
============

Each entry is a failure met while the channel was designed, with its cause and the fix.
The runs named are single-corner ``signoff sim`` runs of the bench given, at tt unless said.
Figures marked scratch come from development decks of the blocks alone, which were not kept.

Buffers with their input pair in triode
---------------------------------------
The first vref buffer sat 56 mV below its input (scratch operating point). The standard PMOS of the mirror load has a
threshold near 1 V, so its diode held the pair's drain at 0.7 V while the pair's tail sat at
0.66 V. The same held for the shaper amplifier, whose summing node then sat 10 mV off vref.
The mirror loads of both are now pfet_01v8_lvt, which leaves the pair about 0.5 V of drain
voltage (operating-point run).

Code-dependent gain through the wells
-------------------------------------
With every unit's n-well tied to its near end on pa, the peak grew by 2.5% for each trim unit
steered to x, whatever its size, and the 1/8 bit moved the tail the wrong way. The channel's
capacitance to its well couples pa into x past R1, which no cancellation sees. The wells of
Mf, the array and the gate replica now sit on vwell, a buffered level about 0.15 V above the
input, which is quiet. The peak now moves by 1.1% from code 0 to code 31 (scratch code sweep,
before the later resizing).

vgf pulled by the signal step
-----------------------------
vgf jumped by 27 mV on each 10 fC pulse (scratch), through the gate capacitance of the devices next to pa, and
coupled back into x through the far devices. The gates now use two nets at one level from one
replica: vgfn for Rb and Rc, which take the step, and a quiet vgf for Ra, whose channel reaches
the virtual ground. vgfn has a 4 pF filter capacitor.

Input level replica off by 13 mV
--------------------------------
A diode-connected copy of one input finger gave a level 17 mV below the input, and a 1/20 copy
of the whole preamplifier with scaled widths still gave 13 mV (scratch operating points), because the narrow copies of the
sink and load run weaker than their wide originals. The replica is the 1/20 folded cascode in
unity gain, and its sink and load widths are set for 1/20 of the currents (2.1 um and 0.85 um).
The trim sees what mismatch leaves.

Delayed decay and a two-signed tail
-----------------------------------
With three 20 um devices to an element, the unit's middle node had a time constant near 2.6 us.
pa stayed flat for 1 us after a pulse before it decayed, and with R1 in series with Cd alone the
tail changed sign: -0.6% at 5 us and +1.5% at 9 us at code 16 (scratch). The trim can null only one of
them. Each element is now one device, so each element's RC is near 2 us and the middle node's
near 1 us, and the tail is one-signed at every code.

Decay constant set by the unit's drop
-------------------------------------
Mf's decay constant first came out near 3.5 us, not 10 us (scratch pulses), and the zero needs
10/(1 - R1 Cd/(Rf Cf)) units, about 12, rather than 10.5. The fixed part of the array is 9.5
units at first, 8.25 units after the change of R1 below, and 8.75 units after the change of
the preamplifier's load (see the trim range below).

The decay bench prints the constant, and the project's row decay_constant holds it to 7 to
13 us. The constant is set by the drop across the unit. An element whose signal moves its
source, with its gate and well fixed, has an incremental resistance of at most dV/I, dV being
its drop at rest, in any inversion. The return vret sits 1 to 5 mV above the input, so the
shunt arm Rc carries about as much DC current as Ra, and the whole drop from pa to the input
carries the leakage. The unit then gives at most (Vpa - Vin)/I, and the constant is at most
Cf (Vpa - Vin)/I. With Cf at 100 fF, pa's rest from the levels bench and the constant from
the decay bench, both on the extracted core:

======== ============ ======= ========
Corner   Vpa - Vin    Bound   Decay
======== ============ ======= ========
tt       45.8 mV      4.58 us 3.96 us
ss_hot   63.4 mV      6.34 us 5.64 us
ss_cold  52.9 mV      5.29 us 4.73 us
ff_cold  31.1 mV      3.11 us 2.54 us
======== ============ ======= ========

A T beats dV/I only when its shunt arm carries little DC current, that is with its return at
the middle node's rest level. For small signals R = Ra + Rb + Ra Rb / Rc, while the drop is
I (Ra + Rb). One unit at tt, with 1 nA forced through it and its return at the middle node's
level (scratch operating point and AC run), drops 30.3 mV and gives 44.8 MOhm with the
present Rc, and 89.7 MOhm with Rc made of five copies of Ra's device. At tt the constant also
follows the leakage: 5.72 us at 0.3 nA, 3.96 us at 1 nA and 2.30 us at 3 nA (decay bench).

We made four attempts, each on a scratch copy:

- A longer gate-replica sink (XMB7 from 6 to 18 um), which sets vgf nearer the units'
  saturation current. The constant rose to 4.29 us at tt, and pa's headroom fell to 0.332 V
  against the project's 0.35 V.
- Leakage that the feedback does not carry. A replica of the leakage (an nfet_01v8 of
  0.42/20 um into four parallel pfet_01v8 diodes, mirrored into the input by one more)
  delivered 1.15 nA into the input, so Mf carried only the rest. The constant came to
  6.03 us at tt, 7.23 us at ss_hot, 13.4 us at ss_cold and 5.70 us at ff_cold, and pa's
  headroom rose to 0.403 V. The spread follows the replica's mismatch against the real
  leakage, which a user sets by the detector. With one diode in place of four the replica
  gave 4.6 nA and pa railed at 0.25 V. The scheme ties the channel to one leakage, so it was
  not kept.
- Two units in series as Mf, which doubles the bound. The constant came to 9.05 us at tt, but
  pa rests 88 mV higher and its headroom falls to 0.280 V. The array would need units of
  twice the length as well.
- The shunt arms returned at the middle node's level. Every unit's Rc went to a net of its
  own, held at Mf's own middle node by a servo: a transconductor of 4/4 um lvt inputs compares
  the middle node with the return and integrates onto a cap, and a unity-gain buffer drives
  the return. Mf's Rc was five copies of Ra's device. On the schematic the constant came to
  8.04 us at tt, 12.2 us at ss_hot, 10.0 us at ss_cold and 4.72 us at ff_cold, and pa's
  headroom rose to 0.373 to 0.381 V (decay and levels benches). Two faults came first. A
  replica unit on a filtered pa, read through two unity-gain buffers, put their 3 mV of
  systematic offset and vret's offset from the input across Rc, about 1 nA, and the constant
  read 4.69 us at tt. A servo loop of some 6 us followed the middle node within the tail and
  cut it short, with an undershoot near 20 us; the loop must be some hundreds of
  microseconds (on the scratch copy by an oversized integrating cap), which then needs a fast
  mode while pa settles after reset.

The fourth attempt shows why the row is out of reach with this bias. In the channel its
constant spreads by a factor of 2.59 between ss_hot and ff_cold, where the row allows
13/7 = 1.86, so no centring of the constant brings every corner into the window. The unit
alone, with ideal sources at each corner's levels, spreads by 1.8, which would leave 3% for
centring, mismatch and the servo's offset. The spread
follows the passives, which the corners pair: Cf's MIM and the beta multiplier's resistor,
which sets the units' gate bias, are both high at ss_hot and both low at ff_cold, and the
unit's drop scales with the thermal voltage. A gate bias referred to a MIM capacitor, such as
a switched-capacitor resistor at the 1 MHz clock, would remove the passives' part of it. The
design keeps one unit with its return near the input's level, and the row stands out of
reach at 2.54 to 5.64 us.

Pulse too slow
--------------
With R1 Cd and Rsh Csh at 500 ns the peak came 680 ns after the charge: the resistors' own body
capacitance and the units' gates add to both constants. R1 and Rsh were made 24% lower, and the
peak came at 540 ns (pulse bench).

INL from the zero's excess units
--------------------------------
With R1 Cd and Rsh Csh equal, the INL over 1 to 20 fC was 1.04% at tt (linearity bench), and the
gain rose with charge. The 1.5 units by which the zero exceeds 10 carry the units' nonlinear
current straight into x. R1 Cd was made shorter than Rsh Csh, and the gain then rose 4.2% from
1 to 20 fC in place of 8.3% (scratch two-charge deck), with an INL of 0.57% at tt. R1 is now
182 kOhm at tsel 1, so R1 Cd is 182 ns and Rsh Csh 661 ns as drawn (see the INL at the cold
corners below).

Noise of the bias mirrors
-------------------------
The first ENC estimate was 1700 e at tt (noise bench), 96% of it from the bias block: the sink
XM2 mirrors its diode with a ratio of 26, and the diode's flicker noise came through whole. The
gates of the sink and the load, and those of the level replica, now pass through four long
NMOS in triode and 10 pF, a corner near 13 kHz, which reset shorts at power-up. XM2 went from
40/1 to 80/2 um for its own flicker noise, and ENC came to 305 e at tt and 338 e at ss_hot.
The sink then still gave about 27% of the output noise power at tt and the input device 6%.
At 80/8 um the sink runs at 0.4 V of overdrive, so its gm and its flicker noise fall below
the input device's, with its diode (XMB1) and the level replica's sink lengthened to match.

A model bin that gives nan
--------------------------
The first gate filter used nfet_01v8 of 0.42/20 um. At ss_hot the operating point failed with
nan on every node. At 0.5/20 um and 0.42/15 um the same circuit converges (scratch operating points), so the filter uses
0.5/20 um.

Fractional bits off by 20%
--------------------------
The code sweep's largest step was 60% off the mean at ff_cold. Rc of the 1/2, 1/4 and 1/8 units
was one short device, and those weights moved by 10% between corners. Lengthening them by 10%
brought ff_cold to 36% and ss_cold to 79%. Rc is now made of parallel copies of Ra's 0.42/20 um
device (5, 13 and 32), whose weights hold over corners, with the counts set from the sweep. The
largest step is 20% off the mean at tt and 28% at ss_hot.

Comparator kickback during the production trim
----------------------------------------------
In the channel bench the comparator's clock ran during the production trim while both sample
switches tracked, and each decision kicked some 30 mV into out for about 100 ns. The trim read
the kick as the peak and chose the wrong settings. The bench starts the clock after the
production trim, as a tester would; in the search itself the switches open before the reset's
kick and the shaper recovers from each decision's kick within 0.5 us.

Production trim on an unsettled preamplifier
--------------------------------------------
In the channel bench the production trim's pulse first came 0.8 us after the reset switch
opened. pa was still moving towards its level, 20 us away, so the pulse read 24 mV/fC and the
trim chose the wrong settings. The pulses now come 25 us after the switch opens.

One pulse for both settings
---------------------------
With tsel chosen from the first pulse and gsel from the same pulse, the gain came out at
21.4 mV/fC at tt, because tsel moves the gain by some 4%. The production trim now takes a
second pulse at the new tsel for gsel, and the gain is 20.0 mV/fC at tt (pulse bench).

Preamplifier load out of saturation when fast and hot
-----------------------------------------------------
At ff, 1.9 V and 85 C the INL was 2.9%, pa came within 0.26 V of VDD at a 20 fC peak, the
gain read 16.2 mV/fC at ff, 1.7 V and 85 C with high passives, and the search ended at code 2
there. The load XM4 (20/2 um at 48 uA) had a saturation voltage of 0.36 V with only 0.40 V
across it, so the preamplifier's DC loop gain fell to 37 dB and Cf's effective value grew by
about 30%. Fewer units then balanced the tail. A load of twice the width at twice the current
(3.07%) left the saturation voltage where it was. The load now runs at 10 uA from a larger
diode (XMP4 20/2 um), and the sink at 240 uA keeps the input device's current. The loop gain
at ff and 85 C is 47 dB, and the INL there is 0.31% (linearity bench, schematic).

Headroom when fast and hot (open)
---------------------------------
pa still comes within 0.22 V of VDD at a 20 fC peak at ff, 1.9 V and 85 C (levels bench). The
input device's Vsg spreads by 0.31 V, from 0.75 V at ss_cold to 0.44 V at ff and 85 C, and pa
rests near the input's level and rises by the 20 fC swing, so no one size serves both the
headroom there and vgf at ss_cold, where the units' gates need room below the input. We made
three attempts, on scratch copies:

- A load of twice the width at twice the current, 3.07% INL and 0.23 V.
- An input device of 100/1 um with its replica at 5/1 um. The spread fell to 0.225 V and the
  headroom rose to 0.400 V, but vgf at ss_cold fell to 0.115 V against the project's 0.2 V.
- 2.1 times the input current at ff and 85 C alone, which gave 0.331 V. The sink's saturation
  voltage then came within 40 mV of the fold node, and the supply current rose to 0.99 mA.
  About 2.4 times the current would be needed.

The row stays open at 0.22 V.

Bias noise at the output
------------------------
With the sink at 80/8 um, the .noise breakdown at tt still gave about 24% of the output noise
power to the vref buffer and the level replica, 3% to vcn and 4% to vbn2, against some 8% for
the input device. ENC was 279 e at tt and 316 e at ss_hot (noise bench). vref, vcn and the
shaper's copy of vbn2 now pass through eight pfet_01v8_lvt of 0.42/20 um in triode, about
1 MOhm each, into a MIM cap, and reset bypasses each chain so that start-up is unchanged. ENC
is now 229 e at tt and 252 e at ss_hot, the input device gives 12% of the output noise and the
bias block about 6%. The shaper's input pair gives 21% and Mf about 19%.

Filter caps that broke the supply rejection
-------------------------------------------
The first filter caps went to ground. A 1 mV supply step then put 2052 e into the channel at tt
with the vref cap to ground, and 547 e with the vcn cap to ground (supply_step bench). x and
the fold node must follow VDD as the input and pa do, because the input follows VDD by
1.026 mV per mV through the input device. The vref and vcn caps now return to VDD, and the
step gives 337 e at tt and 431 e at ss_hot against 450 e.

Trim range off centre
---------------------
With the new load the balance codes sat near 19 to 20 at the corners and below 0 at ff, 85 C and
1.7 V, where the search ended at code 2. Removing half a fixed unit moved the balance the wrong
way, to 23, since fewer fixed units need more trim units. A fixed half unit was added instead,
8.75 units in all. The balance then lay at 15.1, 14.6, 15.8 and 14.8 at tt, ss_hot, ss_cold and
ff_cold, and at 13.2 to 17.6 over the crossings (code_sweep bench, extracted core). With the
shorter R1 of the INL at the cold corners below, the fixed half is held on vret, 8.25 units in
all.

INL at the cold corners
-----------------------
At ff_cold the INL is near 1% at the code that the search finds, and the gain rises with
charge. vwell rests below pa's peak at every corner but ss_hot, so the units' sources next to
pa are forward-biased there by up to 73 mV at 20 fC. That is not the cause. With vwell driven
from an ideal source 0.45, 0.35 and 0.25 V below VDD, the INL at ff_cold read 1.013, 1.031 and
1.049% (scratch copies), so raising vwell makes it slightly worse, and each 100 mV of vwell
takes some 20 mV from vgf at ss_cold. The residual is smooth from 1 fC with no kink. With its
well at a fixed level, a unit's device next to pa conducts more with pa's rise through the body
effect as well as through its source voltage, and the zero's excess over 10 units carries
that current into x. We made three attempts:

- vwell raised, as above, which made the INL worse.
- The well of each unit's device next to pa (Rb) tied to pa itself, which removes its body
  effect. The INL at ff_cold fell to 0.854% (schematic, linearity bench), but the code sweep's
  largest step grew from 20 to 32% off the mean at tt and to 46% at ff_cold, near the row's 50%,
  and the gain at 20 fC came within 0.03 mV/fC of the window. It would also need a well of its
  own for every Rb in the drawn array. It was not kept.
- A shorter R1, which shrinks the excess. R1 went from 228 to 182 kOhm at tsel 1, the fixed
  half unit was held on vret to bring the balance back near code 16, and Csh's fixed part grew
  from 253 to 264 fF to keep the gain at 20 fC inside the window at ff_cold. On the extracted
  core the INL at ff_cold is 0.846% (0.491% at ff, 85 C), the gain at 20 fC there 22.27 mV/fC
  (linearity bench), the balance lies at codes 15.5, 16.8, 17.5 and 16.3 at tt, ss_hot,
  ss_cold and ff_cold with the largest step 32% off the mean (code_sweep bench), and the
  shaper's phase margin at ff_cold is 67.0 deg (shaper_loop bench). The peak comes earlier, at
  454 ns at ff_cold against 503 ns before (pulse bench). This is the design.

Undershoot read too late
------------------------
The pulse measurement first read the tail from 5 us after the charge onwards. At code 0 the
undershoot peaks 3.8 to 4.5 us after the charge, so the untrimmed figure was understated
(2.23% read against 2.36% at tt, and 1.53% against 2.07% at ff_cold). The undershoot is now the
largest excursion of opposite sign anywhere after the peak, and a tail of the same sign is still
read from 5 us on. The measurement's known-answer tests include the closed form with the zero
mis-set, whose undershoot peaks before 5 us, in both orders.

Comparator baseline moved by its own latch
------------------------------------------
In the first cut the latch evaluated on every clock edge while the baseline cap vb floated for
six cycles. Each evaluation swung vb by about 180 mV through the gate capacitance of the input
pair, and at the channel bench's tolerances vb also stepped by about 0.2 mV a cycle. The search
ended at code 13 with the balance at 17.3. Three faults were behind it:

- Clocked evaluations while the caps held. The logic now has a strobe output, high for the one
  cycle that holds the decision, and the comparator gates the raw clock with it, so the latch
  evaluates exactly once per trial, after both switches have opened.
- The latch's tail floated between evaluations and crept from 0.53 to 0.67 V over the tens of
  microseconds between decisions, which coupled 2.3 mV into vb through the pair. A small NMOS
  now grounds the tail through every reset.
- Gated after the reset delay, the late reset edge let a 25 ns evaluation through just as the
  strobe rose. The gate sits on the raw clock, ahead of the delay.

Test charge of the other sign
-----------------------------
With the strobe in place, the comparator's held difference was still about 1.13 times the
shaper's own change less 0.54 mV. inject fell at step 12 of a 20-cycle trial. The fall sends a
test charge of the other sign, which drives pa about 200 mV down, below the input, where the
feedback units conduct in reverse. Their tail there is not cancelled at the code that cancels
the test charge's own, and it was still in out at the next trial's hold and sample, which put
the search's balance 2.6 codes low (channel bench). inject now falls at the read, the first
falling edge after the decision, so the opposite tail has 13 us to settle before the next hold
(see the trial of 20 cycles below).

Input that follows the supply
-----------------------------
The input sits a Vsg below VDD, and the detector model first returned to ground. A 1 mV step of
VDD moved the input by 0.99 mV and out by 40 mV, as much as 2 fC. The detector now returns to
VDD, the input device's source, through its bias resistor and a 100 nF decoupling capacitor at
the chip, so a supply step moves both of its ends together. The supply_step bench holds the
charge that a 1 mV step puts into the channel to the specification's ENC.

Core bench with floating trims
------------------------------
The first bench of the drawn core left the trim inputs and the bias nets to the extraction's
ports. The operating point failed, the transient started from a wrong state and the gain read
near zero. The core bench now drives every bias net from a source through 1 kOhm at the
levels of the bias block at each corner, and holds x at vref.

Charge-gain limits of the drawn core
------------------------------------
The core's own row first held the charge gain to 10/Cf within the MIM spread alone, and the
schematic already missed it at ss_hot (8.07 mV/fC against 8.3). The row now takes Cf's spread
of 86.6 to 114.5 fF, about 7.4 fF of extracted wiring at the input and the 8 to 10% that Mf
discharges before the peak, which gives 7.3 to 10.7 mV/fC.

Routing next to the input
-------------------------
In the first drawing the trim array's wires ran beside the input and under the MIM array. The
balance code moved from 17.5 to 10.2 and the gain fell by 10% (channel on the extraction). The
tracks are now ordered so that the quiet nets lie next to the input, the wires under the MIM
array run in the order of their plates, and the top plates connect below the rows. pa's
coupling to vgfn fell from 97 to 68 fF with narrower lines and a row pitch of 2.2 um, and the
middle-node jumpers of the fractional units from 51 and 61 fF to 14 and 34 fF. The balance is
now at code 18.1 on the extraction and 17.5 on the schematic.

Planted fault lost under the drawn core
---------------------------------------
The channel's first planted circuit fault drew Cf at 200 fF in the preamplifier's schematic.
Once the channel simulated the extracted core, the patched schematic no longer reached the
run, and the gain row passed under the fault at every corner (whole sign-off run). The fault
now draws the shaper's Csh at twice its area, in a block that stays schematic, and the core's
own planted fault stands in its layout.

Code-step bench on the old trial schedule
-----------------------------------------
After the trial grew to 24 cycles, the code_step bench still read out 13 and 19 us after the
code change, as in a 20-cycle trial. The 1/8 unit's middle node, with its 34 parallel Rc
devices, settles slowly, and the bench read up to 0.138 LSB at ss_hot against 0.1 LSB. The
bench then read at the 24-cycle trial's hold and sample, 17 and 23 us after the change, and
the largest change was 0.068 LSB. Since the trial went back to 20 cycles it reads at 13 and
19 us again. With R1 at 182 kOhm and the fixed half held on vret, the largest change is 0.043
LSB at ss_hot and 0.039 LSB at tt (code_step bench at the four corners, extracted core).

Model bench's sweeps on the extracted core
------------------------------------------
Every point of the model decks' DC sweeps ran dynamic gmin stepping, about 600 Newton
iterations a point, and the shaper's sweeps alone took 9 minutes of a 15-minute run at tt. The
shaper's deck was first cut down to leave the core out, which brought a run to about 9 minutes
but drew the shaper's mismatch apart from the channel's. The core was not the cause. Under the
HSPICE compatibility that the start-up file selects, ngspice solves every point of a DC sweep
afresh from default device voltages, and from there plain Newton fails in the bias block's
level replica loop. A deck holding only the bias block took 453 iterations a point with that
mode and 2 without it. The mode also changes the circuit slightly (vbn 0.98201 against
0.98256 V), so the run keeps it and the decks leave it only around their sweeps. ngspice reads
the mode again whenever a deck is sourced, while the circuit keeps the models that it was read
with, so an empty deck is sourced and dropped before and after the sweeps. Each point then
starts from the one before. It stops once an update falls below reltol, which at 1e-3 left vgf
and vret about 10 uV short, so the sweeps run at 1e-6. The tables agree with the slow runs to
within 1e-6 of their span, and a run of the model bench takes 2 min 19 s at tt in place of
9 min (model bench at tt, printed figures unchanged).

Model's peak above the transistors'
-----------------------------------
The first model gave a 10 fC peak 7.73% above the transistors' at tt (model bench). Its
blocks each agree with their own runs, so the units' lag and pa's coupling into x were taken
from a 100 kHz run of the array and Mf. They came to 0.12 us and -3 fF and moved the error to
6.97%. The next guess was the summing node: the shaper's deck loads x with Rsh and Csh alone,
while Cd also sits on x in the channel. A 1.1 pF load on x in that deck moved its Csh by 0.3%
only (the amplifier's bandwidth is near 100 MHz), so that was not the cause.

The cause came out of the transistors' own waveforms of pa, y and x at 10 fC, set beside the
model's at the same code. Three parts were off:

- pa: the model's pa rose to 90.3 mV within 80 ns, the transistors' to 73 mV within 30 ns
  and then to 85.6 mV at 190 ns. About a tenth of the preamplifier's step settles with a lag
  near 190 ns, and the old fit, which read the gain at 200 ns with Mf's return taken without
  its lag, put all of it in the fast rise.
- y: the transistors' R1 section has a time constant of 288 ns, the model's 259 ns. y also
  carries about 100 fF to ground (R1's own capacitance, the wiring and Cd's bottom plate),
  which slows y and keeps part of R1's current out of x.
- the units: driven by the transistors' own y and x, the model's feedback still read 2.6%
  high, and its array current was ahead of the transistors'. A unit is a distributed RC line,
  whose phase grows faster than one lag's above 100 kHz; at 1 MHz, where the pulse rises, its
  lag is 0.16 us, not 0.12 us.

The model now has a slow part of pa's settling, fitted from the 5 fC pulse after 100 ns and
with the gain read at 1 us, and y's whole capacitance from a 1 MHz run with R1 on y. With the
lags of the units and Mf taken from 1 MHz, the error at tt went to 2.22% at 10 fC and 2.43% at
20 fC, 1.04 to 1.27% at the other corners, and the model's own INL at tt from 0.98% to 0.57%
(model bench). Over five mismatch samples at tt it spread from 1.50 to 3.50%, two of them
outside 3%, and the samples' unit lags ran from 0.13 to 0.18 us with couplings of -2 to +5 fF:
one frequency splits the lag from the coupling poorly.

The lags are now fitted to the charge that the units and Mf pass within 1 us of a 20 mV step
of pa, which is what the shaped pulse sees. One lag gave 0.154 us at tt and an error of 2.47%,
and -0.46 to 3.06% over the five samples (model bench at tt). Two equal lags fitted the step
three times closer, but gave 2.63% at tt and 3.38% in the first sample, and were not kept. The
shaper deck leaves the core out, so a sample draws the shaper's devices apart from the
channel's. That is the likely cause of the samples' spread, and it has not been tested yet.

Search's first trial
--------------------
The logic's testbench placed the balance at code 15.5, and the search ended at 16, as its
own decisions gave. Every later trial follows the previous trial's inject fall, then 17 us
before its hold, and that tail is still in the reading, but the first trial followed none. At code 16
a trial after idle read positive where a trial after a fall read negative. The search now
sends one test charge in its wait, on the steps of a trial that ends where the first trial
starts, with no decision. Every trial then has the same history, the testbench's reference
sweep needs no trial after idle, and all ten cases end at their wanted code (logic bench).
The channel bench at tt still finds code 14 with no wrong decision.

vgf at the cold crossing
------------------------
At ss, 1.7 V and -40 C with low passives, vgf sat at 0.194 V against the project's 0.2 V
(levels bench, crossings record). Low resistance raises the input device's and the gate
replica's currents, and the cold, slow units need 0.72 V of Vsg. We made two attempts:

- A wider diode for the preamplifier's sink (XMB1), which gave 0.205 V there but took pa's
  headroom at tt to 0.357 V.
- A lower well for the units. vwell sat about 0.18 V above the input, and each 100 mV of
  vwell takes some 20 mV from vgf at ss_cold. Its replica XMLW went from 5 to 1.25 um, which
  puts vwell 0.135 V above the input at tt and 0.114 V at ff_cold. vgf at the crossing rose to
  0.202 V, pa's headroom stayed at 0.369 V at tt, and the INL at ff_cold read 0.841%
  (levels and linearity benches). This is the design, with 2 mV of margin at the crossing.

Trial of 20 cycles
------------------
The trial was lengthened to 24 cycles for a while, which gave the opposite tail 17 us before
the next hold but only one trial every 24 us. It is now 20 cycles long, with inject falling at
the read, 13 us ahead of the next hold and 19 us ahead of the next sample.

We first tried to make the fall itself harmless by returning Cinj's bottom plate to vtp slowly,
so that pa would not dip below the input. That cannot work within a trial. A charge Q returned
at a steady rate over a time T holds pa about (Q/Cf)(tau/T) below its rest, which is 200 mV
times tau/T. To stay within half of pa's rest drop of about 100 mV, T must be at least 4 tau,
which is 16 us at the present decay constant and 40 us at 10 us, longer than the 13 us from
the read to the next hold. A shorter slow fall only brings the opposite charge closer to the
next trial. With an RC in the pull-up's drain (an ideal resistor, scratch), the search's
balance moved away from the static one:

.. list-table::
   :header-rows: 1

   * - Fall of inject
     - Balance at tt
     - Balance at ss_cold
   * - Fast, at the read
     - 13.57
     - 13.21
   * - Through 40 MOhm, about 1 us
     - 13.44
     - 12.62
   * - Through 80 MOhm, about 2 us
     - 12.84
     -

Each figure is the channel bench's balance_code on the schematic core, in 20-cycle trials,
against a static balance of 14.39 at tt (code_sweep bench, schematic core). The fall stays a
fast step at the read.

On the extracted core the search meets its rows at every corner in 20-cycle trials. The static
balance is the code_sweep bench's zero code, a trial from rest, and the search's balance is the
channel bench's, interpolated from the trials' own changes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Static balance
     - Balance, 24 cycles
     - Balance, 20 cycles
     - Found code
     - Undershoot
     - Distance
   * - tt
     - 15.11
     - 14.67
     - 13.73
     - 13
     - 0.10%
     - -0.73
   * - ss_hot
     - 14.56
     - 13.53
     - 13.06
     - 13
     - -0.06%
     - -0.06
   * - ss_cold
     - 15.84
     - 13.83
     - 12.21
     - 13
     - 0.09%
     - 0.79
   * - ff_cold
     - 14.85
     - 14.85
     - 14.76
     - 14
     - 0.08%
     - -0.76

No decision was wrong at any corner. The search's balance lies up to 3.6 codes below the static
one (ss_cold), where the 24-cycle trial left 2.0. The undershoot at the found code stays within
0.11% of peak.

The remedy rests on the reverse tail having mostly settled after 13 us. A longer decay
constant cuts both ways. pa is still higher when inject falls, so it dips less below its rest
(200 mV times 1 - exp(-6 us/tau), 155 mV at 4 us and 90 mV at 10 us), but more of the opposite
tail is left at the next trial. The change of exp(-t/tau) between 13 and 19 us is 0.10 of the
test charge's own tail at 5 us with tau of 4 us, and 0.20 with 10 us. In the channel model with
its feedback tables scaled for about 7 and 10 us, the search's balance fell 5.1 and 6.0 codes
below the static one, against 4.0 at the model's own decay constant (scratch model runs). The
model overstates the shift, which is 1.4 codes on the transistors at tt, and with the feedback
tables made linear it almost vanishes (12.59 against 12.72), so the model's shift comes from
the units' reverse conduction. The channel bench must be run again at every corner once the
feedback unit changes.

With R1 at 182 kOhm and the fixed half held on vret (see the INL at the cold corners), the
search finds codes 15, 15, 15 and 16 at tt, ss_hot, ss_cold and ff_cold, with its balance at
15.04, 15.43, 15.27 and 16.29, no wrong decision, a distance of -0.43 to -0.04 code and a
residual tail of 0.08 to 0.17% (channel bench, extracted core). The static balances are 15.45,
16.84, 17.47 and 16.31 (code_sweep bench), so the opposite tail still moves the search's
balance down by up to 2.2 codes at ss_cold. The code_step bench reads at 13 and 19 us after the
code change, as a 20-cycle trial does, and gives at most 0.043 LSB.

Cascode level's source out of saturation
----------------------------------------
vcn was two Vgs of 3/4 um NMOS diodes above ground, fed with 2.5 uA by XMP5, a 1/2 um PMOS on
pb. vcn came to 1.50 to 1.61 V at the corners, so XMP5 sat in triode at every one of them. Its Vsd less
its vdsat read -0.13 V at tt, -0.21 V at ss_hot, -0.17 V at ss_cold, -0.04 V at ff_cold and
-0.12 V at ff_cold and 85 C, and it carried 1.38 uA in place of 2.5 uA at ss_cold (levels
bench). vcn was VDD less a triode drop. fold sat near 0.75 V, and after inject's fall the
cascode XM3 kept only 38 mV above its vdsat at ss_cold and 5 mV at ss, 1.7 V and -40 C with
low passives (levels bench at that crossing).

The room is set by the preamplifier. VDD is shared by XMP5's Vsd, XM3's Vgs (0.73 to 0.85 V
with its body effect) and fold, which must stay above XM2's vdsat (0.25 to 0.52 V). With its
gate on pb, XMP5's vdsat is 0.29 to 0.47 V, and at ff, 1.7 V and 85 C the three leave no
room. A first attempt with XMP5's gate on the load diode vbpd (vdsat 0.12 to 0.20 V) left
XMP5 0.10 V and XM2 0.15 V at that crossing. The stack is now:

- XMP5 mirrors a diode of its own size (XMP8, 80/2 um) at about 3 uA, near weak inversion, so
  its vdsat is 0.05 to 0.08 V.
- vcn is one diode at the cascode's density (XMB3, 2.5/0.5 um) above nc, so fold sits 10 to
  20 mV above nc with the body effect matched.
- nc is XMP5's current in four res_high_po segments, about 185 kOhm. The current comes from
  the reference that XRS sets, so nc is PTAT, does not move with the sheet resistance, and
  rises with XM2's vdsat when hot.

The margins, Vds less vdsat, from the levels bench (the crossings from records/crossings.toml):

====================================  =======  ===========  ================  ================
Corner                                XMP5     XM2 at rest  XM2 after fall    XM3 after fall
====================================  =======  ===========  ================  ================
tt                                    0.406 V  0.190 V      0.155 V           0.456 V
ss_hot                                0.246 V  0.181 V      0.141 V           0.307 V
ss_cold                               0.392 V  0.210 V      0.172 V           0.316 V
ff_cold                               0.569 V  0.205 V      0.175 V           0.610 V
ff_cold at 85 C                       0.395 V  0.163 V      0.133 V           0.555 V
ss, 1.7 V, -40 C, low passives        0.367 V  0.167 V      0.138 V           0.272 V
ff, 1.7 V, 85 C, low passives         0.226 V  0.146 V      0.117 V           0.382 V
ff, 1.7 V, 85 C, high passives        0.267 V  0.216 V      0.176 V           0.457 V
ff, 1.9 V, -40 C, high passives       0.595 V  0.247 V      0.208 V           0.655 V
====================================  =======  ===========  ================  ================

XM2's margin trades against the supply step. fold follows a VDD step through vcn's cap to
VDD, and nearer its vdsat XM2's output conductance turns that into current. At ss_hot the
supply_step charge rose from 431 e with fold at 0.73 V to 451 e with fold at 0.60 V, and read
441 e at 0.64 V and 435 e at 0.68 V (supply_step bench, scratch resistor lengths). With vcn's
cap to ground it was 658 e. The resistor is set so that XMP5 keeps 0.2 V at the crossings,
and the step gives 444 e at ss_hot (supply_step bench).

pa's headroom at the 20 fC peak fell by 5 to 11 mV, since XM1's larger Vsd raises the input's
level: 0.360 V at tt against 0.368 V, 0.365 V at ss_hot and 0.363 V at ff_cold (levels bench).
vgf at ss, 1.7 V and -40 C with low passives rose from 0.194 to 0.205 V. The project's row
levels_cascode_source holds XMP5's margin to 0.2 V.

ENC past the noise run's stop (band limit open)
-----------------------------------------------
The noise bench stopped .noise at 100 MHz, where the integral still grew. At tt the ENC read
208 e to 10 MHz, 230 e to 100 MHz, 241 e to 1 GHz, 243 e to 10 GHz and 243 e to 100 GHz, and at
ss_hot 224, 253, 270, 272 and 273 e (noise bench, the cascode level above). The shaper
amplifier's input noise sees a noise gain near 4, set by the capacitance of Cd and the array
at x against Csh, up to the loop's crossover at 13 to 22 MHz. Above 1 GHz the output node's
own kT/C still adds about 2 e a decade. The bench now raises the stop a decade at a time
from 10 MHz and gives the ENC only once it grows by less than 1 e over the last decade. It
converges at 100 GHz at every corner: 243.3 e at tt, 272.7 e at ss_hot, 215.7 e at ss_cold and
219.6 e at ff_cold, within 0.7 e of the ENC to 10 GHz.

Two band limits were tried, each at the four corners:

- A Miller capacitor of 1 pF with 1 pF at the output. The loop's crossover fell to 4.5 to
  9 MHz, and the ENC to 208 e at tt and 220 e at ss_hot. A supply step then passed more
  easily, 450 e at ss_hot (supply_step bench), and the pulse peaked at 590 ns there (pulse
  bench).
- A pole outside the loop, about 5 kOhm from the amplifier to out with 2 pF to ground. The
  ENC fell to 203 e at tt and 213 e at ss_hot, converged at 1 GHz, and the loop's phase margin
  rose to 80.3 deg at ff_cold, since the resistor isolates the comparator's caps. The supply
  step fell to 428 e at ss_hot, and the peak came 31 to 40 ns later (586 ns at ss_hot, 625 ns
  at ff, 1.7 V and 85 C with high passives).

Neither was kept. The model reads Csh from the shaper's feedback admittance at 250 kHz seen
at out, and an output pole of time constant tau adds tau/Rsh to it, about 3% with 5 kOhm. The
model's peak then fell by that against the transistors' (-0.04% at tt against 2.42%), and its
INL at ff_cold rose to 1.089% against 1% (model bench). With 2.5 kOhm the INL held (0.985%)
and the ENC at ss_hot was 221 e. A third attempt, on the shorter R1 of the INL at the cold
corners, kept 5 kOhm and 2 pF, read Csh at the amplifier's own output and gave the model the
filter's pole, with its time constant from an AC run of the shaper deck. The ENC was 199 e at
tt and 209 e at ss_hot, converged at 1 GHz, and the shaper's phase margin was 80.2 deg at
ff_cold, but the model's peak read 2.70% high at tt and 2.98% at ss_hot, against -0.51% and
2.83% without the filter, which left 0.02% to the specification's 3% (model bench). The
shaper stays without a band limit, and the open list carries it.
