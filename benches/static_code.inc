* Trim code held by the deck's parameter code (0 to 31), through the source impedance of a gate.
.param code=16
VT0 trim0s 0 {vdd*(code-2*floor(code/2))}
VT1 trim1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 trim2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3 trim3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT4 trim4s 0 {vdd*floor(code/16)}
RT0 trim0s trim0 1k
RT1 trim1s trim1 1k
RT2 trim2s trim2 1k
RT3 trim3s trim3 1k
RT4 trim4s trim4 1k
