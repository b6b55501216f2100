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
