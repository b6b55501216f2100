levels: operating point and the preamplifier's headroom at a 20 fC peak
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static_code.inc
VHOLD hold 0 {vdd}
VSAMPLE sample 0 {vdd}
VCLK clk 0 0
VRST rst 0 0
VINJ inject 0 0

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
echo "in_v = $&in_v"
echo "pa_rest_v = $&pa_rest_v"
echo "vret_offset_mv = $&vret_offset_mv"
echo "unit_vsg_v = $&unit_vsg_v"

* 20 FC PEAK
alterparam qdet = 20
alterparam tdet = 1u
reset
save v(xch.xo.pa) v(vdd) v(out)
tran 10n 4u
meas tran pa_peak max v(xch.xo.pa) from=1u to=3u
meas tran out_low min v(out) from=1u to=3u
let pa_headroom_v = v(vdd)[0] - pa_peak
echo "pa_headroom_v = $&pa_headroom_v"
echo "out_low_v = $&out_low"
.endc
.end
