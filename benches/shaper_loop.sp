shaper_loop: loop gain of the shaper amplifier with its network and the comparator's load
.include $ROOT/ip/channel.spice
.param tsel=1 gsel=1 qdet=0 tdet=2u qtest=0 ttest=1u ileak=1n
.param probe=0
.include $ROOT/benches/static_code.inc

* CHANNEL WITH THE SHAPER'S LOOP OPEN
XCH in in x xa vgf vgfn vwell vret vref vgf vgfn vwell vret vref out comp vtp inject rst hold sample strobe clk
+ trim0 trim1 trim2 trim3 trim4 tsel0 tsel1 gsel0 gsel1 vdd 0 channel_open
XDET in vdd 0 detector
.include $ROOT/benches/board.inc

* LOOP PROBE
* Tian's injection: the voltage source carries the DC, so the operating point is the channel's.
VLOOP xa x dc 0 ac {1-probe}
ILOOP 0 x dc 0 ac {probe}

* COMPARATOR TRACKING AND RESET OPEN
VHOLD hold 0 {vdd}
VSAMPLE sample 0 {vdd}
VCLK clk 0 0
VSTROBE strobe 0 0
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
