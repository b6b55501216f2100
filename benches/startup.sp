startup: bias start-up from a supply ramp with the preamplifier held in reset
.include $ROOT/ip/channel.spice
.param ramp=2u
.csparam ramp = {ramp}
XCH in out comp vtp inject rst hold sample strobe clk trim0 trim1 trim2 trim3 trim4 tsel0 tsel1 gsel0 gsel1 vdd 0 channel

* SUPPLY RAMP
* The shared fixture holds a stiff DC supply, so the channel is wired here to a ramp
* with series resistance instead.
VDD vdds 0 pwl(0 0 {ramp} {vdd})
RDD vdds vdd 1
VTP vtps 0 pwl(0 0 {ramp} 1.0)
RTP vtps vtp 1k

* DETECTOR
* Returned to vdd through its bias decoupling, as in the shared fixture. Its bias comes up
* with the chip, so the 1 nA of leakage ramps with the supply.
CDET in det 2p
IDET in det pwl(0 0 {ramp} 1n)
RBIAS det 0 10meg
CBIAS det vdd 100n

* CONTROLS
* High inputs follow a logic rail that ramps with the supply, so that no gate is driven
* above the chip's own vdd. rst is held high, the comparator clock and strobe are low (latch
* in reset) and both sample switches track. Code 16, tsel 1 and gsel 1.
VHIGH highs 0 pwl(0 0 {ramp} {vdd})
RRST highs rst 1k
RHOLD highs hold 1k
RSAMPLE highs sample 1k
RCLK clk 0 1k
RSTROBE strobe 0 1k
RINJ inject 0 1k
RT0 trim0 0 1k
RT1 trim1 0 1k
RT2 trim2 0 1k
RT3 trim3 0 1k
RT4 highs trim4 1k
RTS0 highs tsel0 1k
RTS1 tsel1 0 1k
RGS0 highs gsel0 1k
RGS1 gsel1 0 1k

.control
* Every source starts at 0 V and uic skips the operating point, so the run begins with
* every node at zero and no operating point can start the bias.
save i(VDD) v(vdd) v(in) v(xch.xo.pa) v(xch.vgf) v(xch.vref) v(xch.xo.xb.ns) v(xch.xo.xb.nb) v(xch.xo.xb.pb)
tran 10n 20u uic

* START FROM ZERO
let start_v = abs(v(vdd)[0]) + abs(v(in)[0]) + abs(v(xch.xo.pa)[0]) + abs(v(xch.vgf)[0]) + abs(v(xch.vref)[0]) + abs(v(xch.xo.xb.nb)[0]) + abs(v(xch.xo.xb.pb)[0])
echo "start_v = $&start_v"

* SETTLED VALUES
* XRS carries the beta multiplier's reference, so ns within 5% is that current within
* 5%. The whole supply current covers every mirror and buffer as well.
let last = length(time) - 1
let supply = -i(VDD)
let ns = v(xch.xo.xb.ns)
let supply_end = supply[last]
let ns_end = ns[last]
let vgf_v = v(xch.vgf)[last]
let vref_v = v(xch.vref)[last]
let in_v = v(in)[last]
let pa_v = v(xch.xo.pa)[last]
let supply_ma = supply_end * 1e3
let bias_mv = ns_end * 1e3
echo "supply_ma = $&supply_ma"
echo "bias_mv = $&bias_mv"
echo "vgf_v = $&vgf_v"
echo "vref_v = $&vref_v"
echo "in_v = $&in_v"
echo "pa_v = $&pa_v"

* LAST TIME OUT OF BAND
let bias_settle_us = (vecmax((abs(ns - ns_end) gt 0.05 * abs(ns_end)) * time) - ramp) * 1e6
let supply_settle_us = (vecmax((abs(supply - supply_end) gt 0.05 * abs(supply_end)) * time) - ramp) * 1e6
let vgf_settle_us = (vecmax((abs(v(xch.vgf) - vgf_v) gt 5m) * time) - ramp) * 1e6
let vref_settle_us = (vecmax((abs(v(xch.vref) - vref_v) gt 5m) * time) - ramp) * 1e6
let in_settle_us = (vecmax((abs(v(in) - in_v) gt 5m) * time) - ramp) * 1e6
let pa_settle_us = (vecmax((abs(v(xch.xo.pa) - pa_v) gt 5m) * time) - ramp) * 1e6
echo "bias_settle_us = $&bias_settle_us"
echo "supply_settle_us = $&supply_settle_us"
echo "vgf_settle_us = $&vgf_settle_us"
echo "vref_settle_us = $&vref_settle_us"
echo "in_settle_us = $&in_settle_us"
echo "pa_settle_us = $&pa_settle_us"
let settle = vector(6)
let settle[0] = bias_settle_us
let settle[1] = supply_settle_us
let settle[2] = vgf_settle_us
let settle[3] = vref_settle_us
let settle[4] = in_settle_us
let settle[5] = pa_settle_us
let settle_us = vecmax(settle)

* A dead reference leaves every level flat at its off value, which would read as
* settled, so the figure is printed only with the beta multiplier running.
if ns_end > 10m
  echo "settle_us = $&settle_us"
else
  echo "the beta multiplier did not start: ns is $&bias_mv mV at the end of the run"
end
.endc
.end
