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

* BIAS START
* The start-up file's HSPICE compatibility makes ngspice solve every point of a DC sweep
* afresh from its default device voltages, from which Newton fails in the bias block's loops,
* and dynamic gmin stepping then took about 600 iterations a point. Every bias device is
* therefore started at its own operating point. The start seeds only the first iteration of a
* point, so each point still converges to its own solution.
op
foreach device xmn1 xmn2 xms2 xms3 xmb1 xmb2 xmb3 xmb4 xmb5 xmls xmlc xmb8 xmb9 xmb7 xg.xrin
+ xg.xrn1 xg.xrn2 xg.xrn3 xg.xrn4 xg.xsnn xg.xrp1 xg.xrp2 xg.xrp3 xg.xrp4 xg.xspn xfc.xrin
+ xfc.xsn xfs.xrin xfs.xsn xbr.xmt xfr.xrin xfr.xsn xbt.xmt xbw.xmt xbg.xm3 xbg.xm4 xbn.xm3
+ xbn.xm4
  let vds = @m.xb.{$device}.msky130_fd_pr__nfet_01v8[vds]
  let vgs = @m.xb.{$device}.msky130_fd_pr__nfet_01v8[vgs]
  let vbs = @m.xb.{$device}.msky130_fd_pr__nfet_01v8[vbs]
  alter @m.xb.{$device}.msky130_fd_pr__nfet_01v8[ic] = [ $&vds $&vgs $&vbs ]
end
foreach device xbr.xm1 xbr.xm2 xbt.xm1 xbt.xm2 xbw.xm1 xbw.xm2
  let vds = @m.xb.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vgs = @m.xb.{$device}.msky130_fd_pr__nfet_01v8_lvt[vgs]
  let vbs = @m.xb.{$device}.msky130_fd_pr__nfet_01v8_lvt[vbs]
  alter @m.xb.{$device}.msky130_fd_pr__nfet_01v8_lvt[ic] = [ $&vds $&vgs $&vbs ]
end
foreach device xmp1 xmp2 xms1 xmp3 xmp4 xmp5 xmp6 xmlp xmp7 xg.xrip xfc.xrip xfs.xrip xfr.xrip
+ xbg.xmt xbn.xmt
  let vds = -@m.xb.{$device}.msky130_fd_pr__pfet_01v8[vds]
  let vgs = -@m.xb.{$device}.msky130_fd_pr__pfet_01v8[vgs]
  let vbs = -@m.xb.{$device}.msky130_fd_pr__pfet_01v8[vbs]
  alter @m.xb.{$device}.msky130_fd_pr__pfet_01v8[ic] = [ $&vds $&vgs $&vbs ]
end
foreach device xml xmlw xmr1 xmr2 xmr3 xmr4 xg.xsnp xg.xspp xfc.xr1 xfc.xr2 xfc.xr3 xfc.xr4
+ xfc.xr5 xfc.xr6 xfc.xr7 xfc.xr8 xfc.xsp xfs.xr1 xfs.xr2 xfs.xr3 xfs.xr4 xfs.xr5 xfs.xr6
+ xfs.xr7 xfs.xr8 xfs.xsp xbr.xm3 xbr.xm4 xfr.xr1 xfr.xr2 xfr.xr3 xfr.xr4 xfr.xr5 xfr.xr6
+ xfr.xr7 xfr.xr8 xfr.xsp xbt.xm3 xbt.xm4 xbw.xm3 xbw.xm4 xbg.xm1 xbg.xm2 xbn.xm1 xbn.xm2
  let vds = -@m.xb.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vgs = -@m.xb.{$device}.msky130_fd_pr__pfet_01v8_lvt[vgs]
  let vbs = -@m.xb.{$device}.msky130_fd_pr__pfet_01v8_lvt[vbs]
  alter @m.xb.{$device}.msky130_fd_pr__pfet_01v8_lvt[ic] = [ $&vds $&vgs $&vbs ]
end
setplot const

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
