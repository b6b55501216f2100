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
* Every search gets 160 us, the first 2 us of it in reset.
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclock clock_source clk 200
vreset rst_n 0 pwl(0 0 2u 0 2.005u {vdd}
+ 160u {vdd} 160.005u 0 162u 0 162.005u {vdd}
+ 320u {vdd} 320.005u 0 322u 0 322.005u {vdd}
+ 480u {vdd} 480.005u 0 482u 0 482.005u {vdd}
+ 640u {vdd} 640.005u 0 642u 0 642.005u {vdd})

* IDEAL CHANNEL
* The true code is a voltage, one volt per step, and changes during reset.
* The balance point lies half a step above it, so every code up to the
* true code still undershoots and the comparator answers 1.
vtrue true_code 0 pwl(0 0 161u 0 161.001u 1 321u 1 321.001u 16
+ 481u 16 481.001u 30 641u 30 641.001u 31)
bcode code 0 v = (v(trim0) > {vdd/2}) + 2 * (v(trim1) > {vdd/2}) + 4 * (v(trim2) > {vdd/2})
+ + 8 * (v(trim3) > {vdd/2}) + 16 * (v(trim4) > {vdd/2})
bcomp comp 0 v = {vdd} * (v(code) < v(true_code) + 0.5)
bfound found 0 v = (v(done) > {vdd/2}) ? v(code) : -1

xlogic clk rst_n comp hold sample inject trim0 trim1 trim2 trim3 trim4 done vdd vss trim_logic

.control
set num_threads=1
save found true_code
tran 10n 800u

compose start values 0 160u 320u 480u 640u
let passed = 0
let failed = 0
let search = 0
while search < 5
  let read_at = start[search] + 158u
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
