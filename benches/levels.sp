levels: operating point and the preamplifier's headroom at a 20 fC peak
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static_code.inc
VHOLD hold 0 {vdd}
VSAMPLE sample 0 {vdd}
VCLK clk 0 0
VRST rst 0 0

* One test charge as a trial gives it, long after the 20 fC pulse's run has ended.
VINJ injects 0 pulse(0 {vdd} 5u 3n 3n 6u 1)
RINJ injects inject 200

* SATURATION SENSES
* Extraction renumbers the drawn core's devices, so one finger each of the sink XM2 and the
* cascode XM3 is copied here at the same terminal voltages, through controlled sources, for
* its vdsat. The copies load nothing. The fold node has the extracted core's name.
ESD2 sd2 0 xch.xo.xk.xp_xa_fold 0 1
ESG2 sg2 0 xch.xo.vbn 0 1
XSM2 sd2 sg2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
ESD3 sd3 0 xch.xo.pa 0 1
ESG3 sg3 0 xch.xo.vcn 0 1
ESS3 ss3 0 xch.xo.xk.xp_xa_fold 0 1
XSM3 sd3 sg3 ss3 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
op
let vgf_v = v(xch.vgf)
let vgfn_v = v(xch.vgfn)
let in_v = v(in)
let pa_rest_v = v(xch.xo.pa)
let vret_offset_mv = (v(xch.vret) - v(in)) * 1000
let unit_vsg_v = v(in) - v(xch.vgf)
echo "vgf_v = $&vgf_v"
echo "vgfn_v = $&vgfn_v"
let vbn_v = v(xch.xo.vbn)
let vbp_v = v(xch.xo.vbp)
let vret_v = v(xch.vret)
let vwell_v = v(xch.vwell)
let vref_v = v(xch.vref)
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vret_v = $&vret_v"
echo "vwell_v = $&vwell_v"
echo "vref_v = $&vref_v"
echo "in_v = $&in_v"
echo "pa_rest_v = $&pa_rest_v"
echo "vret_offset_mv = $&vret_offset_mv"
echo "unit_vsg_v = $&unit_vsg_v"

* SATURATION MARGINS AT REST
* Vds less vdsat for the cascode level's source XMP5, the sink XM2 and the cascode XM3.
let vcn_v = v(xch.xo.vcn)
let fold_v = v(xch.xo.xk.xp_xa_fold)
let xmp5_margin_v = v(vdd) - v(xch.xo.xb.vcn) - @m.xch.xo.xb.xmp5.msky130_fd_pr__pfet_01v8[vdsat]
let xm2_margin_v = fold_v - @m.xsm2.msky130_fd_pr__nfet_01v8[vdsat]
let xm3_margin_v = pa_rest_v - fold_v - @m.xsm3.msky130_fd_pr__nfet_01v8[vdsat]
echo "vcn_v = $&vcn_v"
echo "fold_v = $&fold_v"
echo "xmp5_margin_v = $&xmp5_margin_v"
echo "xm2_margin_v = $&xm2_margin_v"
echo "xm3_margin_v = $&xm3_margin_v"

* 20 FC PEAK
alterparam qdet = 20
alterparam tdet = 1u
reset
save v(xch.xo.pa) v(vdd) v(out) v(xch.xo.xk.xp_xa_fold) @m.xsm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xsm3.msky130_fd_pr__nfet_01v8[vdsat]
tran 10n 4u
meas tran pa_peak max v(xch.xo.pa) from=1u to=3u
meas tran out_low min v(out) from=1u to=3u
let pa_headroom_v = v(vdd)[0] - pa_peak
echo "pa_headroom_v = $&pa_headroom_v"
echo "out_low_v = $&out_low"
let xm2_margin = v(xch.xo.xk.xp_xa_fold) - @m.xsm2.msky130_fd_pr__nfet_01v8[vdsat]
let xm3_margin = v(xch.xo.pa) - v(xch.xo.xk.xp_xa_fold) - @m.xsm3.msky130_fd_pr__nfet_01v8[vdsat]
meas tran xm2_margin_pulse_v min xm2_margin from=1u to=4u
meas tran xm3_margin_pulse_v min xm3_margin from=1u to=4u

* INJECT'S FALL
* The charge of the other sign drives pa below its rest level.
alterparam qdet = 0
reset
save v(xch.xo.pa) v(xch.xo.xk.xp_xa_fold) @m.xsm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xsm3.msky130_fd_pr__nfet_01v8[vdsat]
tran 10n 16u
let xm2_margin = v(xch.xo.xk.xp_xa_fold) - @m.xsm2.msky130_fd_pr__nfet_01v8[vdsat]
let xm3_margin = v(xch.xo.pa) - v(xch.xo.xk.xp_xa_fold) - @m.xsm3.msky130_fd_pr__nfet_01v8[vdsat]
meas tran pa_fall_low min v(xch.xo.pa) from=11u to=16u
meas tran xm2_margin_fall_v min xm2_margin from=11u to=16u
meas tran xm3_margin_fall_v min xm3_margin from=11u to=16u
.endc
.end
