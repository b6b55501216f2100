core_gain: charge gain of the core alone, the step of pa for a 10 fC detector pulse
.include $ROOT/benches/board.inc
.include $ROOT/benches/static_code.inc
.param tsel=1 gsel=1 qdet=10 tdet=2u qtest=0 ttest=1u ileak=1n

* BIAS
* The bias block's outputs at tt, from the levels bench's operating point. The configuration
* gives each corner its own, since vret, vwell and vgf follow the input level.
.param bias_vbn=0.982 bias_vcn=1.331 bias_vbp=0.619 bias_vgf=0.707
.param bias_vret=1.226 bias_vwell=1.351 bias_vref=1.226
VBN vbns 0 {bias_vbn}
VCN vcns 0 {bias_vcn}
VBP vbps 0 {bias_vbp}
VGF vgfs 0 {bias_vgf}
VRET vrets 0 {bias_vret}
VWELL vwells 0 {bias_vwell}
RBN vbns vbn 1k
RCN vcns vcn 1k
RBP vbps vbp 1k
RGF vgfs vgf 1k
RGN vgfs vgfn 1k
RRET vrets vret 1k
RWELL vwells vwell 1k

* CORE AND ITS LOADS
* The shaper's R1 at tsel 1 feeds Cd from pa, and x sits on the amplifier's virtual ground.
XK in in pa y x vgf vgfn vwell vret vbn vcn vbp vtp inject rst trim0 trim1 trim2 trim3 trim4 vdd 0 core
XDET in vdd 0 detector
RR1 pa y 182k
VX xs 0 {bias_vref}
RX xs x 1k
VRST rsts 0 0
RRST rsts rst 1k
VINJ injs 0 0
RINJ injs inject 1k

.control
save v(pa)
tran 5n 3u
meas tran pa_base avg v(pa) from=1.5u to=1.95u
meas tran pa_peak max v(pa) from=2u to=3u
let pa_gain_mv_fc = (pa_peak - pa_base) * 1000 / 10
echo "pa_gain_mv_fc = $&pa_gain_mv_fc"
.endc
.end
