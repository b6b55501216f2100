model: shaper's DC transfer, R1, Rsh and Csh at every tsel and gsel
.include $ROOT/model/decks/blocks.inc
VINJ inject 0 0

* The core sits on nodes of its own, held at their rest levels, so that a mismatch sample
* draws every block's devices as in the channel.
XB vbn vcn vbp vbn2 vgf vgfn vwell vret vref rst vdd 0 bias
XK ink ink pak yk xk vgf vgfn vwell vret vbn vcn vbp vtp inject rst trim0 trim1 trim2 trim3 trim4 vdd 0 core
XS pa y x x out vref vbn2 tsel0 tsel1 gsel0 gsel1 vdd 0 shaper
XC out hold sample strobe clk comp vdd 0 comparator
CWX x 0 30f
CWOUT out 0 30f

* FORCED NODES
VPA pa 0 @pa0@
VY y 0 @pa0@
IX 0 x dc 0
VINK ink 0 @in0@
VPAK pak 0 @pa0@
VYK yk 0 @pa0@
VXK xk 0 @x0@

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

* BACK TO THE RUN'S SETTINGS
option reltol=1e-3
set ngbehavior = $compatibility
source compatibility.cir
remcirc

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
