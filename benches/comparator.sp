* comparator offset through the sample switches and caps

.param vcm = {vdd*2/3}
.param span = 20m
.param skew = 2n
.param first = {3u + skew}
.param decisions = 100
.param stop = {first + 2u*decisions}
.csparam vdd = {vdd}
.csparam first = {first}
.csparam skew = {skew}
.csparam decisions = {decisions}
.csparam stop = {stop}

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclock clock_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclock clock_src clk 200

* SWITCH CONTROLS
* The logic moves hold, sample and strobe 2 ns after each falling clock edge. Hold
* opens once, and sample opens for one cycle in two, so every decision is taken on
* a freshly held signal. The strobe lets the clock through on those cycles alone.
vhold hold 0 pulse({vdd} 0 {2u + skew} 3n 3n 1 2)
vsample sample 0 pulse({vdd} 0 {first} 3n 3n {1u - 3n} 2u)
vstrobe strobe_src 0 pulse(0 {vdd} {first} 3n 3n {1u - 3n} 2u)
rstrobe strobe_src strobe 200

* SHAPER OUTPUT
* The source stands for the shaper's output stage, about 5 kOhm with 2 pF of
* compensation and wiring. Its rest level is vdd*2/3, about 1.2 V at tt, so that
* it tracks the supply of each corner. The ramp moves 0.2 mV between decisions.
vshaper shaper 0 pwl(0 {vcm} {first - 0.2u} {vcm} {first} {vcm - span/2}
+ {first + 2u*(decisions - 1)} {vcm + span/2} {first + 2u*decisions} {vcm + span/2})
rshaper shaper in 5k
cshaper in 0 2p

xdut in hold sample strobe clk comp vdd 0 comparator
cload comp 0 5f $ logic input and its wire

.control
* At the default reltol the held baseline drifts by tens of uV a cycle, which is
* integration error in the charge on the floating caps, so the run is held tighter.
option reltol=1e-5
save v(in) v(comp) i(vsupply)
tran 5n $&stop

* BASELINE
* Levels are read just before each switch edge, so the switches' own charge
* injection counts in the offset.
let hold_time = 2u + skew - 0.5n
meas tran baseline find v(in) at=$&hold_time

* DECISIONS
let count = decisions
let level = vector(count)
let decision = vector(count)
let index = 0
while index < count
  let sample_time = first - 0.5n + 2u*index
  let read_time = first + 990n + 2u*index
  meas tran held find v(in) at=$&sample_time
  meas tran bit find v(comp) at=$&read_time
  let level[index] = held
  let decision[index] = bit
  let index = index + 1
end

* TRIP POINT
let transitions = 0
let half = vdd/2
let trip = 0
let index = 1
while index < count
  if decision[index] > half and decision[index - 1] < half
    let transitions = transitions + 1
    let trip = (level[index] + level[index - 1])/2
    let rise_time = first - skew + 501n + 2u*index
  end
  let index = index + 1
end
if transitions eq 1
  let offset_mv = (trip - baseline)*1000
  print offset_mv
  meas tran settle when v(comp)=$&half rise=1 from=$&rise_time
  let decision_ns = (settle - rise_time)*1e9
  print decision_ns
else
  echo comparator trip point not found once in the ramp
end
print transitions

* SUPPLY CURRENT
meas tran supply avg i(vsupply) from=$&first to=$&read_time
let supply_ua = -supply*1e6
print supply_ua
.endc

.end
