model: shaper's DC transfer, R1, Rsh and Csh at every tsel and gsel
.include $ROOT/model/decks/blocks.inc
VINJ inject 0 0

* The core is left out, because its extracted netlist makes every point of a DC sweep slow.
* A mismatch sample then draws the shaper's and comparator's devices apart from the channel's.
XB vbn vcn vbp vbn2 vgf vgfn vwell vret vref rst vdd 0 bias
XS pa y x x out vref vbn2 tsel0 tsel1 gsel0 gsel1 vdd 0 shaper
XC out hold sample strobe clk comp vdd 0 comparator
CWX x 0 30f
CWOUT out 0 30f

* FORCED NODES
VPA pa 0 @pa0@
VY y 0 @pa0@
IX 0 x dc 0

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

let setting = 0
while setting < 4
  let bit0 = @vdd@ * (setting - 2 * floor(setting / 2))
  let bit1 = @vdd@ * floor(setting / 2)
  alter vts0 dc = $&bit0
  alter vts1 dc = $&bit1
  dc ix @i_low@ @i_high@ @i_step@
  wrdata shaper_dc_$&setting v(out)
  dc vy @y_low@ @y_high@ @y_step@
  wrdata shaper_r1_$&setting i(vy)
  let setting = setting + 1
end

* CSH FROM THE FEEDBACK ADMITTANCE
alter vts0 dc = @vdd@
alter vts1 dc = 0
alter @ix[acmag] = 1
echo "" > shaper_ac.txt
let setting = 0
while setting < 4
  let bit0 = @vdd@ * (setting - 2 * floor(setting / 2))
  let bit1 = @vdd@ * floor(setting / 2)
  alter vgs0 dc = $&bit0
  alter vgs1 dc = $&bit1
  ac lin 1 250k 250k
  let admittance = imag(-1 / v(out))
  echo "csh_$&setting $&admittance" >> shaper_ac.txt
  let setting = setting + 1
end
.endc
.end
