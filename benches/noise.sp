noise: ENC with the 2 pF detector and 1 nA of leakage
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static_code.inc

* ENC is an estimate from .noise around the idle operating point. ngspice has no periodic
* noise, so the comparator stays idle with both sample switches tracking.

* LEAKAGE SHOT NOISE
* The fixture's 1 nA source makes no noise. DLEAK, held in reverse, passes its saturation
* current of 1 nA with 2 q I of shot noise and almost no conductance, and ILEAK returns that
* current to keep the DC leakage at the fixture's 1 nA. Zero eg and xti hold Is at every
* temperature.
.model leak_shot d is=1n n=1 cjo=0 rs=0 eg=0 xti=0
DLEAK 0 in leak_shot
ILEAK 0 in 1n

* NOISE INPUT
* .noise needs an input with an AC value, and only the output noise is used.
INZ 0 in dc 0 ac 1

* COMPARATOR IDLE
VHOLD hold 0 {vdd}
VSAMPLE sample 0 {vdd}
VCLK clk 0 0
VRST rst 0 0
VINJ inject 0 0

.include $ROOT/benches/test_trim.inc

.control
* PEAK OF A 10 FC PULSE
alterparam qdet = 10
alterparam tdet = 2u
alterparam code = 16
reset
save v(out)
tran 10n 4u
meas tran pulse_base avg v(out) from=1u to=2u
meas tran pulse_peak min v(out) from=2u to=4u
let peak_mv = (pulse_base - pulse_peak)*1000
let volts_per_electron = (pulse_base - pulse_peak)/(10e-15/1.602e-19)
echo "peak_mv = $&peak_mv"
set pulse_plot = $curplot

* OUTPUT NOISE TO CONVERGENCE
* .noise integrates only up to its stop frequency, so the stop moves up a decade at a time
* from 10 MHz until the ENC grows by less than 1 e over the last decade. Without that by
* 1 THz the bench gives no ENC. The output node's own kT/C keeps adding about 2 e a decade up
* to 10 GHz.
* The save lists of the transients would leave .noise with no data, so they are cleared.
* One summary point a frequency puts each device's integrated share in the noise2 plot,
* which is written out for the breakdown.
* The loop keeps its state in variables, since each run of .noise makes a new current plot.
delete all
set enc_stop = 1e7
set enc_below = 0
set enc_converged = 0
repeat 6
  noise v(out) INZ dec 50 1k $enc_stop 1
  set enc_ran = $enc_stop
  let enc_here = onoise_total/{$pulse_plot}.volts_per_electron
  let enc_decade_change_e = enc_here - $enc_below
  echo "enc to $enc_ran Hz: $&enc_here e"
  if abs(enc_decade_change_e) < 1
    set enc_converged = 1
    break
  end
  set enc_below = "$&enc_here"
  let enc_next = $enc_stop * 10
  set enc_stop = "$&enc_next"
end

if $enc_converged = 1
  let noise_uv_rms = onoise_total*1e6
  let enc_e = enc_here
  let enc_stop_mhz = $enc_ran / 1e6
  let leakage_uv_rms = onoise_total_dleak*1e6
  echo "noise_uv_rms = $&noise_uv_rms"
  echo "enc_e = $&enc_e"
  echo "enc_stop_mhz = $&enc_stop_mhz"
  echo "enc_decade_change_e = $&enc_decade_change_e"
  echo "leakage_uv_rms = $&leakage_uv_rms"
  print all > noise_contributions.txt
else
  echo "noise: the ENC still grows by $&enc_decade_change_e e over the decade to $enc_ran Hz, so it is not given"
end
.endc
.end
