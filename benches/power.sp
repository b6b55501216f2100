power: supply power with the comparator clocked at 1 MHz through trim trials
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static_code.inc
.csparam vdd = {vdd}

* COMPARATOR CONTROLS
* Idle while the production trim runs. The clock and the trial pattern are switched
* on in the control block after the last reset.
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
alterparam code = 16
alterparam qdet = 0
reset

* TRIAL PATTERN
* One trial is 20 clock cycles. Every control moves 5 ns after a falling clock edge,
* as the trim logic's outputs do. hold is low for cycles 1 to 8, sample for 7 to 8,
* strobe is high for cycle 7, so the latch evaluates once, and inject is high for
* cycles 2 to 8.
alter @VCLK[pulse] = [ 0 $&vdd 0.5u 2n 2n 498n 1u ]
alter @VHOLD[pulse] = [ $&vdd 0 5.005u 3n 3n 6.997u 20u ]
alter @VSAMPLE[pulse] = [ $&vdd 0 11.005u 3n 3n 0.997u 20u ]
alter @VSTROBE[pulse] = [ 0 $&vdd 11.005u 3n 3n 0.997u 20u ]
alter @VINJ[pulse] = [ 0 $&vdd 6.005u 3n 3n 5.997u 20u ]

save i(VDD) i(VTP) v(vtps) v(comp) v(strobe)
tran 5n 25u

* AVERAGE OVER ONE TRIAL
* The window starts 4.5 us after the operating point, mid-cycle, and spans one whole
* trial so that every edge of the pattern is counted once.
let chip_power = -vdd * i(VDD)
let test_power = -v(vtps) * i(VTP)
meas tran supply_a avg i(VDD) from=4.5u to=24.5u
meas tran chip_w avg chip_power from=4.5u to=24.5u
meas tran test_w avg test_power from=4.5u to=24.5u
let supply_ma = -supply_a * 1e3
let power_mw = (chip_w + test_w) * 1e3
echo "supply_ma = $&supply_ma"
echo "power_mw = $&power_mw"
.endc
.end
