* The drawn core: the preamplifier and the pole-zero network in one layout, so that Mf and the
* array units share one common-centroid row and Cf and Cd one MIM array.
.subckt core in ina pa y x vgf vgfn vwell vret vbn vcn vbp vtp inject rst trim0 trim1 trim2 trim3 trim4 vdd vss
XP in ina pa vgf vgfn vwell vret vbn vcn vbp vtp inject rst vdd vss preamp
XZ pa y x vret vgf vgfn vwell trim0 trim1 trim2 trim3 trim4 vdd vss pole_zero
.ends core
