* The channel with its supply, detector and production settings, shared by the decks.
* Parameters: tsel, gsel (0 to 3), qdet (fC) and tdet (s) for one detector pulse, and
* qtest (fC) at ttest (s) and 8 us later for the production trim's pulses in decks that trim
* within their run.
.include $ROOT/ip/channel.spice
.param tsel=1 gsel=1 qdet=0 tdet=2u qtest=0 ttest=1u
XCH in out comp vtp inject rst hold sample clk trim0 trim1 trim2 trim3 trim4 tsel0 tsel1 gsel0 gsel1 vdd 0 channel

* SUPPLY
VDD vdd 0 {vdd}
VTP vtps 0 1.0
RTP vtps vtp 1k

* DETECTOR
* 2 pF and 1 nA of leakage; electrons arrive in 11 ns with 1 ns edges.
CDET in 0 2p
IDET in 0 pwl(0 1n {tdet} 1n {tdet+1n} {1n+qdet*1f/11n} {tdet+11n} {1n+qdet*1f/11n} {tdet+12n} 1n)
ITEST in 0 pwl(0 0 {ttest} 0 {ttest+1n} {qtest*1f/11n} {ttest+11n} {qtest*1f/11n} {ttest+12n} 0
+ {ttest+8u} 0 {ttest+8.001u} {qtest*1f/11n} {ttest+8.011u} {qtest*1f/11n} {ttest+8.012u} 0)

* PRODUCTION SETTINGS
VTS0 tsel0s 0 {vdd*(tsel-2*floor(tsel/2))}
VTS1 tsel1s 0 {vdd*floor(tsel/2)}
VGS0 gsel0s 0 {vdd*(gsel-2*floor(gsel/2))}
VGS1 gsel1s 0 {vdd*floor(gsel/2)}
RTS0 tsel0s tsel0 1k
RTS1 tsel1s tsel1 1k
RGS0 gsel0s gsel0 1k
RGS1 gsel1s gsel1 1k
