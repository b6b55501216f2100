code sweep: shaper output 5 us after a 20 fC test charge, every code 0 to 31
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static_code.inc

* TEST CHARGE
* Through Cinj as the trim logic applies it, vtp at 1 V. inject rises at tinj, which stays
* beyond the production trim's runs until the sweep sets it to 2 us.
.param tinj=100u
VINJ injs 0 pwl(0 0 {tinj} 0 {tinj+3n} {vdd})
RINJ injs inject 1k
VHOLD hold 0 {vdd}
VSAMPLE sample 0 {vdd}
VCLK clk 0 0
VRST rst 0 0

.include $ROOT/benches/test_trim.inc

.control
alterparam qdet = 0
alterparam tinj = 2u
let tail_mv = vector(32) * 0
let k = 0
while k < 32
  alterparam code = $&k
  reset
  save v(out)
  tran 20n 7.2u
  meas tran sweep_base avg v(out) from=1.5u to=2u
  meas tran sweep_tail find v(out) at=7u
  let tail_mv[k] = (sweep_tail - sweep_base) * 1000
  destroy all
  let k = k + 1
end

* STEPS
let step_mv = tail_mv[1,31] - tail_mv[0,30]
let mean_step = mean(step_mv)
let spread = abs(step_mv - mean_step) / abs(mean_step) * 100
let monotonic = 1
if vecmin(step_mv * mean_step) <= 0
  let monotonic = 0
end
let zero_code = -1
let k = 0
while k < 31
  if tail_mv[k] * tail_mv[k + 1] <= 0
    if zero_code < 0
      let zero_code = k + tail_mv[k] / (tail_mv[k] - tail_mv[k + 1])
    end
  end
  let k = k + 1
end
let spread_max = vecmax(spread)
let code0_mv = tail_mv[0]
let code31_mv = tail_mv[31]
print tail_mv
echo "sweep_monotonic = $&monotonic"
echo "sweep_step_spread_pct = $&spread_max"
echo "sweep_lsb_mv = $&mean_step"
echo "sweep_zero_code = $&zero_code"
echo "sweep_code0_mv = $&code0_mv"
echo "sweep_code31_mv = $&code31_mv"
.endc
.end
