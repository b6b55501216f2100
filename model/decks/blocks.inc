* Supply, production settings, trim sources and an idle comparator around the blocks. The
* blocks are instanced in the channel's own order, so that a mismatch sample draws the same
* devices as in the channel benches.
.param tsel=1 gsel=1 code=16 qdet=0 tdet=2u qtest=0 ttest=1u ileak=1n
.include $ROOT/benches/board.inc
.include $ROOT/benches/static_code.inc
VHOLD hold 0 {vdd}
VSAMPLE sample 0 {vdd}
VCLK clk 0 0
VSTROBE strobe 0 0
VRST rst 0 0
