* Array near ends sit on pa, not on y, so that their gate capacitance loads the preamplifier
* output rather than the differentiating node. Wells go to the quiet vwell: tied to pa, the
* channel-to-well capacitance would couple pa into x past R1, 2.5% of the signal for each unit.
.subckt pole_zero pa y x vret vgf vgfn vwell trim0 trim1 trim2 trim3 trim4 vdd vss

* DIFFERENTIATING CAPACITOR, 10 CF
XCD0 y x sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cf's unit, 100 fF each
XCD1 y x sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCD2 y x sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCD3 y x sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCD4 y x sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCD5 y x sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCD6 y x sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCD7 y x sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCD8 y x sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCD9 y x sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* FIXED UNITS, 8.25
* Code 16 gives 10.25 units, not 10: with R1 in series with Cd alone the zero needs
* 10/(1 - R1 Cd/(Rf Cf)) units, and the trim's 20 fC charge takes the units further from
* their operating point than a small one.
XF0 pa x vret vgf vgfn vwell fb_unit
XF1 pa x vret vgf vgfn vwell fb_unit
XF2 pa x vret vgf vgfn vwell fb_unit
XF3 pa x vret vgf vgfn vwell fb_unit
XF4 pa x vret vgf vgfn vwell fb_unit
XF5 pa x vret vgf vgfn vwell fb_unit
XF6 pa x vret vgf vgfn vwell fb_unit
XF7 pa x vret vgf vgfn vwell fb_unit
XFH pa vret vret vgf vgfn vwell fb_unit_half $ held on vret, since the shorter R1 needs half a unit less; drawn in its place for the array's symmetry
XFQ pa x vret vgf vgfn vwell fb_unit_quarter $ centres the balance code over the corners

* TRIM UNITS, 2 1 1/2 1/4 1/8
XT4A pa far4 vret vgf vgfn vwell fb_unit
XT4B pa far4 vret vgf vgfn vwell fb_unit
XT3 pa far3 vret vgf vgfn vwell fb_unit
XT2 pa far2 vret vgf vgfn vwell fb_unit_half
XT1 pa far1 vret vgf vgfn vwell fb_unit_quarter
XT0 pa far0 vret vgf vgfn vwell fb_unit_eighth

* FAR-END STEERING
* Gates stay on vgf; a bit moves only the far end between x and vret, which sit at one level.
XS4 far4 x vret trim4 vdd vss pz_steer
XS3 far3 x vret trim3 vdd vss pz_steer
XS2 far2 x vret trim2 vdd vss pz_steer
XS1 far1 x vret trim1 vdd vss pz_steer
XS0 far0 x vret trim0 vdd vss pz_steer
.ends pole_zero

.subckt pz_steer far x ret bit vdd vss
XIP bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNX far bit x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance under 0.1% of a unit
XPX far bitb x vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR far bitb ret vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR far bit ret vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pz_steer
