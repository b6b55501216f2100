* Supply, detector model and production settings around the channel, shared by the decks.

* SUPPLY
* A deck may step the supply by supply_step (V) at supply_time (s), with a 100 ns edge.
.param supply_step=0 supply_time=1
VDD vdd 0 dc {vdd} pwl(0 {vdd} {supply_time} {vdd} {supply_time+100n} {vdd+supply_step})
VTP vtps 0 1.0
RTP vtps vtp 1k

* DETECTOR
* 2 pF and ileak of leakage (1 nA); electrons arrive in 11 ns with 1 ns edges. The input sits a Vsg
* below vdd, so the detector returns to vdd: its bias comes through RBIAS and is decoupled to
* vdd at the chip, and a supply step then moves both of its ends together.
.subckt detector in vdd vss
CDET in ret 2p
IDET in ret pwl(0 {ileak} {tdet} {ileak} {tdet+1n} {ileak+qdet*1f/11n} {tdet+11n} {ileak+qdet*1f/11n} {tdet+12n} {ileak})
ITEST in ret pwl(0 0 {ttest} 0 {ttest+1n} {qtest*1f/11n} {ttest+11n} {qtest*1f/11n} {ttest+12n} 0
+ {ttest+8u} 0 {ttest+8.001u} {qtest*1f/11n} {ttest+8.011u} {qtest*1f/11n} {ttest+8.012u} 0)
RBIAS ret vss 10meg
CBIAS ret vdd 100n
.ends detector

* PRODUCTION SETTINGS
VTS0 tsel0s 0 {vdd*(tsel-2*floor(tsel/2))}
VTS1 tsel1s 0 {vdd*floor(tsel/2)}
VGS0 gsel0s 0 {vdd*(gsel-2*floor(gsel/2))}
VGS1 gsel1s 0 {vdd*floor(gsel/2)}
RTS0 tsel0s tsel0 1k
RTS1 tsel1s tsel1 1k
RGS0 gsel0s gsel0 1k
RGS1 gsel1s gsel1 1k
