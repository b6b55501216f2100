shaper_loop: loop gain of the shaper amplifier with its network and the comparator's load
.param tsel=1 gsel=1 qdet=0 tdet=2u
.param probe=0
.include $ROOT/benches/static_code.inc

* signoff supplies a cell only to a deck that instantiates the cell itself, so the
* pieces of the shaper come from its file.
.include $ROOT/ip/shaper.spice

* CHANNEL BLOCKS
* Wired as the channel, except that the amplifier's input xa is apart from the summing node x.
XB vbn vcn vbp vbn2 vgf vgfn vwell vret vref 0 vdd 0 bias
XK in in pa y x vgf vgfn vwell vret vbn vcn vbp vtp inject rst trim0 trim1 trim2 trim3 trim4 vdd 0 core
XR pa y tsel0 tsel1 vdd 0 sh_r1
XA vref xa out vbn2 vdd 0 sh_amp
XF out x tsel0 tsel1 gsel0 gsel1 vdd 0 sh_feedback
XC out hold sample clk comp vdd 0 comparator

* WIRE LOADS
CWIN in 0 20f
CWPA pa 0 40f
CWY y 0 10f
CWX x 0 30f
CWOUT out 0 30f
CWGF vgf 0 60f
CWGN vgfn 0 60f
CWRT vret 0 60f
CWWL vwell 0 60f
CWRF vref 0 40f

* LOOP PROBE
* Tian's injection: the voltage source carries the DC, so the operating point is the channel's.
VLOOP xa x dc 0 ac {1-probe}
ILOOP 0 x dc 0 ac {probe}

* SUPPLY
VDD vdd 0 {vdd}
VTP vtps 0 1.0
RTP vtps vtp 1k

* DETECTOR
CDET in 0 2p
IDET in 0 pwl(0 1n {tdet} 1n {tdet+1n} {1n+qdet*1f/11n} {tdet+11n} {1n+qdet*1f/11n} {tdet+12n} 1n)

* PRODUCTION SETTINGS
VTS0 tsel0s 0 {vdd*(tsel-2*floor(tsel/2))}
VTS1 tsel1s 0 {vdd*floor(tsel/2)}
VGS0 gsel0s 0 {vdd*(gsel-2*floor(gsel/2))}
VGS1 gsel1s 0 {vdd*floor(gsel/2)}
RTS0 tsel0s tsel0 1k
RTS1 tsel1s tsel1 1k
RGS0 gsel0s gsel0 1k
RGS1 gsel1s gsel1 1k

* COMPARATOR TRACKING AND RESET OPEN
VHOLD hold 0 {vdd}
VSAMPLE sample 0 {vdd}
VCLK clk 0 0
VRST rst 0 0
VINJ inject 0 0

.include $ROOT/benches/test_trim.inc

.control
alterparam code = 16
reset
save v(x) v(xa)
ac dec 20 1 10g
let loop_v = -v(x)/v(xa)
set voltage_plot = $curplot

* Of the injected current, -i(vloop) enters the amplifier and the rest the feedback side.
alterparam probe = 1
reset
save i(vloop)
ac dec 20 1 10g
let loop_i = (1 + i(vloop))/(-i(vloop))
let loop_v = {$voltage_plot}.loop_v

* TIAN'S COMBINATION
let loop = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_gain when loop_db=0 fall=last
meas ac unity_phase find loop_phase at=unity_gain
let phase_margin_deg = 180 + unity_phase
let unity_gain_mhz = unity_gain/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
.endc
.end
