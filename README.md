# haapolezeroshaper

A charge-sensitive preamplifier, pole-zero network and CR-RC shaper channel on SKY130 for a
2 pF PIN diode with 1 nA of leakage, with 1.8 V devices, a 1.7 to 1.9 V supply and -40 to 85 C.
The pole-zero cancellation is trimmed on chip. The cancellation resistor is an array of copies
of the preamplifier's feedback unit that share its gate bias, so the zero tracks the pole over
corners; a comparator and a binary search set its 5-bit trim at power-up. The main figure is
the residual tail of a shaped pulse after trim, at most 1.5% of the peak.

## Block diagram

```
                 vgf, vgfn, vret, vwell                        tsel, gsel
                        |                                          |
 in --+--[preamp: Cf, Mf, reset]-- pa --+-- R1 -- y --[Cd = 10 Cf]--+-- x --[shaper]-- out
 (detector)  ^          ^               |                         |   Rsh || Csh      |
      [Cinj] inject     rst             +--[array: 8.25 + trim]---+   ^ vref      [comparator]
                                                 ^ trim[4:0]                         | comp
        [bias: beta multiplier, replicas, buffers]        [trim_search logic] <------+
```

| Block | File | Contents |
|---|---|---|
| bias | ip/bias.spice | beta multiplier with start-up, filtered mirrors, a 1/20 replica of the preamplifier for the input level, a saturated replica for the feedback gates, a cascode level one Vgs above a PTAT drop, unity-gain buffers for vgf, vgfn, vref, vret and vwell, and triode PMOS filters on vref, vcn and the shaper's vbn2 |
| core | ip/core.spice | the drawn cell: preamp and pole_zero |
| preamp | ip/preamp.spice | lvt PMOS-input folded cascode, Cf of 100 fF MIM, feedback unit Mf, reset switch, Cinj of 20 fF MIM with its inverter from vtp |
| fb_unit | ip/fb_unit.spice | the feedback unit (a T of three pfet_01v8_lvt in triode) and its fractions |
| pole_zero | ip/pole_zero.spice | Cd of ten Cf units, 8.25 fixed units and a half unit held on vret, trim bits of 2, 1, 1/2, 1/4 and 1/8 units, far-end steering |
| shaper | ip/shaper.spice | R1 ahead of Cd, two-stage Miller amplifier, Rsh and Csh with 2-bit tsel and gsel |
| comparator | ip/comparator.spice | matched sample switches onto two 1 pF MIM caps, StrongARM latch clocked inside the strobe, SR latch |
| trim logic | rtl/trim_search.sv | waits 60 cycles after reset with one test charge a trial ahead of the first, then five trials of 20 cycles from code 16 |

ip/channel.spice wires the blocks. Its open form, channel_open, brings each feedback loop out to a
pair of ports, so that the loop benches simulate exactly what the channel simulates. The logic
runs inside the channel's ngspice bench through d_cosim and Icarus, and drives the analog blocks
through kit standard cells.

## Trim sequence

Each trial opens the baseline switch (hold) one cycle after it starts, raises inject on the next
falling edge, and opens the signal switch (sample) exactly 5 us after inject. The strobe is high
for the one cycle that follows, so the comparator evaluates once, on the rising edge inside it,
after both switches have opened. The logic reads the decision on the next falling edge, keeps
the trial's bit when the tail is positive and lowers inject at the same time. A trial lasts
20 cycles, so the search makes one trial every 20 us.

inject's fall sends a test charge of the other sign, which takes pa below the input, and the
tail that it leaves is not cancelled at the code that cancels the test charge's own. It falls
at the read, the first edge after the decision, so that it has 13 us to settle before the next
hold. During its 60-cycle wait the logic sends one test charge on the steps of a trial that
ends where the first trial starts, so that every trial, the first included, follows a fall of
inject 13 us before its hold.

| Signal | Direction | Meaning |
|---|---|---|
| hold, sample | logic to comparator | high while the baseline and signal caps track out |
| strobe | logic to comparator | enables the comparator's clock for one cycle a trial |
| inject | logic to preamp | a step on Cinj, 20 fC into the input |
| trim[4:0] | logic to pole_zero | steers the trim units' far ends to x (1) or vret (0) |
| done | logic out | the search has ended; the switches stay open |
| out | shaper to comparator | the shaped pulse; it drives the on-chip comparator and its route only, and any further load needs a buffer, since the shaper's phase margin is shown with that load alone |

## Supply and detector return

The input sits a Vsg below VDD, at the input device's source, so the detector must return to
VDD: its bias comes through a resistor and it is decoupled to VDD at the chip. A supply step
then moves both of its ends together. vref and vcn are filtered onto caps to VDD for the same
reason, so that x and the fold node follow the supply as the input and pa do. The benches model
the detector so (benches/board.inc), and the supply_step bench holds the charge that a 1 mV
step of VDD with a 100 ns edge puts into the channel to the specification's ENC. It reads that
charge through a second CR-RC of 500 ns that it adds after out, as a following shaping stage
would, and scales it by a 10 fC pulse through the same filter. out itself moves further: the
filter's largest move is 0.31 to 0.42 mV, while out settles 0.87 to 0.90 mV off its earlier
level, a shift that the filter passes only through the step's edge (step_high, step_low and
out_shift_mv; supply_step bench at each corner on a4cdfbc). The bench prints no figure for the
largest move of out itself.

## Layout

The core (preamp, pole_zero and the trim array) is drawn by layout/core.tcl in Magic from the
kit's device generators (`make layout`, `make layout-png` for doc/core_layout.png). Mf and the
array units sit in one row about a common centre, in mirrored pairs with dummies at the ends,
and Cf and the ten Cd units form a common-centroid MIM array with a ring of dummies. A unit
that has no partner of its own weight is not centred, so the segments are not yet
common-centroid as the specification asks: bit 0 sits 8 columns off the centre, bits 1, 2 and
3 sit 2, 2 and 1 columns off, and the fixed half 8 (segments_common_centroid in the open
list). The core's own row runs without mismatch samples.
signoff/core.toml runs DRC, LVS against the schematics, the capacitance-only extraction and
the core's own charge-gain row, and the channel's rows run on the extracted core.

![core layout](doc/core_layout.png)

## Results

Figures from a whole `signoff run signoff/channel.toml` (`.ci/run` on a clean clone of 2044675), with the
core simulated from its extraction and bias, shaper and comparator as schematics. signoff
prints these rows as "on the schematic", since not every block is extracted; its notes name the
blocks that stay schematic. Mismatch samples are fixed-seed at tt. The full table is
build/signoff/channel/spec/table.md after a run, and signoff/pending lists what is open.
`signoff run signoff/core.toml` passes DRC, LVS, extraction and the core's charge-gain row
(7.66 to 9.74 mV/fC against 7.3 to 10.7, from a core run with the corner levels of the present
bias block).

| Row | Limit | Result | Margin |
|---|---|---|---|
| Residual tail after the on-chip trim, 10 fC, typical (function) | -1.5 to 1.5 % | 0.15 % at tt | 1.35 % |
| Residual tail with the found code, every corner | -1.5 to 1.5 % | 0.08 to 0.20 %, 0.20 % at ss_cold | 1.30 % |
| Residual tail, 10 mismatch samples | -1.5 to 1.5 % | -0.30 to 0.40 % | 1.10 % |
| Found code, every corner / 10 mismatch samples | 1 to 30 | 15 to 16 / 9 to 17 | 8 codes |
| Untrimmed tail at code 0 (reported) | none | 1.84 to 2.26 % | |
| Conversion gain, every corner | 17 to 23 mV/fC | 18.8 to 21.5 mV/fC | 1.5 mV/fC |
| Peaking time, every corner | 400 to 650 ns | 455 to 523 ns | 55 ns at ff_cold |
| ENC at tt and ss_hot, estimate from .noise to convergence | 450 e rms (stretch 300) | 238 and 266 e rms | 34 e to the stretch |
| INL over 1 to 20 fC, tt / 5 mismatch samples | 1 % | 0.50 % / 0.58 % | 0.42 % |
| Power at tt, comparator clocked | 0.9 mW | 0.76 mW | 0.14 mW |
| Comparator offset, sigma of 30 samples | 1.5 mV | 0.95 mV | 0.55 mV |
| Preamplifier loop phase margin, every corner | 60 deg | 91.8 deg | 31.8 deg |
| Shaper loop phase margin, every corner | 60 deg | 66.8 deg at ff_cold | 6.8 deg, thin |
| Bias buffers' phase margin, every corner | 60 deg | 89.6 deg | 29.6 deg |
| Start-up after the supply ramp, every corner | 10 us | 9.07 us at ss_cold | 0.93 us, thin |
| Model's INL over 1 to 20 fC, every corner | 1 % | 0.27 to 0.95 %, 0.95 % at ff_cold | 0.05 %, thin |
| Model's 10 fC peak against the transistors', every corner / 5 mismatch samples | -3 to 3 % | -0.51 to 2.83 % / -1.22 to -0.14 % | 0.17 % at ss_hot, thin |
| Model's baseline shift at 100 kHz, every corner (stretch) | 2 % | 0.039 to 0.176 % | 1.82 % |
| Logic testbench, failures in 10 cases | 0 | 0 | met |
| Reset test, unknown outputs | 0 | 0 | met |
| Flow: route violations / worst setup / worst hold slack (fast library) | 0 / 0 / 0 ns | 0 / 247.8 / 0.25 ns | 0.25 ns hold, thin |

The project's own rows:

| Row | Limit | Result | Margin |
|---|---|---|---|
| Comparator's held error, trial bench, every corner | 0.1 mV | 0.031 mV at ss_hot | 0.069 mV |
| Search: wrong decisions / distance from balance, every corner | 0 / -1 to 1 code | 0 / -0.45 code at ss_hot | 0.55 code |
| Trial period of the search, logic testbench | exactly 20 us | 20 us | met |
| Comparator offset in codes, sigma of 10 samples (reported) | none | 0.97 codes (comparator_codes bench at tt on the 20-cycle trial, after the run above) | |
| Code step, every corner | 0.1 LSB | 0.041 LSB at ss_hot | 0.059 LSB |
| Code sweep largest step off the mean, every corner | 50 % | 31 % at ss_cold | 19 % |
| vgf, every corner | 0.2 V | 0.255 V at ss_cold | 55 mV |
| XMP5's Vsd less its vdsat, every corner | 0.2 V | 0.246 V at ss_hot | 46 mV |
| pa headroom at a 20 fC peak, every corner | 0.35 V | 0.361 V at tt | 11 mV, thin |
| pa headroom at ff, 1.9 V, 85 C | 0.35 V | 0.216 V | open, out of reach |
| INL at the found code, every corner / ff, 1.9 V, 85 C | 1 % | 0.84 % at ff_cold / 0.63 % | 0.16 % |
| Gain at 20 fC at the found code, every corner | 17 to 23 mV/fC | 19.0 to 22.2 mV/fC | 0.75 mV/fC |
| Charge from a 1 mV supply step with a 100 ns edge, read through a second CR-RC of 500 ns after out, every corner | 450 e | 394 e at ss_hot | 56 e |
| Decay constant of pa at 1 nA, every corner | 7 to 13 us | 2.53 to 5.63 us | open, out of reach |
| Model's array, sum of bits against the full code, every corner | 0.5 % | 0.078 to 0.17 % | 0.33 % |

## Leakage range

`make leakage-range` runs the whole channel, trimmed by its own logic, at every corner with 1,
3, 10, 30 and 100 nA of detector leakage, and the pulse and levels benches at the same leakages
for the gain and pa's headroom (build/records/leakage, one folder a corner). Two leakages at
one corner take about 2 minutes at -j 2. The leakage range is the largest leakage at which
every corner keeps the found code, the residual tail, the search's decisions, its distance from
balance, the gain and pa's headroom within their rows, with the production trim of tsel and
gsel run at that same leakage, as the tester must run it at the detector's operating leakage.

A run on the circuit of 2044675 sets the range at the specification's 1 nA, where every corner
holds every row. At 3 nA the search still trims at every corner, with no wrong decision, within
0.92 code of balance and a tail within 0.15%, and the gain stays in its window, but pa keeps
only 0.299 to 0.321 V above a 20 fC peak at tt, ss_hot and ff_cold. At 10 nA the search makes
four wrong decisions at ss_cold and the gain reads 23.6 mV/fC at ff_cold. The datasheet gives
the table.

## Crossings

`make crossings` runs each block's shortest bench (start-up, levels, the three loop benches,
comparator and pulse) at ss, 1.7 V, -40 C with low passives, at ff, 1.7 V, 85 C with low and
with high passives, and at ff, 1.9 V, -40 C with high passives (records/crossings.toml). A run
on the circuit of 2044675 met every row but one: pa's headroom at a 20 fC peak is 0.20 to
0.22 V at ff and 85 C, as in the open row for that corner. vgf is 0.213 V at ss with low
passives, 13 mV above the project's 0.2 V. The channel and code_sweep benches at the same four
crossings found codes 15, 14, 16 and 17 with no wrong decision, within 0.65 code of the
search's balance and with tails within 0.13%, and the static balance lies at codes 14.7 to
18.7.

## Use

The project needs `signoff`, the sign-off tool installed on this machine, together with ngspice,
Icarus Verilog, OpenROAD, Tcl and the SKY130 kit under `$PDK_ROOT`. signoff runs the benches
at the specification's corners and holds each figure to its limit. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in signoff/pending.

```
make sim              # the whole channel at typical: power-up, on-chip trim, a 10 fC pulse
make test             # measurement package and trim logic tests
make layout           # the drawn core, build/layout/core.gds
make channel-tight    # the channel at typical with reltol 1e-5, to compare the found code
make leakage-range    # record: the channel at every corner over 1 to 100 nA of detector leakage
make crossings        # record: each block's shortest bench at the crossings of the ranges
make detector-hit     # record: the channel at typical with a 1 fC detector hit in the first trial
make model-parameters # the model's parameters at tt for the logic's testbench, from a fresh run
make logic-bench      # the trim search around the model, every case
make flow             # the trim search through the stock OpenROAD flow, build/flow
make plots            # the datasheet's plots, from fresh runs
make datasheet-rows   # the datasheet's table of rows, from the last whole sign-off run
```

`make sim` builds the logic and the drawn core if they are missing and then runs the channel
bench once at tt, which took 75 s on one core in a clean clone of 546aa66. It prints the found
code, the residual tail, the search's decisions and its distance from balance, each against its
row. The figures land in build/sim/spec/values.csv and build/sim/spec/table.md, and the run's
deck, log and waveforms in build/sim/spec/channel/tt.

`.ci/run` installs what it needs, runs `make sim` and `make test` on the clean clone as a new
user would, builds the rest and then runs `signoff run` on every configuration in signoff/ (the
channel and the drawn core). The records are too long for CI; their results are given above
with the run that made them.

## Layout of the tree

| Folder | Contents |
|---|---|
| ip/ | the blocks, hand-written SPICE |
| benches/ | ngspice decks, one a bench, and their shared includes |
| rtl/ | trim search and its co-simulation wrapper |
| model/ | real-number SystemVerilog model of the channel, its bench script and block decks |
| flow/ | configuration, constraints and script that take the trim search through the stock OpenROAD flow |
| meas/ | Tcl measurement package and the post scripts that signoff runs after a deck |
| layout/ | the core's Magic script and its plot script |
| tests/ | known-answer tests of the measurement package, logic tests, planted faults |
| signoff/ | the configurations, the locked limits and the open list |
| records/ | the configuration of the crossings record |
| doc/ | datasheet, its plots and their scripts, design review and design notes |
