channel: power-up trim by the on-chip search, then a 10 fC detector pulse
.include $ROOT/ip/channel.spice
.include $ROOT/benches/trim_logic.inc
.param tsel=1 gsel=1 qdet=10 tdet=230u qtest=0 ttest=1u ileak=1n code=16

* TOLERANCE
* Set as an option of the netlist, since the production trim's reset drops one set in the
* control block.
.param reltol=1e-3
.option reltol={reltol}

* CHANNEL AND LOGIC
* The shared fixture's instance holds the strobe low from a source, so the logic's strobe
* gets an instance of its own here.
XCH in out comp vtp inject rst hold sample strobe clk trim0 trim1 trim2 trim3 trim4 tsel0 tsel1 gsel0 gsel1 vdd 0 channel
XDET in vdd 0 detector
.include $ROOT/benches/board.inc
XLOGIC clk rst_n comp hold sample strobe inject trim0 trim1 trim2 trim3 trim4 done vdd 0 trim_logic

* CLOCK
* 1 MHz from a source with 2 ns edges behind 200 Ohm, rising edges at 0.5 us + k us.
VCLK clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
RCLK clks clk 200

* RESETS
* The preamplifier's switch opens at 0.2 us, and pa needs about 20 us to reach its level
* from the input's. The production trim's pulses come at 25 and 33 us, and the logic starts
* at 40 us, once the new tsel and gsel have settled; it then waits 60 cycles. The search
* ends near 188 us, and the detector pulse at tdet waits for the tail of the opposite pulse
* that the last fall of inject makes.
VRST rsts 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0)
RRST rsts rst 1k
VRSTN rstns 0 pwl(0 0 40u 0 40.002u {vdd})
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
meas tran done_us when v(done)=0.9 rise=1
echo "code = $&code"
echo "t_inject = 230e-6" > channel.info
echo "charge_fc = 10" >> channel.info
wrdata channel_out.txt v(out)
wrdata channel_trim.txt v(hold) v(sample) v(strobe) v(inject) v(comp) v(out) v(xch.xo.xc.vs) v(xch.xo.xc.vb) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xch.vgf)
.endc
.end
