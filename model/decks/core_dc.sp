model: feedback unit and pole-zero array currents against pa, Cf and Cd
.include $ROOT/model/decks/blocks.inc
VINJ inject 0 0

XB vbn vcn vbp vbn2 vgf vgfn vwell vret vref rst vdd 0 bias
XK in ina pa y x vgf vgfn vwell vret vbn vcn vbp vtp inject rst trim0 trim1 trim2 trim3 trim4 vdd 0 core
XS pa y xs xs outs vref vbn2 tsel0 tsel1 gsel0 gsel1 vdd 0 shaper
CWY y 0 10f
XC outs hold sample strobe clk comp vdd 0 comparator

* FORCED NODES
* pa is swept with the amplifier's input and Mf's far end held at their rest levels, and
* the summing node held at its own. R1 joins pa and y as in the channel, so that y carries
* all of its capacitance; its current flows in VPA and VY, which are not read.
VIN in 0 @in0@
VINA ina 0 @in0@
VPA pa 0 dc @pa0@ pwl(0 @pa0@ 1u @pa0@ 1.005u @pa_stepped@)
VY y 0 @pa0@
VX x 0 @x0@

.control
set wr_singlescale
set wr_vecnames

* CONTINUATION
* Under the HSPICE compatibility that the start-up file selects, ngspice solves every point of
* a DC sweep afresh, and plain Newton fails there in the bias block's loops, so dynamic gmin
* stepping took about 600 iterations a point. ngspice reads the compatibility again whenever a
* deck is sourced, while the circuit keeps the models that it was read with. An empty deck is
* therefore sourced and dropped around the sweeps, and each point starts from the one before.
* Such a point stops once an update falls below reltol, which at the default 1e-3 left vret and
* vgf about 10 uV short of their solution, so the sweeps run at 1e-6.
echo "* plain compatibility" > compatibility.cir
echo ".end" >> compatibility.cir
set compatibility = $ngbehavior
unset ngbehavior
source compatibility.cir
remcirc
option reltol=1e-6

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

* BACK TO THE RUN'S SETTINGS
option reltol=1e-3
set ngbehavior = $compatibility
source compatibility.cir
remcirc

* CAPACITORS AT 1 MHZ
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter @vy[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = imag(i(vx))
echo "cd $&capacitance" > core_ac.txt
let capacitance = imag(i(vy))
echo "cy $&capacitance" >> core_ac.txt
alter @vy[acmag] = 0
alter @vpa[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = imag(i(vin))
echo "cf $&capacitance" >> core_ac.txt

* STEP OF PA, CODE 16
* The units are distributed RC lines, so their lag is fitted to the charge that they pass
* within the pulse's first microsecond. y and x stay held.
alter @vpa[acmag] = 0
tran 2n 2.2u 0 2n
wrdata core_step.txt i(vx) i(vin)
.endc
.end
