* The channel with its supply, detector and production settings, shared by the decks.
* Parameters: tsel, gsel (0 to 3), qdet (fC) and tdet (s) for one detector pulse, and
* qtest (fC) at ttest (s) and 8 us later for the production trim's pulses in decks that trim
* within their run.
.include $ROOT/ip/channel.spice
.param tsel=1 gsel=1 qdet=0 tdet=2u qtest=0 ttest=1u ileak=1n
XCH in out comp vtp inject rst hold sample strobe clk trim0 trim1 trim2 trim3 trim4 tsel0 tsel1 gsel0 gsel1 vdd 0 channel
* The strobe keeps the comparator's clock gated off unless a deck alters VSTROBE.
VSTROBE strobes 0 0
RSTROBE strobes strobe 200
XDET in vdd 0 detector
.include $ROOT/benches/board.inc
