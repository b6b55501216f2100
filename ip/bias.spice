* All currents derive from the beta multiplier's 10 uA, set by XRS.
.subckt bias vbn vcnf vbp vbn2f vgf vgfn vwell vret vref rst vdd vss

* BETA MULTIPLIER
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12 ps=12 $ weak inversion, so I = n UT ln(K) / Rs
XMN2 pb nb ns vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=5.8 pd=48 ps=48 $ K = 4
XRS ns vss vss sky130_fd_pr__res_high_po w=1 l=19.6 $ about 6.8 kOhm for 10 uA
XMP1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP
* XMS1 keeps st high until the loop conducts; XMS3 then stops pulling pb.
XMS1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 0.1 uA pull-up
XMS2 st nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 pb st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PREAMPLIFIER BIAS
XMP3 vbnd pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1 vbnd vbnd vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=8 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ the sink's length; 3.2 um for 240 uA, since the diode sits 0.3 V above the sink's drain
XMP4 vbpd vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ the load's size, for 10 uA and a low saturation voltage
XMB2 vbpd vbn2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP8 vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=4 ad=11.6 as=11.6 pd=84 ps=84 $ near weak inversion, so that XMP5 saturates within about 0.1 V
XMB10 vbc vbn2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3 uA
XMP5 vcn vbc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=4 ad=11.6 as=11.6 pd=84 ps=84
* vcn is one Vgs at the cascode's density above nc, so fold sits near nc. nc is XMP5's
* current, PTAT like the reference's, in a resistor of XRS's kind, so it rises with the
* sink's saturation voltage when hot and still leaves XMP5 saturated below vdd.
XMB3 vcn vcn nc vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRB1 nc nb1 vss sky130_fd_pr__res_high_po w=0.35 l=45 $ four of about 46 kOhm
XRB2 nb1 nb2 vss sky130_fd_pr__res_high_po w=0.35 l=45
XRB3 nb2 nb3 vss sky130_fd_pr__res_high_po w=0.35 l=45
XRB4 nb3 vss vss sky130_fd_pr__res_high_po w=0.35 l=45

XG vbnd vbpd vbn vbp rst vdd vss bias_gate_filter
XFC vcn vcnf rst vdd vss bias_rc_filter
XCC vcnf vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF to vdd, so that fold and the input device's drain follow a supply step

* SHAPER AND BUFFER BIAS
XMP6 vbn2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB5 vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS vbn2 vbn2f rst vdd vss bias_rc_filter $ the shaper's copy
XCS vbn2f vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF

* INPUT LEVEL REPLICA
* A 1/20 copy of the preamplifier in unity gain, so that vlev sees XM1's current and drain voltage.
XML dl vlev vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ one finger of the input device
XMLS dl vbn vss vss sky130_fd_pr__nfet_01v8 w=4.15 l=8 ad=1.2 as=1.2 pd=8.88 ps=8.88 $ widths set for 1/20 of the currents, not of the widths: narrow devices run weak
XMLC vlev vcn dl vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLP vlev vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.85 l=2 ad=0.25 as=0.25 pd=2.28 ps=2.28
XCL vlev vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF, closes the replica's unity-gain loop
XBR vlev vrefb vrefb vbn2 vdd vss bias_nbuf
XCR vrefb vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, the buffer's own load
XFR vrefb vref rst vdd vss bias_rc_filter
XCF vref vdd sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF to vdd, which the input and pa follow
XBT vlev vret vret vbn2 vdd vss bias_nbuf
* WELL LEVEL
XMLW vlw vlw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ at a third of the input device's density, about 0.13 V above the input, reverse-biasing the units' sources at rest
XMB8 vlw vbn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1 uA
XBW vlw vwell vwell vbn2 vdd vss bias_nbuf
XCW vwell vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT vret vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, takes the units' return currents

* FEEDBACK GATE REPLICA
* A saturated device at I passes, in triode at the same Vsg, 1/gms(I); with I from the
* beta multiplier that resistance follows XRS.
XMR1 vgr vgr vret vwell sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR2 vgr vgr vret vwell sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR3 vgr vgr vret vwell sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR4 vgr vgr vret vwell sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP7 nr pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1/95 of the reference
XMB9 nr nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB7 vgr nr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 12.6 nA at tt by the operating point, about 3 nA in each replica device
XBG vgr vgf vgf pb vdd vss bias_pbuf
XBN vgr vgfn vgfn pb vdd vss bias_pbuf
XCG vgf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
XCN vgfn vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF against the step that the near gates couple in
.ends bias

* The shaper takes vref as its reference and the cascode and the shaper's current sources
* take vcn and vbn2, so the noise of the buffer, the level replica and the bias mirrors
* reached the output. Eight PMOS in triode (about 1 MOhm each at vref's level) and the
* caller's cap filter each of them. Reset shorts the chain so that the node settles at
* power-up in the bias block's own time.
.subckt bias_rc_filter a b rst vdd vss
XRIP rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter for the bypass's PMOS gate
XRIN rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR1 a vss n1 a sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate on vss; only gate current flows, so even a weak channel passes the level exactly
XR2 n1 vss n2 a sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR3 n2 vss n3 a sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR4 n3 vss n4 a sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR5 n4 vss n5 a sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR6 n5 vss n6 a sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR7 n6 vss n7 a sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR8 n7 vss b a sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN a rst b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ bypass during reset
XSP a rstb b vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ passes levels near vdd that the NMOS cannot
.ends bias_rc_filter

* Unity-gain buffer with NMOS input, for levels near the input's.
.subckt bias_nbuf inp inn out vbn2 vdd vss
XMT t vbn2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
XM1 d1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 out inn t vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps XM1 out of triode
XM4 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_nbuf

* Unity-gain buffer with PMOS input, for vgf down to 0.15 V.
.subckt bias_pbuf inp inn out pb vdd vss
XMT t pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
XM1 d1 inp t vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 out inn t vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 out d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_pbuf

* The preamplifier's sink and load gates, and the level replica's, are filtered: through a
* mirror of 26, the bias devices' own noise was 1700 e of ENC. Four long NMOS in triode
* (about 1.2 MOhm) and 10 pF put the corner near 13 kHz, below the shaper's band. Reset
* shorts them so that the gates settle at power-up in the bias block's own time.
.subckt bias_gate_filter vbn vbp vbnf vbpf rst vdd vss
XRIP rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter for the bypass's PMOS gate
XRIN rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRN1 vbn vdd n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate on vdd, 300 kOhm each; at 0.42 um wide the card gives nan at ss_hot
XRN2 n1 vdd n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN3 n2 vdd n3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN4 n3 vdd vbnf vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSNN vbn rst vbnf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ bypass during reset
XSNP vbn rstb vbnf vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCN vbnf vss sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF
XRP1 vbp vdd p1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NMOS too, since vbp sits near 0.5 V
XRP2 p1 vdd p2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRP3 p2 vdd p3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRP4 p3 vdd vbpf vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSPN vbp rst vbpf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSPP vbp rstb vbpf vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCP vdd vbpf sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF to vdd, which the load's source follows
.ends bias_gate_filter

