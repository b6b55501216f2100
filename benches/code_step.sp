code_step: change of the shaper output between hold and sample after a trim bit moves
.include $ROOT/benches/fixture.inc

* TRIM CODE
* code until tchange, then code_after, each bit through the source impedance of a gate.
.param code=16 code_after=16 tchange=10u
VT0 trim0s 0 pwl(0 {vdd*(code-2*floor(code/2))} {tchange} {vdd*(code-2*floor(code/2))}
+ {tchange+3n} {vdd*(code_after-2*floor(code_after/2))})
VT1 trim1s 0 pwl(0 {vdd*(floor(code/2)-2*floor(code/4))} {tchange} {vdd*(floor(code/2)-2*floor(code/4))}
+ {tchange+3n} {vdd*(floor(code_after/2)-2*floor(code_after/4))})
VT2 trim2s 0 pwl(0 {vdd*(floor(code/4)-2*floor(code/8))} {tchange} {vdd*(floor(code/4)-2*floor(code/8))}
+ {tchange+3n} {vdd*(floor(code_after/4)-2*floor(code_after/8))})
VT3 trim3s 0 pwl(0 {vdd*(floor(code/8)-2*floor(code/16))} {tchange} {vdd*(floor(code/8)-2*floor(code/16))}
+ {tchange+3n} {vdd*(floor(code_after/8)-2*floor(code_after/16))})
VT4 trim4s 0 pwl(0 {vdd*floor(code/16)} {tchange} {vdd*floor(code/16)}
+ {tchange+3n} {vdd*floor(code_after/16)})
RT0 trim0s trim0 1k
RT1 trim1s trim1 1k
RT2 trim2s trim2 1k
RT3 trim3s trim3 1k
RT4 trim4s trim4 1k

* COMPARATOR IDLE
VHOLD hold 0 {vdd}
VSAMPLE sample 0 {vdd}
VCLK clk 0 0
VRST rst 0 0

* TEST CHARGE
* 20 fC through Cinj at tinject when inject_on is 1, as in a trial.
.param inject_on=0 tinject=4u
VINJ injects 0 pwl(0 0 {tinject} 0 {tinject+3n} {vdd*inject_on})
RINJ injects inject 200

.include $ROOT/benches/test_trim.inc

.control
* ONE CODE STEP
* The tail that the comparator reads, from hold (1 us before the charge) to sample (5 us
* after it), at codes 16 and 17 without a code change.
alterparam qdet = 0
alterparam inject_on = 1
alterparam tinject = 4u
alterparam code = 16
alterparam code_after = 16
reset
save v(out)
tran 10n 10u
meas tran lsb_hold16 find v(out) at=3u
meas tran lsb_sample16 find v(out) at=9u
let tail_mv = (lsb_sample16 - lsb_hold16) * 1000
set tail16 = "$&tail_mv"
destroy all
alterparam code = 17
alterparam code_after = 17
reset
save v(out)
tran 10n 10u
meas tran lsb_hold17 find v(out) at=3u
meas tran lsb_sample17 find v(out) at=9u
let lsb_mv = abs((lsb_sample17 - lsb_hold17) * 1000 - $tail16)
set lsb = "$&lsb_mv"
echo "code_lsb_mv = $&lsb_mv"
destroy all

* EACH BIT MOVED AT THE READ
* No charge. The code moves at 10 us, a trial's read; the next trial's hold opens 13 us
* later and its sample 19 us later.
alterparam inject_on = 0
set worst = 0
foreach after 0 24 20 18 17
  alterparam code = 16
  alterparam code_after = $after
  reset
  save v(out)
  tran 10n 30u
  meas tran step_hold find v(out) at=23u
  meas tran step_sample find v(out) at=29u
  let change_mv = (step_sample - step_hold) * 1000
  echo "code 16 to $after: $&change_mv mV between hold and sample"
  if abs(change_mv) > $worst
    let worst_mv = abs(change_mv)
    set worst = "$&worst_mv"
  end
  destroy all
end
let worst_mv = $worst
let code_step_lsb = worst_mv / $lsb
echo "code_step_mv = $&worst_mv"
echo "code_step_lsb = $&code_step_lsb"
.endc
.end
