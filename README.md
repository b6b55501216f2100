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
| bias | ip/bias.spice | beta multiplier with start-up, filtered mirrors, a 1/20 replica of the preamplifier for the input level, a saturated replica for the feedback gates, unity-gain buffers for vgf, vgfn, vref, vret and vwell |
| preamp | ip/preamp.spice | lvt PMOS-input folded cascode, Cf of 100 fF MIM, feedback unit Mf, reset switch, Cinj of 20 fF MIM with its inverter from vtp |
| fb_unit | ip/fb_unit.spice | the feedback unit (a T of three pfet_01v8_lvt in triode) and its fractions |
| pole_zero | ip/pole_zero.spice | Cd of ten Cf units, 8.25 fixed units, trim bits of 2, 1, 1/2, 1/4 and 1/8 units, far-end steering |
| shaper | ip/shaper.spice | R1 ahead of Cd, two-stage Miller amplifier, Rsh and Csh with 2-bit tsel and gsel |
| comparator | ip/comparator.spice | matched sample switches onto two 1 pF MIM caps, StrongARM latch, SR latch |
| trim logic | rtl/trim_search.sv | waits 60 cycles after reset, then five 20 us trials from code 16 |

ip/channel.spice wires the blocks with estimated wire loads. The logic runs inside the channel's
ngspice bench through d_cosim and Icarus, and drives the analog blocks through kit standard
cells.

## Results

Figures from the whole sign-off run of `.ci/run` on this tree (`signoff run signoff/channel.toml`), all on the schematic with estimated wire loads; no layout is drawn yet. Mismatch samples are fixed-seed at tt. The full table is build/signoff/channel/spec/table.md after a run, and signoff/pending lists what is open.

| Row | Limit | Result |
|---|---|---|
| Residual tail after the on-chip trim, 10 fC, typical (function) | -1.5 to 1.5 % | 0.51 % at tt |
| Residual tail with the found code, every corner | -1.5 to 1.5 % | 0.51 % at tt |
| Residual tail, 10 mismatch samples | -1.5 to 1.5 % | 0.66 % |
| Found code, every corner / 10 mismatch samples | 1 to 30 | 13 to 16 / 7 to 18 |
| Untrimmed tail at code 0 (reported) | none | 1.53 to 2.23 % |
| Conversion gain, every corner | 17 to 23 mV/fC | 18.6 to 22.1 mV/fC |
| Peaking time, every corner | 400 to 650 ns | 467 to 543 ns |
| ENC at tt and ss_hot, estimate from .noise | 450 e rms (stretch 300) | 305 and 338 e rms |
| INL over 1 to 20 fC, tt / 5 mismatch samples | 1 % | 0.56 % / 0.64 % |
| Power at tt, comparator clocked | 0.9 mW | 0.78 mW |
| Comparator offset, sigma of 30 samples | 1.5 mV | 0.86 mV |
| Preamplifier loop phase margin, every corner | 60 deg | 92.4 deg |
| Shaper loop phase margin, every corner | 60 deg | 65.2 deg at ff_cold |
| Bias buffers' phase margin, every corner | 60 deg | 87.9 deg |
| Start-up after the supply ramp, every corner | 10 us | 9.37 us at ss_cold |
| INL and headroom at ff, 1.9 V, 85 C (the project's rows) | 1 %, 0.35 V | 2.9 %, 0.26 V (open) |
| Model, logic bench, reset test and flow rows | see the specification | not built yet (open) |

## Use

The project needs `signoff`, the sign-off tool installed on this machine, together with ngspice,
Icarus Verilog, OpenROAD, Tcl and the SKY130 kit under `$PDK_ROOT`. signoff runs the benches
at the specification's corners and holds each figure to its limit. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in signoff/pending.

```
make sim     # the whole channel at typical: power-up, on-chip trim, a 10 fC pulse
make test    # measurement package and trim logic tests
```

`.ci/run` installs what it needs, builds the logic, runs `make test` and then
`signoff run signoff/channel.toml`.

## Layout of the tree

| Folder | Contents |
|---|---|
| ip/ | the blocks, hand-written SPICE |
| benches/ | ngspice decks, one a bench, and their shared includes |
| rtl/ | trim search and its co-simulation wrapper |
| meas/ | Tcl measurement package and the post scripts that signoff runs after a deck |
| tests/ | known-answer tests of the measurement package, logic tests, planted faults |
| signoff/ | the configuration, the locked limits and the open list |
| doc/ | design review and design notes |
