model: the transistors' own 10 fC and 20 fC pulses at the model's code and production settings
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static_code.inc

* COMPARATOR IDLE
VHOLD hold 0 {vdd}
VSAMPLE sample 0 {vdd}
VCLK clk 0 0
VRST rst 0 0
VINJ inject 0 0

.control
set wr_singlescale
set wr_vecnames
alterparam tsel = @tsel@
alterparam gsel = @gsel@
alterparam code = @code@
alterparam tdet = 2u
alterparam qdet = 10
reset
save v(out)
tran 10n 12u
wrdata reference_10.txt v(out)
destroy all
alterparam qdet = 20
reset
save v(out)
tran 10n 12u
wrdata reference_20.txt v(out)
.endc
.end
