* R1 and Rsh are split into equal segments of about 100 kOhm; tsel adds the same fractions to both.
* x is the summing node of the network and xa the amplifier's input; the level above joins them.
.subckt shaper pa y x xa out vref vbn2 tsel0 tsel1 gsel0 gsel1 vdd vss
XR pa y tsel0 tsel1 vdd vss sh_r1
XA vref xa out vbn2 vdd vss sh_amp
XF out x tsel0 tsel1 gsel0 gsel1 vdd vss sh_feedback
.ends shaper

.subckt sh_r1 pa y tsel0 tsel1 vdd vss
* R1, 0.88 + 0.12 tsel0 + 0.25 tsel1 OF 182 kOHM
* At tsel 1, R1 Cd is 182 ns and Rsh Csh 661 ns as drawn. The short R1 Cd keeps the zero's
* excess over 10 units, whose current follows the units' nonlinearity into x, near half a
* unit; with 500 ns each the INL was 1.04%, and with R1 at 228 kOhm 1.03% at ff_cold.
XR1A pa r1a vss sky130_fd_pr__res_high_po w=0.35 l=42.3 $ four of 40 kOhm
XR1B r1a r1b vss sky130_fd_pr__res_high_po w=0.35 l=42.3
XR1C r1b r1c vss sky130_fd_pr__res_high_po w=0.35 l=42.3
XR1D r1c r1d vss sky130_fd_pr__res_high_po w=0.35 l=42.3
XR1E r1d r1e vss sky130_fd_pr__res_high_po w=0.35 l=22.7 $ 22 kOhm, bypassed unless tsel0
XR1F r1e y vss sky130_fd_pr__res_high_po w=0.35 l=48.2 $ 46 kOhm, bypassed unless tsel1
XB1E r1d r1e tsel0 vdd vss sh_short
XB1F r1e y tsel1 vdd vss sh_short
.ends sh_r1

.subckt sh_feedback out x tsel0 tsel1 gsel0 gsel1 vdd vss
* RSH, SAME FRACTIONS OF 2.25 MOHM
XRS00 out rs00 vss sky130_fd_pr__res_high_po w=0.35 l=105.1 $ twenty of 99 kOhm
XRS01 rs00 rs01 vss sky130_fd_pr__res_high_po w=0.35 l=105.1
XRS02 rs01 rs02 vss sky130_fd_pr__res_high_po w=0.35 l=105.1
XRS03 rs02 rs03 vss sky130_fd_pr__res_high_po w=0.35 l=105.1
XRS04 rs03 rs04 vss sky130_fd_pr__res_high_po w=0.35 l=105.1
XRS05 rs04 rs05 vss sky130_fd_pr__res_high_po w=0.35 l=105.1
XRS06 rs05 rs06 vss sky130_fd_pr__res_high_po w=0.35 l=105.1
XRS07 rs06 rs07 vss sky130_fd_pr__res_high_po w=0.35 l=105.1
XRS08 rs07 rs08 vss sky130_fd_pr__res_high_po w=0.35 l=105.1
XRS09 rs08 rs09 vss sky130_fd_pr__res_high_po w=0.35 l=105.1
XRS10 rs09 rs10 vss sky130_fd_pr__res_high_po w=0.35 l=105.1
XRS11 rs10 rs11 vss sky130_fd_pr__res_high_po w=0.35 l=105.1
XRS12 rs11 rs12 vss sky130_fd_pr__res_high_po w=0.35 l=105.1
XRS13 rs12 rs13 vss sky130_fd_pr__res_high_po w=0.35 l=105.1
XRS14 rs13 rs14 vss sky130_fd_pr__res_high_po w=0.35 l=105.1
XRS15 rs14 rs15 vss sky130_fd_pr__res_high_po w=0.35 l=105.1
XRS16 rs15 rs16 vss sky130_fd_pr__res_high_po w=0.35 l=105.1
XRS17 rs16 rs17 vss sky130_fd_pr__res_high_po w=0.35 l=105.1
XRS18 rs17 rs18 vss sky130_fd_pr__res_high_po w=0.35 l=105.1
XRS19 rs18 rs19 vss sky130_fd_pr__res_high_po w=0.35 l=105.1
XRS20 rs19 rs20 vss sky130_fd_pr__res_high_po w=0.35 l=95.5 $ three of 90 kOhm, bypassed unless tsel0
XRS21 rs20 rs21 vss sky130_fd_pr__res_high_po w=0.35 l=95.5
XRS22 rs21 rs22 vss sky130_fd_pr__res_high_po w=0.35 l=95.5
XRS23 rs22 rs23 vss sky130_fd_pr__res_high_po w=0.35 l=119.6 $ five of 112 kOhm, bypassed unless tsel1
XRS24 rs23 rs24 vss sky130_fd_pr__res_high_po w=0.35 l=119.6
XRS25 rs24 rs25 vss sky130_fd_pr__res_high_po w=0.35 l=119.6
XRS26 rs25 rs26 vss sky130_fd_pr__res_high_po w=0.35 l=119.6
XRS27 rs26 x vss sky130_fd_pr__res_high_po w=0.35 l=119.6
XBSA rs19 rs22 tsel0 vdd vss sh_short
XBSB rs22 x tsel1 vdd vss sh_short

* CSH, 0.89 + 0.1 gsel0 + 0.2 gsel1 OF 298 fF
* The span covers the MIM's corners.
XCS0 x out sky130_fd_pr__cap_mim_m3_1 w=11.36 l=11.36 $ 264 fF
XCS1 x cs1 sky130_fd_pr__cap_mim_m3_1 w=3.71 l=3.71 $ 29.8 fF
XCS2 x cs2 sky130_fd_pr__cap_mim_m3_1 w=5.31 l=5.31 $ 59.6 fF
XG1 cs1 out gsel0 vdd vss sh_bypass
XG2 cs2 out gsel1 vdd vss sh_bypass
.ends sh_feedback

* Two-stage Miller amplifier, inputs inp (vref) and inn (summing node).
.subckt sh_amp inp inn out vbn2 vdd vss
XMT tail vbn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA tail, twice the bias diode
XM1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=1.45 pd=12 ps=12 $ lvt keeps the tail out of triode at ss_cold
XM2 d2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=1.45 pd=12 ps=12
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt load, so the pair keeps its drain voltage at ss_cold
XM4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=19 ps=19 $ 4x the load for 40 uA and no systematic offset
XM6 out vbn2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=10 ps=10 $ 40 uA
XRZ d2 cz vss sky130_fd_pr__res_high_po w=0.35 l=10 $ about 10 kOhm nulling resistor, 65 degrees at ff_cold's settings
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF Miller capacitor
.ends sh_amp

* Transmission gate, closed while en is high.
.subckt sh_bypass a b en vdd vss
XIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN a en b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kOhm, under 2% of the smallest segment
XP a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends sh_bypass

* Transmission gate, closed while sel is low.
.subckt sh_short a b sel vdd vss
XIP selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN a selb b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP a sel b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends sh_short
