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

* OUTPUT NOISE, 1 KHZ TO 100 MHZ
* The save lists of the transients would leave .noise with no data, so they are cleared.
* One summary point a frequency puts each device's integrated share in the noise2 plot,
* which is written out for the breakdown.
delete all
noise v(out) INZ dec 50 1k 100meg 1
let noise_uv_rms = onoise_total*1e6
let enc_e = onoise_total/{$pulse_plot}.volts_per_electron
let leakage_uv_rms = onoise_total_dleak*1e6
echo "noise_uv_rms = $&noise_uv_rms"
echo "enc_e = $&enc_e"
echo "leakage_uv_rms = $&leakage_uv_rms"
print all > noise_contributions.txt
.endc
.end
