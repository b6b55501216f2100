buffer_loop: loop gain of the bias buffers on vgf, vgfn, vref, vret and vwell with the channel's loads
.include $ROOT/ip/channel.spice
.param tsel=1 gsel=1 qdet=0 tdet=2u qtest=0 ttest=1u ileak=1n
.param probe=0
.include $ROOT/benches/static_code.inc

* CHANNELS WITH ONE BIAS OUTPUT APART
* The bias drives its outputs bgf to bref, and the loads hang on vgf to vref. In each copy
* one pair is apart: that bias buffer keeps only its own filter cap, and a second buffer of
* the same type drives the loads. The gate replica's four devices inside the block stay on
* bret and bwell, off the tested loads.
XGF in1 in1 x1 x1 bgf1 vgfn1 vwell1 vret1 vref1 vgf1 vgfn1 vwell1 vret1 vref1 out1 comp1 vtp inject rst hold sample strobe clk
+ trim0 trim1 trim2 trim3 trim4 tsel0 tsel1 gsel0 gsel1 vdd 0 channel_open
XGN in2 in2 x2 x2 vgf2 bgfn2 vwell2 vret2 vref2 vgf2 vgfn2 vwell2 vret2 vref2 out2 comp2 vtp inject rst hold sample strobe clk
+ trim0 trim1 trim2 trim3 trim4 tsel0 tsel1 gsel0 gsel1 vdd 0 channel_open
XRF in3 in3 x3 x3 vgf3 vgfn3 vwell3 vret3 bref3 vgf3 vgfn3 vwell3 vret3 vref3 out3 comp3 vtp inject rst hold sample strobe clk
+ trim0 trim1 trim2 trim3 trim4 tsel0 tsel1 gsel0 gsel1 vdd 0 channel_open
XRT in4 in4 x4 x4 vgf4 vgfn4 vwell4 bret4 vref4 vgf4 vgfn4 vwell4 vret4 vref4 out4 comp4 vtp inject rst hold sample strobe clk
+ trim0 trim1 trim2 trim3 trim4 tsel0 tsel1 gsel0 gsel1 vdd 0 channel_open
XWL in5 in5 x5 x5 vgf5 vgfn5 bwell5 vret5 vref5 vgf5 vgfn5 vwell5 vret5 vref5 out5 comp5 vtp inject rst hold sample strobe clk
+ trim0 trim1 trim2 trim3 trim4 tsel0 tsel1 gsel0 gsel1 vdd 0 channel_open
XDET1 in1 vdd 0 detector
XDET2 in2 vdd 0 detector
XDET3 in3 vdd 0 detector
XDET4 in4 vdd 0 detector
XDET5 in5 vdd 0 detector
.include $ROOT/benches/board.inc

* BUFFERS UNDER TEST
* Inputs and the PMOS tail bias are inner nets of the bias block (vgr, vlev, vlw and pb),
* so that each level is exactly the channel's. They must follow the block's net names.
XTGF xgf.xb.vgr ngf vgf1 xgf.xb.pb vdd 0 bias_pbuf
XTGN xgn.xb.vgr ngn vgfn2 xgn.xb.pb vdd 0 bias_pbuf
XTRF xrf.xb.vlev nrf brf3 xrf.vbn2 vdd 0 bias_nbuf
XTRT xrt.xb.vlev nrt vret4 xrt.vbn2 vdd 0 bias_nbuf
XTWL xwl.xb.vlw nwl vwell5 xwl.vbn2 vdd 0 bias_nbuf

* FILTER CAPS
* Copies of the bias block's own, which stay on the nets bgf to bref. The vref buffer drives
* its own cap and, through a copy of its filter, the loads.
XCG vgf1 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCN vgfn2 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=44
XCR brf3 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XFR brf3 vref3 rst vdd 0 bias_rc_filter
XCF vref3 vdd sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
XCT vret4 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCW vwell5 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* LOOP PROBES
VPGF ngf vgf1 dc 0 ac {1-probe}
IPGF 0 vgf1 dc 0 ac {probe}
VPGN ngn vgfn2 dc 0 ac {1-probe}
IPGN 0 vgfn2 dc 0 ac {probe}
VPRF nrf brf3 dc 0 ac {1-probe}
IPRF 0 brf3 dc 0 ac {probe}
VPRT nrt vret4 dc 0 ac {1-probe}
IPRT 0 vret4 dc 0 ac {probe}
VPWL nwl vwell5 dc 0 ac {1-probe}
IPWL 0 vwell5 dc 0 ac {probe}

* COMPARATOR TRACKING AND RESET OPEN
VHOLD hold 0 {vdd}
VSAMPLE sample 0 {vdd}
VCLK clk 0 0
VSTROBE strobe 0 0
VRST rst 0 0
VINJ inject 0 0

.control
save v(ngf) v(vgf1) v(ngn) v(vgfn2) v(nrf) v(brf3) v(nrt) v(vret4) v(nwl) v(vwell5)
ac dec 20 1 10g
let v_gf = -v(vgf1)/v(ngf)
let v_gfn = -v(vgfn2)/v(ngn)
let v_ref = -v(brf3)/v(nrf)
let v_ret = -v(vret4)/v(nrt)
let v_well = -v(vwell5)/v(nwl)
set voltage_plot = $curplot

* Of each injected current, -i(vp..) enters the buffer and the rest the load side.
alterparam probe = 1
reset
save i(vpgf) i(vpgn) i(vprf) i(vprt) i(vpwl)
ac dec 20 1 10g
let i_gf = (1 + i(vpgf))/(-i(vpgf))
let i_gfn = (1 + i(vpgn))/(-i(vpgn))
let i_ref = (1 + i(vprf))/(-i(vprf))
let i_ret = (1 + i(vprt))/(-i(vprt))
let i_well = (1 + i(vpwl))/(-i(vpwl))

* TIAN'S COMBINATION
let phase_margin_min_deg = 360
foreach net gf gfn ref ret well
  let loop_v = {$voltage_plot}.v_{$net}
  let loop = (loop_v*i_{$net} - 1)/(loop_v + i_{$net} + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac unity_gain when loop_db=0 fall=last
  meas ac unity_phase find loop_phase at=unity_gain
  let margin = 180 + unity_phase
  let unity_mhz = unity_gain/1e6
  echo "v{$net}_phase_margin_deg = $&margin"
  echo "v{$net}_unity_gain_mhz = $&unity_mhz"
  if margin < phase_margin_min_deg
    let phase_margin_min_deg = margin
  end
  * Cleared, because a failed measure would keep the last net's value.
  unlet unity_gain unity_phase
end
echo "phase_margin_min_deg = $&phase_margin_min_deg"
.endc
.end
