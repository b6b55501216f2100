* The input sits at VDD - Vsg of XM1; pa rests about 100 mV above it with 1 nA of leakage.
* in carries the detector, Cf and Mf, and ina is the amplifier's gate. The level above joins
* them, and the loop bench breaks the loop between them.
.subckt preamp in ina pa vgf vgfn vwell vret vbn vcn vbp vtp inject rst vdd vss
XA ina pa vbn vcn vbp vdd vss preamp_amp
XF in pa vgf vgfn vwell vret rst vdd vss preamp_feedback
XI in vtp inject vss preamp_inject
.ends preamp

.subckt preamp_amp in pa vbn vcn vbp vdd vss
XM1 fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=20 ad=14.5 as=14.5 pd=120 ps=120 $ lvt for headroom at ss_cold; 230 uA near weak inversion for gm
XM2 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=8 nf=8 ad=11.6 as=11.6 pd=90 ps=90 $ 240 uA sink; long for 0.4 V of overdrive, so its gm and flicker noise stay below the input's
XM3 pa vcn fold vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=1.45 pd=12 ps=12 $ cascode, 10 uA
XM4 pa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=2.9 as=2.9 pd=24 ps=24 $ 10 uA load, no cascode to keep pa's upper headroom; at 40 uA it left saturation near the 20 fC peak at ff and 85 C
XCC pa vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, sets the dominant pole with Cd's branch
.ends preamp_amp

.subckt preamp_feedback in pa vgf vgfn vwell vret rst vdd vss
XCF in pa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF, the unit of Cd
XMF pa in vret vgf vgfn vwell fb_unit $ well on vwell as in the array, so that the array copies it

* RESET
XRN pa rst in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size for small charge injection
XRP pa rstb in vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRIP rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRIN rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends preamp_feedback

* Test injection: inject high pulls the bottom plate from vtp to ground, which takes Cinj*vtp
* of electrons' sign out of the input.
.subckt preamp_inject in vtp inject vss
XIP inj inject vtp vtp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ lvt so that vtp near 1 V still turns it on
XIN inj inject vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCI in inj sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 $ 20 fF
.ends preamp_inject
