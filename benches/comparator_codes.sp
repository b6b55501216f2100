comparator_codes: comparator offset against one code step of the channel's trial
.include $ROOT/benches/fixture.inc
.param code=16 first_code=19 second_code=11
.csparam vdd = {vdd}
.csparam first_code = {first_code}
.csparam second_code = {second_code}

* TOLERANCE
* The ramp's baseline floats through the whole run. Over these 63 us it holds at reltol
* 1e-3: two mismatch samples at 1e-5 gave the same offsets and code steps within 0.3%, at
* 2.5 times the run time. Set in the netlist, since the production trim's reset drops an
* option set in the control block.
.param reltol=1e-3
.option reltol={reltol}

* CHANNEL TRIALS
* A test charge with no decision, then trials of 20 cycles at first_code and second_code
* from 28 and 48 us, each control 5 ns after a falling clock edge as the logic moves them. Both trials
* then follow the fall of an earlier test charge, as every trial of the search does. The
* code moves at the first trial's read.
.param change=36.005u
.func level(c, weight) {vdd*(floor(c/weight) - 2*floor(c/(2*weight)))}
VT0 trim0s 0 pwl(0 {level(code, 1)} {change} {level(code, 1)} {change+3n} {level(second_code, 1)})
VT1 trim1s 0 pwl(0 {level(code, 2)} {change} {level(code, 2)} {change+3n} {level(second_code, 2)})
VT2 trim2s 0 pwl(0 {level(code, 4)} {change} {level(code, 4)} {change+3n} {level(second_code, 4)})
VT3 trim3s 0 pwl(0 {level(code, 8)} {change} {level(code, 8)} {change+3n} {level(second_code, 8)})
VT4 trim4s 0 pwl(0 {level(code, 16)} {change} {level(code, 16)} {change+3n} {level(second_code, 16)})
RT0 trim0s trim0 1k
RT1 trim1s trim1 1k
RT2 trim2s trim2 1k
RT3 trim3s trim3 1k
RT4 trim4s trim4 1k

VHOLD holds 0 {vdd}
VSAMPLE samples 0 {vdd}
VCLK clks 0 0
VINJ injects 0 0
RHOLD holds hold 200
RSAMPLE samples sample 200
RCLK clks clk 200
RINJ injects inject 200
VRST rst 0 0

* COMPARATOR RAMP
* A second comparator with its own mismatch, through its own switches and caps, as in the
* comparator bench: the baseline is held once at vcm, and the signal cap takes a fresh
* level of the ramp every other cycle, 0.28 mV apart.
.param vcm = {vdd*2/3}
.param span = 8m
.param skew = 2n
.param first = {3u + skew}
.param decisions = 30
.csparam first = {first}
.csparam skew = {skew}
.csparam decisions = {decisions}
.csparam stop = {first + 2u*decisions}

VRAMPCLK ramp_clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
RRAMPCLK ramp_clks ramp_clk 200
VRAMPHOLD ramp_hold 0 pulse({vdd} 0 {2u + skew} 3n 3n 1 2)
VRAMPSAMPLE ramp_sample 0 pulse({vdd} 0 {first} 3n 3n {1u - 3n} 2u)
VRAMPSTROBE ramp_strobes 0 pulse(0 {vdd} {first} 3n 3n {1u - 3n} 2u)
RRAMPSTROBE ramp_strobes ramp_strobe 200

* The source stands for the shaper's output stage, about 5 kOhm with 2 pF.
VRAMP ramp_source 0 pwl(0 {vcm} {first - 0.2u} {vcm} {first} {vcm - span/2}
+ {first + 2u*(decisions - 1)} {vcm + span/2} {first + 2u*decisions} {vcm + span/2})
RRAMP ramp_source ramp_in 5k
CRAMP ramp_in 0 2p
XRAMP ramp_in ramp_hold ramp_sample ramp_strobe ramp_clk ramp_comp vdd 0 comparator
CRAMPLOAD ramp_comp 0 5f

.include $ROOT/benches/test_trim.inc

.control
alterparam code = $&first_code
alterparam qdet = 0
reset

alter @VCLK[pulse] = [ 0 $&vdd 0.5u 2n 2n 498n 1u ]
alter @VHOLD[pulse] = [ $&vdd 0 29.005u 3n 3n 6.997u 20u ]
alter @VSAMPLE[pulse] = [ $&vdd 0 35.005u 3n 3n 0.997u 20u ]
alter @VSTROBE[pulse] = [ 0 $&vdd 35.005u 3n 3n 0.997u 20u ]
alter @VINJ[pulse] = [ 0 $&vdd 10.005u 3n 3n 5.997u 20u ]

save v(out) v(xch.xo.xc.vs) v(xch.xo.xc.vb) v(ramp_in) v(ramp_comp)
tran 5n $&stop

* CODE STEP
* What the channel's comparator holds just before the clock edge inside each strobe
meas tran first_vs find v(xch.xo.xc.vs) at=35.4995u
meas tran first_vb find v(xch.xo.xc.vb) at=35.4995u
meas tran second_vs find v(xch.xo.xc.vs) at=55.4995u
meas tran second_vb find v(xch.xo.xc.vb) at=55.4995u
let held_first_mv = (first_vs - first_vb) * 1000
let held_second_mv = (second_vs - second_vb) * 1000
let code_step_mv = (held_second_mv - held_first_mv) / (first_code - second_code)
echo "held_first_mv = $&held_first_mv"
echo "held_second_mv = $&held_second_mv"
echo "code_step_mv = $&code_step_mv"

* OFFSET
* Levels are read just before each switch edge, so the switches' own charge injection
* counts in the offset.
let hold_time = 2u + skew - 0.5n
meas tran baseline find v(ramp_in) at=$&hold_time
let count = decisions
let level = vector(count)
let decision = vector(count)
let index = 0
while index < count
  let sample_time = first - 0.5n + 2u*index
  let read_time = first + 990n + 2u*index
  meas tran ramp_held find v(ramp_in) at=$&sample_time
  meas tran ramp_bit find v(ramp_comp) at=$&read_time
  let level[index] = ramp_held
  let decision[index] = ramp_bit
  let index = index + 1
end
let transitions = 0
let half = vdd/2
let trip = 0
let index = 1
while index < count
  if decision[index] > half and decision[index - 1] < half
    let transitions = transitions + 1
    let trip = (level[index] + level[index - 1])/2
  end
  let index = index + 1
end
print transitions
if transitions eq 1
  let offset_mv = (trip - baseline)*1000
  echo "offset_mv = $&offset_mv"
  if code_step_mv > 0
    let offset_codes = offset_mv / code_step_mv
    echo "offset_codes = $&offset_codes"
  else
    echo "the trials' held levels do not fall with the code, so no offset in codes"
  end
else
  echo "comparator trip point not found once in the ramp"
end
.endc
.end
