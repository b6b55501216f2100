linearity: code found by a binary search with the 20 fC test charge, then shaped pulses of 1 to 20 fC
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static_code.inc

* COMPARATOR IDLE
* Both sample switches track, so the shaper drives its full load; the latch stays reset.
VHOLD hold 0 {vdd}
VSAMPLE sample 0 {vdd}
VCLK clk 0 0
VRST rst 0 0

* TEST CHARGE
* Through Cinj as the trim logic applies it, vtp at 1 V. inject rises at tinj, which stays
* beyond every run but the search's trials.
.param tinj=100u
VINJ injs 0 pwl(0 0 {tinj} 0 {tinj+3n} {vdd})
RINJ injs inject 1k

.include $ROOT/benches/test_trim.inc

.control
set wr_singlescale
set wr_vecnames

* CODE SEARCH
* Each trial takes the trim logic's decision at a static code, and keeps its bit when the
* output 5 us after the test charge lies above the baseline just before it.
alterparam qdet = 0
alterparam tinj = 2u
let code = 16
let bit = 16
let trial = 0
while trial < 5
  alterparam code = $&code
  reset
  save v(out)
  tran 20n 7.2u
  meas tran search_base avg v(out) from=1.5u to=2u
  meas tran search_tail find v(out) at=7u
  let tail_mv = (search_tail - search_base) * 1000
  echo "trial $&trial: code $&code, tail $&tail_mv mV"
  if tail_mv <= 0
    let code = code - bit
  end
  let bit = floor(bit / 2)
  let code = code + bit
  destroy all
  let trial = trial + 1
end
echo "code = $&code"

* ONE RUN PER CHARGE
* The runs are written out in full, because ngspice reads $name.txt as a variable
* named name.txt.
echo "t_inject = 2e-06" > linearity.info
echo "charges_fc = 1 2 4 8 12 16 20" >> linearity.info
alterparam tinj = 100u
alterparam code = $&code
alterparam tdet = 2u

alterparam qdet = 1
reset
save v(out)
tran 10n 8u
wrdata lin_1.txt v(out)
destroy all

alterparam qdet = 2
reset
save v(out)
tran 10n 8u
wrdata lin_2.txt v(out)
destroy all

alterparam qdet = 4
reset
save v(out)
tran 10n 8u
wrdata lin_3.txt v(out)
destroy all

alterparam qdet = 8
reset
save v(out)
tran 10n 8u
wrdata lin_4.txt v(out)
destroy all

alterparam qdet = 12
reset
save v(out)
tran 10n 8u
wrdata lin_5.txt v(out)
destroy all

alterparam qdet = 16
reset
save v(out)
tran 10n 8u
wrdata lin_6.txt v(out)
destroy all

alterparam qdet = 20
reset
save v(out)
tran 10n 8u
wrdata lin_7.txt v(out)
.endc
.end
