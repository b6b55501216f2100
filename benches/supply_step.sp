supply_step: charge that a 1 mV step of VDD puts into the channel
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static_code.inc

* COMPARATOR IDLE
VHOLD hold 0 {vdd}
VSAMPLE sample 0 {vdd}
VCLK clk 0 0
VRST rst 0 0
VINJ inject 0 0

* SHAPER BAND
* out is read through a CR-RC of 500 ns, as a second shaping stage would read it, so that a
* settled shift of the baseline counts only through its edge. The 10 fC pulse passes through
* the same filter, which makes the ratio a charge. The filter is the bench's own and draws
* nothing from out.
EBAND1 band1 0 out 0 1
CBAND1 band1 band2 1p
RBAND1 band2 0 500k
EBAND2 band3 0 band2 0 1
RBAND2 band3 band 500k
CBAND2 band 0 1p

.include $ROOT/benches/test_trim.inc

.control
* 10 FC PULSE
alterparam code = 16
alterparam qdet = 10
alterparam tdet = 2u
reset
save v(band)
tran 10n 6u
meas tran pulse_base avg v(band) from=1u to=2u
meas tran pulse_high max v(band) from=2u to=6u
meas tran pulse_low min v(band) from=2u to=6u
let pulse_v = pulse_high - pulse_base
if pulse_base - pulse_low > pulse_v
  let pulse_v = pulse_base - pulse_low
end
let band_gain_mv_fc = pulse_v * 1000 / 10
echo "band_gain_mv_fc = $&band_gain_mv_fc"
set pulse_plot = $curplot

* SUPPLY STEP
alterparam qdet = 0
alterparam supply_step = 1m
alterparam supply_time = 2u
reset
save v(band) v(out) v(in) v(vdd)
tran 10n 14u
meas tran step_base avg v(band) from=1u to=2u
meas tran step_high max v(band) from=2u to=14u
meas tran step_low min v(band) from=2u to=14u
meas tran out_before avg v(out) from=1u to=2u
meas tran out_after avg v(out) from=13u to=14u
meas tran in_before avg v(in) from=1u to=2u
meas tran in_after avg v(in) from=13u to=14u
let step_v = step_high - step_base
if step_base - step_low > step_v
  let step_v = step_base - step_low
end
let supply_charge_e = step_v / ({$pulse_plot}.pulse_v / (10e-15 / 1.602e-19))
let out_shift_mv = (out_after - out_before) * 1000
let in_shift_mv = (in_after - in_before) * 1000
echo "supply_charge_e = $&supply_charge_e"
echo "out_shift_mv = $&out_shift_mv"
echo "in_shift_mv = $&in_shift_mv"
.endc
.end
