.subckt trim_logic clk rst_n comp hold sample strobe inject trim0 trim1 trim2 trim3 trim4 done vdd vss

* INPUT BRIDGES
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(comp vss)] [clk_d rst_n_d comp_d] trim_logic_adc
.model trim_logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2}

* TRIM SEARCH IN ICARUS
* $ROOT is replaced by the project's root before ngspice reads this file. Keep
* the rest of the path in lower case, because ngspice lowers the case of sim_args.
asearch [clk_d rst_n_d comp_d]
+ [hold_d sample_d strobe_d inject_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d] trim_search_vvp
.model trim_search_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/trim_search_cosim.vvp"]

* OUTPUT BRIDGES
aoutputs [hold_d sample_d strobe_d inject_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d]
+ [%vd(hold_a vss) %vd(sample_a vss) %vd(strobe_a vss) %vd(inject_a vss) %vd(trim4_a vss)
+ %vd(trim3_a vss) %vd(trim2_a vss) %vd(trim1_a vss) %vd(trim0_a vss) %vd(done_a vss)] trim_logic_dac
.model trim_logic_dac dac_bridge out_low=0 out_high={vdd} t_rise=3n t_fall=3n

* OUTPUT BUFFERS
xhold   hold_a   vss vss vdd vdd hold   sky130_fd_sc_hd__buf_2
xsample sample_a vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xstrobe strobe_a vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
xinject inject_a vss vss vdd vdd inject sky130_fd_sc_hd__buf_2
xtrim0  trim0_a  vss vss vdd vdd trim0  sky130_fd_sc_hd__buf_2
xtrim1  trim1_a  vss vss vdd vdd trim1  sky130_fd_sc_hd__buf_2
xtrim2  trim2_a  vss vss vdd vdd trim2  sky130_fd_sc_hd__buf_2
xtrim3  trim3_a  vss vss vdd vdd trim3  sky130_fd_sc_hd__buf_2
xtrim4  trim4_a  vss vss vdd vdd trim4  sky130_fd_sc_hd__buf_2
xdone   done_a   vss vss vdd vdd done   sky130_fd_sc_hd__buf_2

.ends
