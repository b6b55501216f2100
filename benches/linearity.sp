linearity: shaped pulses of 1 to 20 fC at code 16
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
echo "t_inject = 2e-06" > linearity.info
echo "charges_fc = 1 2 4 8 12 16 20" >> linearity.info
alterparam code = 16
alterparam tdet = 2u

* ONE RUN PER CHARGE
* The runs are written out in full, because ngspice reads $name.txt as a variable
* named name.txt.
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
