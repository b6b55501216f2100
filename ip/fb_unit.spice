* FEEDBACK UNIT AND ITS FRACTIONS
* Shared by the preamplifier's feedback element and the pole-zero array.
* near: the side that carries the signal step, far: the virtual-ground side, ret: return node.
* Ra's gate takes vgf and the others take vgfn, two nets at one level: the signal step couples
* into vgfn through Rb, and a quiet vgf keeps that out of the far ends.
* One device an element keeps each element's RC near 2 us and the middle node's near 1 us,
* so that the unit acts as a lumped conductance within a 20 us trial.

* Rt = Ra + Rb + Ra*Rb/Rc = 3.5 device resistances, about 100 MOhm
.subckt fb_unit near far ret vg vgn well
XRB near vgn mid well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 um, the card's last length bin
XRA mid vg far well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRC mid vgn ret well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=13.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ Rc = 2/3 Ra
.ends fb_unit

* The fractions' Rc is made of parallel copies of Ra's device. Shorter devices gave weights
* that moved by 10% between ss_cold and ff_cold. The counts are set from the code sweep, since
* near weak inversion the weights do not follow Rt exactly.

* Rc = Ra/5 for 7 device resistances
.subckt fb_unit_half near far ret vg vgn well
XRB near vgn mid well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRA mid vg far well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRC mid ret vgn well fb_rc5
.ends fb_unit_half

* Rc = Ra/13 for 15, which measured a quarter of a unit at 5 us
.subckt fb_unit_quarter near far ret vg vgn well
XRB near vgn mid well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRA mid vg far well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRC1 mid ret vgn well fb_rc5
XRC2 mid ret vgn well fb_rc5
XRC3 mid vgn ret well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRC4 mid vgn ret well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRC5 mid vgn ret well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends fb_unit_quarter

* Rc = Ra/32 for 34, which measured an eighth of a unit at 5 us
.subckt fb_unit_eighth near far ret vg vgn well
XRB near vgn mid well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRA mid vg far well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRC1 mid ret vgn well fb_rc5
XRC2 mid ret vgn well fb_rc5
XRC3 mid ret vgn well fb_rc5
XRC4 mid ret vgn well fb_rc5
XRC5 mid ret vgn well fb_rc5
XRC6 mid ret vgn well fb_rc5
XRC7 mid vgn ret well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRC8 mid vgn ret well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends fb_unit_eighth

* Five of Ra's device in parallel
.subckt fb_rc5 a b vg well
XM1 a vg b well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2 a vg b well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM3 a vg b well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4 a vg b well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM5 a vg b well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends fb_rc5
