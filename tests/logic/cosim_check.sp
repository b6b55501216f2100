Trim search co-simulated in ngspice against an ideal channel

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/trim_logic.inc

.param vdd=1.8
.temp 27

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* CLOCK AND RESET
* Every search gets 200 us, the first 2 us of it in reset.
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclock clock_source clk 200
vreset rst_n 0 pwl(0 0 2u 0 2.005u {vdd}
+ 200u {vdd} 200.005u 0 202u 0 202.005u {vdd}
+ 400u {vdd} 400.005u 0 402u 0 402.005u {vdd}
+ 600u {vdd} 600.005u 0 602u 0 602.005u {vdd}
+ 800u {vdd} 800.005u 0 802u 0 802.005u {vdd})

* IDEAL CHANNEL
* The true code is a voltage, one volt per step, and changes during reset.
* The balance point lies half a step above it, so every code up to the
* true code still undershoots and the comparator answers 1.
vtrue true_code 0 pwl(0 0 201u 0 201.001u 1 401u 1 401.001u 16
+ 601u 16 601.001u 30 801u 30 801.001u 31)
bcode code 0 v = (v(trim0) > {vdd/2}) + 2 * (v(trim1) > {vdd/2}) + 4 * (v(trim2) > {vdd/2})
+ + 8 * (v(trim3) > {vdd/2}) + 16 * (v(trim4) > {vdd/2})
bideal ideal 0 v = {vdd} * (v(code) < v(true_code) + 0.5)
bfound found 0 v = (v(done) > {vdd/2}) ? v(code) : -1

* IDEAL COMPARATOR
* Latches on a rising clock edge only while strobe is high, and holds comp
* in between.
aideal [%vd(ideal 0) %vd(clk 0) %vd(strobe 0)] [ideal_d clk_d strobe_d] bench_adc
agate [clk_d strobe_d] gated_d bench_and
alatch ideal_d gated_d null null comp_d null bench_flop
acomp [comp_d] [%vd(comp 0)] bench_dac
.model bench_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
.model bench_and d_and
.model bench_flop d_dff
.model bench_dac dac_bridge out_low=0 out_high={vdd}

xlogic clk rst_n comp hold sample strobe inject trim0 trim1 trim2 trim3 trim4 done vdd vss trim_logic

.control
set num_threads=1
save found true_code
tran 10n 1000u

compose start values 0 200u 400u 600u 800u
let passed = 0
let failed = 0
let search = 0
while search < 5
  let read_at = start[search] + 198u
  meas tran expected find v(true_code) at=$&read_at
  meas tran result find v(found) at=$&read_at
  if abs(result - expected) < 0.25
    let passed = passed + 1
  else
    echo "true code $&expected: found $&result"
    let failed = failed + 1
  end
  let search = search + 1
end

echo "$&passed passed, $&failed failed"
if failed > 0
  quit 1
end
quit 0
.endc

.end
