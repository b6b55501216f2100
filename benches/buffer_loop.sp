buffer_loop: loop gain of the bias buffers on vgf, vgfn, vref, vret and vwell with the channel's loads
.param tsel=1 gsel=1
.param probe=0
.include $ROOT/benches/static_code.inc

* CHANNEL WITH THE BIAS OUTPUTS APART
* The bias drives its outputs bgf to bref, and the loads hang on vgf to vref. A copy that
* joins each pair runs as the channel. In a copy with one pair apart, that bias buffer keeps
* only its own filter cap, and a second buffer of the same type drives the loads. The gate
* replica's four devices inside the block stay on bret and bwell, off the tested loads.
.subckt probed_channel vgf vgfn vwell vret vref bgf bgfn bwell bret bref vbn2 vtp inject rst hold sample clk
+ trim0 trim1 trim2 trim3 trim4 tsel0 tsel1 gsel0 gsel1 vdd vss
XB vbn vcn vbp vbn2 bgf bgfn bwell bret bref rst vdd vss bias
XK in in pa y x vgf vgfn vwell vret vbn vcn vbp vtp inject rst trim0 trim1 trim2 trim3 trim4 vdd vss core
XS pa y x out vref vbn2 tsel0 tsel1 gsel0 gsel1 vdd vss shaper
XC out hold sample clk comp vdd vss comparator

* WIRE LOADS
CWIN in vss 20f
CWPA pa vss 40f
CWY y vss 10f
CWX x vss 30f
CWOUT out vss 30f
CWGF vgf vss 60f
CWGN vgfn vss 60f
CWRT vret vss 60f
CWWL vwell vss 60f
CWRF vref vss 40f

* DETECTOR
CDET in vss 2p
IDET in vss 1n
.ends probed_channel

* ONE COPY A BUFFER
XGF vgf1 vgfn1 vwell1 vret1 vref1 bgf1 vgfn1 vwell1 vret1 vref1 vbn2_1 vtp inject rst hold sample clk
+ trim0 trim1 trim2 trim3 trim4 tsel0 tsel1 gsel0 gsel1 vdd 0 probed_channel
XGN vgf2 vgfn2 vwell2 vret2 vref2 vgf2 bgfn2 vwell2 vret2 vref2 vbn2_2 vtp inject rst hold sample clk
+ trim0 trim1 trim2 trim3 trim4 tsel0 tsel1 gsel0 gsel1 vdd 0 probed_channel
XRF vgf3 vgfn3 vwell3 vret3 vref3 vgf3 vgfn3 vwell3 vret3 bref3 vbn2_3 vtp inject rst hold sample clk
+ trim0 trim1 trim2 trim3 trim4 tsel0 tsel1 gsel0 gsel1 vdd 0 probed_channel
XRT vgf4 vgfn4 vwell4 vret4 vref4 vgf4 vgfn4 vwell4 bret4 vref4 vbn2_4 vtp inject rst hold sample clk
+ trim0 trim1 trim2 trim3 trim4 tsel0 tsel1 gsel0 gsel1 vdd 0 probed_channel
XWL vgf5 vgfn5 vwell5 vret5 vref5 vgf5 vgfn5 bwell5 vret5 vref5 vbn2_5 vtp inject rst hold sample clk
+ trim0 trim1 trim2 trim3 trim4 tsel0 tsel1 gsel0 gsel1 vdd 0 probed_channel

* BUFFERS UNDER TEST
* Inputs and the PMOS tail bias are inner nets of the bias block (vgr, vlev, vlw and pb),
* so that each level is exactly the channel's. They must follow the block's net names.
XTGF xgf.xb.vgr ngf vgf1 xgf.xb.pb vdd 0 bias_pbuf
XTGN xgn.xb.vgr ngn vgfn2 xgn.xb.pb vdd 0 bias_pbuf
XTRF xrf.xb.vlev nrf vref3 vbn2_3 vdd 0 bias_nbuf
XTRT xrt.xb.vlev nrt vret4 vbn2_4 vdd 0 bias_nbuf
XTWL xwl.xb.vlw nwl vwell5 vbn2_5 vdd 0 bias_nbuf

* FILTER CAPS
* Copies of the bias block's own, which stay on the nets bgf to bref.
XCG vgf1 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCN vgfn2 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=44
XCR vref3 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT vret4 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCW vwell5 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* LOOP PROBES
VPGF ngf vgf1 dc 0 ac {1-probe}
IPGF 0 vgf1 dc 0 ac {probe}
VPGN ngn vgfn2 dc 0 ac {1-probe}
IPGN 0 vgfn2 dc 0 ac {probe}
VPRF nrf vref3 dc 0 ac {1-probe}
IPRF 0 vref3 dc 0 ac {probe}
VPRT nrt vret4 dc 0 ac {1-probe}
IPRT 0 vret4 dc 0 ac {probe}
VPWL nwl vwell5 dc 0 ac {1-probe}
IPWL 0 vwell5 dc 0 ac {probe}

* SUPPLY
VDD vdd 0 {vdd}
VTP vtps 0 1.0
RTP vtps vtp 1k

* PRODUCTION SETTINGS
VTS0 tsel0s 0 {vdd*(tsel-2*floor(tsel/2))}
VTS1 tsel1s 0 {vdd*floor(tsel/2)}
VGS0 gsel0s 0 {vdd*(gsel-2*floor(gsel/2))}
VGS1 gsel1s 0 {vdd*floor(gsel/2)}
RTS0 tsel0s tsel0 1k
RTS1 tsel1s tsel1 1k
RGS0 gsel0s gsel0 1k
RGS1 gsel1s gsel1 1k

* COMPARATOR TRACKING AND RESET OPEN
VHOLD hold 0 {vdd}
VSAMPLE sample 0 {vdd}
VCLK clk 0 0
VRST rst 0 0
VINJ inject 0 0

.control
save v(ngf) v(vgf1) v(ngn) v(vgfn2) v(nrf) v(vref3) v(nrt) v(vret4) v(nwl) v(vwell5)
ac dec 20 1 10g
let v_gf = -v(vgf1)/v(ngf)
let v_gfn = -v(vgfn2)/v(ngn)
let v_ref = -v(vref3)/v(nrf)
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
