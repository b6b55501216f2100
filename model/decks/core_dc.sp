model: feedback unit and pole-zero array currents against pa, Cf and Cd
.include $ROOT/model/decks/blocks.inc
VINJ inject 0 0

XB vbn vcn vbp vbn2 vgf vgfn vwell vret vref rst vdd 0 bias
XK in ina pa y x vgf vgfn vwell vret vbn vcn vbp vtp inject rst trim0 trim1 trim2 trim3 trim4 vdd 0 core
XS vref vref xs xs outs vref vbn2 tsel0 tsel1 gsel0 gsel1 vdd 0 shaper
XC outs hold sample strobe clk comp vdd 0 comparator

* FORCED NODES
* pa is swept with the amplifier's input and Mf's far end held at their rest levels, and
* the summing node held at its own.
VIN in 0 @in0@
VINA ina 0 @in0@
VPA pa 0 @pa0@
VY y 0 @pa0@
VX x 0 @x0@

.control
set wr_singlescale
set wr_vecnames
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
dc vpa @pa_low@ @pa_high@ @pa_step@
wrdata core_dc_fixed.txt i(vin) i(vx)
alter vt0 dc = @vdd@
dc vpa @pa_low@ @pa_high@ @pa_step@
wrdata core_dc_bit0.txt i(vx)
alter vt0 dc = 0
alter vt1 dc = @vdd@
dc vpa @pa_low@ @pa_high@ @pa_step@
wrdata core_dc_bit1.txt i(vx)
alter vt1 dc = 0
alter vt2 dc = @vdd@
dc vpa @pa_low@ @pa_high@ @pa_step@
wrdata core_dc_bit2.txt i(vx)
alter vt2 dc = 0
alter vt3 dc = @vdd@
dc vpa @pa_low@ @pa_high@ @pa_step@
wrdata core_dc_bit3.txt i(vx)
alter vt3 dc = 0
alter vt4 dc = @vdd@
dc vpa @pa_low@ @pa_high@ @pa_step@
wrdata core_dc_bit4.txt i(vx)
alter vt0 dc = @vdd@
alter vt1 dc = @vdd@
alter vt2 dc = @vdd@
alter vt3 dc = @vdd@
dc vpa @pa_low@ @pa_high@ @pa_step@
wrdata core_dc_all.txt i(vx)

* CAPACITORS AT 1 MHZ
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter @vy[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = imag(i(vx))
echo "cd $&capacitance" > core_ac.txt
alter @vy[acmag] = 0
alter @vpa[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = imag(i(vin))
echo "cf $&capacitance" >> core_ac.txt

* LAG OF THE UNITS AT 100 KHZ, CODE 16
ac lin 1 100k 100k
let conductance = real(i(vx))
let susceptance = imag(i(vx))
echo "array_re $&conductance" >> core_ac.txt
echo "array_im $&susceptance" >> core_ac.txt
let conductance = real(i(vin))
echo "feedback_re $&conductance" >> core_ac.txt
.endc
.end
