decay: small-signal decay constant of the preamplifier output with the detector's leakage
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static_code.inc

* COMPARATOR IDLE
VHOLD hold 0 {vdd}
VSAMPLE sample 0 {vdd}
VCLK clk 0 0
VRST rst 0 0
VINJ inject 0 0

* A 1 fC charge moves pa by some 10 mV, under half a thermal voltage, so the units stay
* near their operating point. The fit starts 4 us after the charge, once the units' middle
* nodes have settled. The constant is printed at the specification's 1 nA (decay_us), and at
* 0.3 nA (decay_low_leakage_us) and 3 nA (decay_high_leakage_us), since it follows the leakage.
.control
alterparam qdet = 1
alterparam tdet = 2u
set names = ( decay_us decay_low_leakage_us decay_high_leakage_us )
set index = 1
foreach leakage 1n 0.3n 3n
  alterparam ileak = $leakage
  reset
  save v(xch.xo.pa)
  tran 20n 22u
  meas tran decay_base avg v(xch.xo.pa) from=1u to=2u
  meas tran decay_early find v(xch.xo.pa) at=6u
  meas tran decay_late find v(xch.xo.pa) at=14u
  let early = decay_early - decay_base
  let late = decay_late - decay_base
  if early > 0 and late > 0 and late < early
    let decay_us = 8 / ln(early / late)
    let step_mv = early * 1000
    echo "$names[$index] = $&decay_us"
    if $index = 1
      echo "decay_step_mv = $&step_mv"
    end
  else
    echo "pa does not decay towards its rest level at $leakage A: $&early V at 4 us, $&late V at 12 us"
  end
  let index = $index + 1
  set index = $&index
  destroy all
end
.endc
.end
