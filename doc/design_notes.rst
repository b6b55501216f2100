Design notes
============

Each entry is a failure met while the channel was designed, with its cause and the fix.
The runs named are single-corner ``signoff sim`` runs of the bench given, at tt unless said.

Buffers with their input pair in triode
---------------------------------------
The first vref buffer sat 56 mV below its input. The standard PMOS of the mirror load has a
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
input, which is quiet. The peak now moves by 1.1% from code 0 to code 31 (code sweep at 5 us,
before the later resizing).

vgf pulled by the signal step
-----------------------------
vgf jumped by 27 mV on each pulse, through the gate capacitance of the devices next to pa, and
coupled back into x through the far devices. The gates now use two nets at one level from one
replica: vgfn for Rb and Rc, which take the step, and a quiet vgf for Ra, whose channel reaches
the virtual ground. vgfn has a 4 pF filter capacitor.

Input level replica off by 13 mV
--------------------------------
A diode-connected copy of one input finger gave a level 17 mV below the input, and a 1/20 copy
of the whole preamplifier with scaled widths still gave 13 mV, because the narrow copies of the
sink and load run weaker than their wide originals. The replica is the 1/20 folded cascode in
unity gain, and its sink and load widths are set for 1/20 of the currents (2.1 um and 0.85 um).
The trim sees what mismatch leaves.

Delayed decay and a two-signed tail
-----------------------------------
With three 20 um devices to an element, the unit's middle node had a time constant near 2.6 us.
pa stayed flat for 1 us after a pulse before it decayed, and with R1 in series with Cd alone the
tail changed sign: -0.6% at 5 us and +1.5% at 9 us at code 16. The trim can null only one of
them. Each element is now one device, so each element's RC is near 2 us and the middle node's
near 1 us, and the tail is one-signed at every code.

Decay constant set by weak inversion
------------------------------------
At 1 nA of leakage the units work near weak inversion, where a device's incremental resistance
cannot exceed n UT / I. Mf's decay constant comes out near 3.5 us, not 10 us, and the zero needs
10/(1 - R1 Cd/(Rf Cf)) units, about 12, rather than 10.5. The fixed part of the array is 9.5
units, so code 16 gives 11.5 units and the balance sits near code 15 at tt, 12 at ss_hot and 16
at ss_cold (code sweep at 5 us). A decay near 10 us needs strings of five or more devices to an
element and brings back the delayed decay above; this is open.

Pulse too slow
--------------
With R1 Cd and Rsh Csh at 500 ns the peak came 680 ns after the charge: the resistors' own body
capacitance and the units' gates add to both constants. R1 and Rsh are now 24% lower, and the
peak comes at 540 ns (pulse bench).

Production trim on an unsettled preamplifier
--------------------------------------------
In the channel bench the test trim's pulse first came 0.8 us after the reset switch opened. pa
was still moving towards its level, 20 us away, so the pulse read 24 mV/fC and the trim chose
the wrong settings. The pulse now comes 25 us after the switch opens.
