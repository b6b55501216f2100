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

* Rc = Ra/5 for 7 device resistances
.subckt fb_unit_half near far ret vg vgn well
XRB near vgn mid well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRA mid vg far well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRC mid vgn ret well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends fb_unit_half

* Rc = Ra/12 for 14
.subckt fb_unit_quarter near far ret vg vgn well
XRB near vgn mid well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRA mid vg far well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRC mid vgn ret well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.67 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends fb_unit_quarter

* Rc = Ra/26 for 28
.subckt fb_unit_eighth near far ret vg vgn well
XRB near vgn mid well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRA mid vg far well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRC mid vgn ret well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.77 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends fb_unit_eighth
