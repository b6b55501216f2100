model: operating point of the channel at code 16 with the detector's leakage
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static_code.inc

* COMPARATOR IDLE
VHOLD hold 0 {vdd}
VSAMPLE sample 0 {vdd}
VCLK clk 0 0
VRST rst 0 0
VINJ inject 0 0

.control
op
echo "in0 $&v(in)" > operating_point.txt
echo "pa0 $&v(xch.xo.pa)" >> operating_point.txt
echo "x0 $&v(xch.x)" >> operating_point.txt
echo "out0 $&v(out)" >> operating_point.txt
echo "vref $&v(xch.vref)" >> operating_point.txt
.endc
.end
