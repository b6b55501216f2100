pulse: gain, peaking and tail of a 10 fC pulse at codes 16 and 0
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static_code.inc

* COMPARATOR IDLE
* Both sample switches track, so the shaper drives its full load; the latch stays reset.
VHOLD hold 0 {vdd}
VSAMPLE sample 0 {vdd}
VCLK clk 0 0
VRST rst 0 0
VINJ inject 0 0

.include $ROOT/benches/test_trim.inc

.control
set wr_singlescale
set wr_vecnames
echo "t_inject = 2e-06" > pulse.info
echo "charge_fc = 10" >> pulse.info
alterparam qdet = 10
alterparam tdet = 2u
alterparam code = 16
reset
save v(out)
tran 10n 17u
wrdata pulse_code16.txt v(out)
destroy all
alterparam code = 0
reset
save v(out)
tran 10n 17u
wrdata pulse_code0.txt v(out)
.endc
.end
