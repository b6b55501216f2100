comparator_trial: held baseline and decision through whole trim trials on the shaper output
.include $ROOT/benches/fixture.inc
.param code=16 first_code=19 second_code=11 change=12.005u
.csparam vdd = {vdd}
.csparam first_code = {first_code}

* TOLERANCE
* Set as an option of the netlist, since the production trim's reset drops one set in the
* control block. The held caps float through the trial, so the bench is also run at a
* tight reltol to show that what they hold does not depend on it.
.param reltol=1e-3
.option reltol={reltol}

* TRIM CODE
* code is 16 through the production trim, first_code in the first trial and second_code
* from the first read on, as the search moves it. The balance lies near code 15 at every
* corner, so the two trials sit some four codes either side of it and decide each sign.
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

* CONTROLS
* Idle through the production trim, then switched to the trial pattern below.
VHOLD holds 0 {vdd}
VSAMPLE samples 0 {vdd}
VCLK clks 0 0
VINJ injects 0 0
RHOLD holds hold 200
RSAMPLE samples sample 200
RCLK clks clk 200
RINJ injects inject 200
VRST rst 0 0

.include $ROOT/benches/test_trim.inc

.control
alterparam code = $&first_code
alterparam qdet = 0
reset

* TRIAL PATTERN
* Two trials of 20 cycles from 4 us, each control 5 ns after a falling clock edge as the
* logic moves them. hold is low for cycles 1 to 8, sample for 7 to 8, strobe is high for
* cycle 7 and inject for cycles 2 to 8.
alter @VCLK[pulse] = [ 0 $&vdd 0.5u 2n 2n 498n 1u ]
alter @VHOLD[pulse] = [ $&vdd 0 5.005u 3n 3n 6.997u 20u ]
alter @VSAMPLE[pulse] = [ $&vdd 0 11.005u 3n 3n 0.997u 20u ]
alter @VSTROBE[pulse] = [ 0 $&vdd 11.005u 3n 3n 0.997u 20u ]
alter @VINJ[pulse] = [ 0 $&vdd 6.005u 3n 3n 5.997u 20u ]

save v(out) v(comp) v(xch.xo.xc.vs) v(xch.xo.xc.vb)
tran 5n 33u

* DECISIONS
* out is read just before each switch edge, so that the pedestals on the caps count in the
* error. Each switch's own edge kicks out by a few mV for some 10 ns, which a reading at
* the edge would take for signal, and at reltol 1e-3 the step across the edge is as long
* as the kick. vs - vb is read just before the rising clock edge that
* makes the decision.
let half = $&vdd / 2
let held_error_mv = 0
let decision_ok = 1
let decided = 0
let trial = 0
while trial < 2
  let start = 4u + 20u * trial
  let hold_time = start + 1.005u - 0.5n
  let sample_time = start + 7.005u - 0.5n
  let decide_time = start + 7.5u - 0.5n
  let read_time = start + 7.99u
  meas tran trial_hold find v(out) at=$&hold_time
  meas tran trial_sample find v(out) at=$&sample_time
  meas tran trial_vs find v(xch.xo.xc.vs) at=$&decide_time
  meas tran trial_vb find v(xch.xo.xc.vb) at=$&decide_time
  meas tran trial_comp find v(comp) at=$&read_time
  let shaper_mv = (trial_sample - trial_hold) * 1000
  let held_mv = (trial_vs - trial_vb) * 1000
  let error_mv = held_mv - shaper_mv
  echo "trial $&trial: shaper $&shaper_mv mV, held $&held_mv mV, error $&error_mv mV, comp $&trial_comp V"
  if abs(error_mv) > held_error_mv
    let held_error_mv = abs(error_mv)
  end
  if abs(shaper_mv) > 0.1
    let decided = decided + 1
    if (trial_comp > half) ne (shaper_mv > 0)
      let decision_ok = 0
    end
  end
  let trial = trial + 1
end
echo "held_error_mv = $&held_error_mv"
* A trial within 0.1 mV of balance is a tie and checks nothing, so two ties give no figure.
if decided > 0
  echo "decision_ok = $&decision_ok"
else
  echo "every trial lies within 0.1 mV of balance, so no decision was checked"
end
.endc
.end
