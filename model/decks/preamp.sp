model: preamplifier's response to detector charges and the test charge, summing node held
.include $ROOT/model/decks/blocks.inc
VINJ injs 0 pwl(0 0 @inject_rise@ 0 @inject_rise_end@ {vdd} @inject_fall@ {vdd} @inject_fall_end@ 0)
RINJ injs inject 1k

XB vbn vcn vbp vbn2 vgf vgfn vwell vret vref rst vdd 0 bias
XK in in pa y x vgf vgfn vwell vret vbn vcn vbp vtp inject rst trim0 trim1 trim2 trim3 trim4 vdd 0 core
XS pa y xs xs outs vref vbn2 tsel0 tsel1 gsel0 gsel1 vdd 0 shaper
XC outs hold sample strobe clk comp vdd 0 comparator
VX x 0 @x0@
CWIN in 0 20f
CWPA pa 0 40f
CWY y 0 10f

* DETECTOR
CDET in ret 2p
IDET in ret pwl(0 {ileak} @pulses@)
RBIAS ret 0 10meg
CBIAS ret vdd 100n

.control
set wr_singlescale
set wr_vecnames
save v(pa)
tran 2n @stop@ 0 20n
wrdata preamp.txt v(pa)
.endc
.end
