* Production trim of tsel and gsel, as the tester does it: two 10 fC pulses from a calibrated
* charge at the detector input (not through Cinj, which is MIM like Csh and would hide its
* spread), at code 16. The first, at the middle settings, sets tsel from its peaking time; the
* second, at the new tsel, sets gsel from its gain, since tsel moves the gain by some 4%.
* The deck names the shaper output out and defines the parameters tsel, gsel, code, qdet (fC)
* and tdet (s); it sets qdet, tdet and code again afterwards, since the trim leaves them at
* 10 fC, 1 us and 16.
* A deck whose run cannot be restarted (the logic in d_cosim) sets test_trim_in_run,
* test_trim_t0 and test_trim_tstop first. The test pulses (qtest at test_trim_t0 and 8 us
* later, late enough for the preamplifier to settle) are then the start of its one transient,
* which stops after each for the new setting and is resumed by the deck after the second.
.control
set test_trim_peaking_ns = 520
set test_trim_gain = 20
compose test_trim_rfac values 0.88 1.0 1.13 1.25
compose test_trim_cfac values 0.85 0.95 1.05 1.15

* FIRST PULSE, TSEL
if $?test_trim_in_run
  let test_trim_start = $test_trim_t0
  let test_trim_stop1 = test_trim_start + 4.5u
  let test_trim_stop2 = test_trim_start + 12.5u
  alterparam qtest = 10
  alterparam ttest = $test_trim_t0
  reset
  stop when time = $&test_trim_stop1
  stop when time = $&test_trim_stop2
  tran 20n $test_trim_tstop
else
  let test_trim_start = 1u
  alterparam tsel = 1
  alterparam gsel = 1
  alterparam code = 16
  alterparam qdet = 10
  alterparam tdet = 1u
  reset
  save v(out)
  tran 10n 5.5u
end
let test_trim_from = test_trim_start - 0.5u
let test_trim_to = test_trim_start + 2u
meas tran test_trim_base1 avg v(out) from=$&test_trim_from to=$&test_trim_start
meas tran test_trim_peak1 min v(out) from=$&test_trim_start to=$&test_trim_to
let test_trim_level = test_trim_peak1 + 0.01 * (test_trim_base1 - test_trim_peak1)
meas tran test_trim_tfall when v(out)=test_trim_level fall=1 from=$&test_trim_start
meas tran test_trim_trise when v(out)=test_trim_level rise=1 from=$&test_trim_start
let test_trim_tp = ((test_trim_tfall + test_trim_trise) / 2 - test_trim_start) * 1e9
let test_trim_best = 1e9
let test_trim_t = 1
let k = 0
while k < 4
  let err = abs(test_trim_tp * test_trim_rfac[k] - $test_trim_peaking_ns)
  if err < test_trim_best
    let test_trim_best = err
    let test_trim_t = k
  end
  let k = k + 1
end
echo "test_trim_tsel = $&test_trim_t"

* SECOND PULSE, GSEL
if $?test_trim_in_run
  let test_trim_vdd = v(vdd)[0]
  let test_trim_b0 = test_trim_vdd * (test_trim_t - 2 * floor(test_trim_t / 2))
  let test_trim_b1 = test_trim_vdd * floor(test_trim_t / 2)
  alter VTS0 dc = $&test_trim_b0
  alter VTS1 dc = $&test_trim_b1
  resume
  let test_trim_start = test_trim_start + 8u
else
  alterparam tsel = $&test_trim_t
  reset
  save v(out)
  tran 10n 5.5u
end
let test_trim_from = test_trim_start - 0.5u
let test_trim_to = test_trim_start + 2u
meas tran test_trim_base2 avg v(out) from=$&test_trim_from to=$&test_trim_start
meas tran test_trim_peak2 min v(out) from=$&test_trim_start to=$&test_trim_to
let test_trim_gain_meas = (test_trim_base2 - test_trim_peak2) * 1000 / 10
let test_trim_best = 1e9
let test_trim_g = 1
let k = 0
while k < 4
  let err = abs(test_trim_gain_meas * 0.95 / test_trim_cfac[k] - $test_trim_gain)
  if err < test_trim_best
    let test_trim_best = err
    let test_trim_g = k
  end
  let k = k + 1
end
echo "test_trim_gsel = $&test_trim_g"
if $?test_trim_in_run
  let test_trim_b2 = test_trim_vdd * (test_trim_g - 2 * floor(test_trim_g / 2))
  let test_trim_b3 = test_trim_vdd * floor(test_trim_g / 2)
  alter VGS0 dc = $&test_trim_b2
  alter VGS1 dc = $&test_trim_b3
else
  alterparam gsel = $&test_trim_g
  destroy all
end
.endc
