detector hit: the channel bench with a 1 fC detector pulse 2 us before a trial's sample
.include $ROOT/ip/channel.spice
.include $ROOT/benches/trim_logic.inc
.include $ROOT/build/logic/trim_schedule.inc
.param tsel=1 gsel=1 qdet=10 tdet=230u qtest=0 ttest=1u ileak=1n code=16
.param period=1u release=40u
.param qhit=1 hit_lead=2u hit_trial=1

* HIT INSTANT
* The logic's first falling edge after its reset is the one at release, and the sample of
* trial k (from 1) falls wait_cycles + (k - 1) trial_cycles + sample_end_step edges after
* it. The schedule's numbers come from the RTL (build/logic/trim_schedule.inc, written by
* make).
.csparam hit_time = {release + (wait_cycles + (hit_trial - 1)*trial_cycles + sample_end_step)*period - hit_lead}
.csparam hit_current = {qhit*1f/11n}
.csparam hit_trial = {hit_trial}
.csparam release = {release}

* TOLERANCE
.param reltol=1e-3
.option reltol={reltol}

* CHANNEL AND LOGIC
XCH in out comp vtp inject rst hold sample strobe clk trim0 trim1 trim2 trim3 trim4 tsel0 tsel1 gsel0 gsel1 vdd 0 channel
XDET in vdd 0 detector
.include $ROOT/benches/board.inc
XLOGIC clk rst_n comp hold sample strobe inject trim0 trim1 trim2 trim3 trim4 done vdd 0 trim_logic

* CLOCK
VCLK clks 0 pulse(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
RCLK clks clk 200

* RESETS
VRST rsts 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0)
RRST rsts rst 1k
VRSTN rstns 0 pwl(0 0 {release} 0 {release+2n} {vdd})
RRSTN rstns rst_n 1k

.control
set test_trim_in_run
set test_trim_t0 = 25u
set test_trim_tstop = 252u
save v(out) v(vdd) v(comp) v(done) v(hold) v(sample) v(strobe) v(inject) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xch.xo.xc.vs) v(xch.xo.xc.vb) v(xch.vgf)
.endc
.include $ROOT/benches/test_trim.inc

.control
set wr_singlescale
set wr_vecnames

* HIT
* The production trim's source is done with its two pulses by now, so it carries the hit,
* shaped as the detector's own charge. A source altered during a run does not make its
* corners breakpoints, and the run steps over part of the pulse, so the run is stopped on
* each corner.
let hit_rise = hit_time + 1n
let hit_fall = hit_time + 11n
let hit_end = hit_time + 12n
alter @i.xdet.itest[pwl] = [ 0 0 $&hit_time 0 $&hit_rise $&hit_current $&hit_fall $&hit_current $&hit_end 0 ]
stop when time = $&hit_time
stop when time = $&hit_rise
stop when time = $&hit_fall
stop when time = $&hit_end
resume
resume
resume
resume
resume

let code = 0
if v(trim0)[length(v(trim0))-1] > v(vdd)[0]/2
  let code = code + 1
end
if v(trim1)[length(v(trim1))-1] > v(vdd)[0]/2
  let code = code + 2
end
if v(trim2)[length(v(trim2))-1] > v(vdd)[0]/2
  let code = code + 4
end
if v(trim3)[length(v(trim3))-1] > v(vdd)[0]/2
  let code = code + 8
end
if v(trim4)[length(v(trim4))-1] > v(vdd)[0]/2
  let code = code + 16
end
echo "code = $&code"

* The trial's fall of sample must lie hit_lead after the hit, or the schedule above is wrong.
let half = v(vdd)[0]/2
meas tran sample_fall when v(sample)=$&half fall=$&hit_trial from=$&release
let hit_to_sample_us = (sample_fall - hit_time) * 1e6
echo "hit_to_sample_us = $&hit_to_sample_us"

* HIT TRIAL
* The shaper's change from hold to sample and what the comparator holds before its clock
* edge, read as the channel's post script reads every trial.
meas tran hold_fall when v(hold)=$&half fall=$&hit_trial from=$&release
meas tran strobe_rise when v(strobe)=$&half rise=$&hit_trial from=$&release
meas tran strobe_fall when v(strobe)=$&half fall=$&hit_trial from=$&release
let hold_read = hold_fall - 2n
let sample_read = sample_fall - 2n
let decide = (strobe_rise + strobe_fall)/2 - 20n
meas tran out_hold find v(out) at=$&hold_read
meas tran out_sample find v(out) at=$&sample_read
meas tran held_signal find v(xch.xo.xc.vs) at=$&decide
meas tran held_baseline find v(xch.xo.xc.vb) at=$&decide
let hit_trial_shaper_mv = (out_sample - out_hold) * 1000
let hit_trial_held_mv = (held_signal - held_baseline) * 1000
echo "hit_trial_shaper_mv = $&hit_trial_shaper_mv"
echo "hit_trial_held_mv = $&hit_trial_held_mv"

echo "t_inject = 230e-6" > channel.info
echo "charge_fc = 10" >> channel.info
wrdata channel_out.txt v(out)
wrdata channel_trim.txt v(hold) v(sample) v(strobe) v(inject) v(comp) v(out) v(xch.xo.xc.vs) v(xch.xo.xc.vb) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xch.vgf)
.endc
.end
