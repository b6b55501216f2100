* Wire loads are estimates for the schematic: 2 fF per 10 um of minimum metal over the
* routes of the floor plan, rounded up.

* The loop benches open the preamplifier's loop between in and ina, the shaper's between
* x and xa, and each bias buffer's between its output (bgf to bref) and its loads (vgf to
* vref). channel joins every pair.
.subckt channel_open in ina x xa bgf bgfn bwell bret bref vgf vgfn vwell vret vref out comp vtp inject rst hold sample strobe clk
+ trim0 trim1 trim2 trim3 trim4 tsel0 tsel1 gsel0 gsel1 vdd vss
XB vbn vcn vbp vbn2 bgf bgfn bwell bret bref rst vdd vss bias
XK in ina pa y x vgf vgfn vwell vret vbn vcn vbp vtp inject rst trim0 trim1 trim2 trim3 trim4 vdd vss core
XS pa y x xa out vref vbn2 tsel0 tsel1 gsel0 gsel1 vdd vss shaper
XC out hold sample strobe clk comp vdd vss comparator

* WIRE LOADS
CWIN in vss 20f
CWPA pa vss 40f
CWY y vss 10f
CWX x vss 30f
CWOUT out vss 30f
CWGF vgf vss 60f
CWGN vgfn vss 60f
CWRT vret vss 60f
CWWL vwell vss 60f
CWRF vref vss 40f
.ends channel_open

.subckt channel in out comp vtp inject rst hold sample strobe clk trim0 trim1 trim2 trim3 trim4 tsel0 tsel1 gsel0 gsel1 vdd vss
XO in in x x vgf vgfn vwell vret vref vgf vgfn vwell vret vref out comp vtp inject rst hold sample strobe clk
+ trim0 trim1 trim2 trim3 trim4 tsel0 tsel1 gsel0 gsel1 vdd vss channel_open
.ends channel
