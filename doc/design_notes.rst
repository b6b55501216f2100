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

Decay constant set by weak inversion
------------------------------------
At 1 nA of leakage the units work near weak inversion, where a device's incremental resistance
cannot exceed n UT / I. Mf's decay constant comes out near 3.5 us, not 10 us (scratch pulses), and the zero needs
10/(1 - R1 Cd/(Rf Cf)) units, about 12, rather than 10.5. The fixed part of the array is 9.5
units at first, and 8.25 units after the change of R1 below, so that the balance sits near
code 17 at tt, 17 at ss_hot, 20 at ss_cold and 19 at ff_cold (code_sweep bench). A decay near
10 us needs strings of five or more devices to an element and brings back the delayed decay
above; this is open.

Pulse too slow
--------------
With R1 Cd and Rsh Csh at 500 ns the peak came 680 ns after the charge: the resistors' own body
capacitance and the units' gates add to both constants. R1 and Rsh were made 24% lower, and the
peak came at 540 ns (pulse bench).

INL from the zero's excess units
--------------------------------
With R1 Cd and Rsh Csh equal, the INL over 1 to 20 fC was 1.04% at tt (linearity bench), and the
gain rose with charge. The 1.5 units by which the zero exceeds 10 carry the units' nonlinear
current straight into x. R1 Cd is now near 300 ns and Rsh Csh near 860 ns, which peak at the
same time, and the excess is near a quarter unit. The gain then rose 4.2% from 1 to 20 fC in
place of 8.3% (scratch two-charge deck), and the INL is 0.57% at tt.

Noise of the bias mirrors
-------------------------
The first ENC estimate was 1700 e at tt (noise bench), 96% of it from the bias block: the sink
XM2 mirrors its diode with a ratio of 26, and the diode's flicker noise came through whole. The
gates of the sink and the load, and those of the level replica, now pass through four long
NMOS in triode and 10 pF, a corner near 13 kHz, which reset shorts at power-up. XM2 went from
40/1 to 80/2 um for its own flicker noise. ENC is 305 e at tt and 338 e at ss_hot.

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

INL when fast and hot (open)
----------------------------
At ff, 1.9 V and 85 C the INL is 2.9% and pa comes within 0.26 V of VDD at a 20 fC peak
(rows inl_ff_hot and levels_headroom_ff_hot of the whole sign-off run). A load of twice the
width (40/2 um) gave 3.07% and 0.23 V (scratch copy), so the load's headroom is not the main
cause. vgf sits at 1.1 V there and the units run deepest in weak inversion, which points at
their nonlinearity. The rows stay open.
