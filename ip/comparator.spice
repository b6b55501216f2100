.subckt comparator in hold sample strobe clk comp vdd vss

* CONTROL BUFFERS
xhold_inv_n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two switch gates
xhold_inv_p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
xhold_buf_n hold_buf hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the first stage
xhold_buf_p hold_buf hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the first stage

xsample_inv_n sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the hold chain
xsample_inv_p sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the hold chain
xsample_buf_n sample_buf sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the hold chain
xsample_buf_p sample_buf sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the hold chain

* CLOCK GATE
* The strobe gates the raw clock ahead of the delay, so that the latch evaluates on the one
* rising edge inside it. Gated after the delay, the late reset edge would let a 25 ns
* evaluation through just as the strobe rises and sample opens.
xclk_gate_na clk_b clk clk_gate vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice minimum, clock nearest the output
xclk_gate_nb clk_gate strobe vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice minimum
xclk_gate_pa clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in parallel, as the former inverter's PMOS
xclk_gate_pb clk_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in parallel, as the former inverter's PMOS

* CLOCK DELAY
* The latch resets some 30 ns after the falling clock edge. The logic opens a switch just
* after that edge, and the reset kick would otherwise still be settling on the cap.
xclk_slow_n clk_slow clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the reset delay with the cap below
xclk_slow_p clk_slow clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evaluation starts within a few ns
xclk_delay clk_slow vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF
xclk_sharp_n clk_late_b clk_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, to limit crowbar current on the slow edge
xclk_sharp_p clk_late_b clk_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, same length
xclk_buf_n clk_buf clk_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives every latch clock gate
xclk_buf_p clk_buf clk_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for equal edges

* TIMEOUTS
* A tie at the baseline, where both caps track the same node, can stay metastable past the
* falling edge, and a switch would then open with the input drains still moving. Some
* 100 ns into every evaluation the tail is made strong, which resolves a near tie in a
* few ns. Some 100 ns later both drains are grounded, so that even an exact tie leaves
* the input pair in the same state at every opening. The drain clamps come late because
* their own mismatch would decide any tie still open.
xtime_slow_n time_slow clk_buf time_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series with the cap below set the timeout, as 0.42/20 fails its card check at ss
xtime_slow_m time_mid clk_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the one above
xtime_slow_p time_slow clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong, so timeout falls within a few ns of the reset
xtime_delay time_slow vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pF
xtime_sharp_n timeout time_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, to limit crowbar current on the slow edge
xtime_sharp_p timeout time_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, same length
xlate_slow_n late_slow timeout late_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the first timeout
xlate_slow_m late_mid timeout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the one above
xlate_slow_p late_slow timeout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the first timeout
xlate_delay late_slow vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ as the first timeout
xlate_sharp_n timeout_late late_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the first timeout
xlate_sharp_p timeout_late late_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the first timeout

* BASELINE SWITCH AND CAP
* Both switches are lvt, so the gate stays under 16 kOhm from 0.4 V to 1.4 V at ss, 1.7 V
* and -40 C.
xbase_n in hold_buf vb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles 1 pF in tens of ns
xbase_p in hold_b vb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum lvt length, the NMOS matches it
xbase_dummy_n vb hold_b vb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half size takes back half the channel charge
xbase_dummy_p vb hold_buf vb vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of the main PMOS
xbase_cap vb vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, so kickback and pedestals stay small

* SIGNAL SWITCH AND CAP
xsignal_n in sample_buf vs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the baseline path
xsignal_p in sample_b vs vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the baseline path
xsignal_dummy_n vs sample_b vs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the baseline path
xsignal_dummy_p vs sample_buf vs vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the baseline path
xsignal_cap vs vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ matched to the baseline cap

* STRONGARM LATCH
* The tail is grounded through every reset. Left floating, it creeps up over the tens of
* microseconds between decisions and pulls the held baseline along through the gates.
xtail tail clk_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved, so the input pair integrates with a higher gm/Id
xtail_rest tail clk_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on exactly while xtail is off, 3 uA through the pair in reset
xclamp_tail tail timeout clamp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a strong tail, resolves a near tie in a few ns
xclamp_s drain_s timeout_late clamp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ grounds a drain that an exact tie left floating
xclamp_b drain_b timeout_late clamp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xclamp_s
xclamp_off clamp clk_buf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ carries all three clamps, opens with the reset
xsettle_s tail set vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls the tail down once a side has fallen
xsettle_b tail clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xsettle_s
xinput_s drain_s vs stack_s vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um wide for little overlap, two of 30 um2 in series for 0.63 mV
xinput_s_low stack_s vs tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the card ends at 20 um, so the length is split
xinput_b drain_b vb stack_b vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xinput_s
xinput_b_low stack_b vb tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xinput_s_low
xlatch_ns out_s out_b drain_s vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 18 um2, adds 0.17 mV after the pair's gain
xlatch_nb out_b out_s drain_b vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xlatch_ns
xlatch_ps out_s out_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 6 um2, acts late, so it adds 0.09 mV
xlatch_pb out_b out_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xlatch_ps
* The reset PMOS drop their channel charge on the drains as they open, and unloaded
* drains would make their mismatch a large part of the offset.
xload_s drain_s vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, more would slow the stacked pair
xload_b drain_b vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ matches xload_s
xreset_ds drain_s clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, half a cycle to precharge
xreset_db drain_b clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xreset_ds
xreset_os out_s clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as the drain resets
xreset_ob out_b clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xreset_os

* OUTPUT BUFFERS
* Each latch output drives one inverter, and both inverters are in the same state at
* every reset. The NAND inputs load the latch by the state of comp, which would favour
* the previous decision, so they sit behind a second inverter.
xbuf_s1_n set out_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the latch
xbuf_s1_p set out_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
xbuf_s2_n set_b set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one NAND input
xbuf_s2_p set_b set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
xbuf_b1_n clear out_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xbuf_s1_n
xbuf_b1_p clear out_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xbuf_s1_p
xbuf_b2_n clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xbuf_s2_n
xbuf_b2_p clear_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xbuf_s2_p

* SR LATCH
* Both inputs rest high during reset, so the NAND pair holds comp until the next decision.
xset_na comp set_b set_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice minimum
xset_nb set_mid comp_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice minimum
xset_pa comp set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in parallel, so as wide as the stack
xset_pb comp comp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in parallel, so as wide as the stack
xclear_na comp_b clear_b clear_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the set gate
xclear_nb clear_mid comp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the set gate
xclear_pa comp_b clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the set gate
xclear_pb comp_b comp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the set gate

* WIRE LOADS
* Estimates for the schematic, 2 fF per 10 um of minimum metal, rounded up, over a floor plan
* with the two caps side by side, their switches above them, the latch below them and the
* clock delay and timeouts beside the latch.
CWVB vb vss 8f $ 40 um, switch across the cap to both gates
CWVS vs vss 8f $ matches vb
CWDS drain_s vss 4f $ 20 um, pair to latch, reset, clamp and load
CWDB drain_b vss 4f $ matches drain_s
CWOS out_s vss 4f $ 20 um, cross-coupled gates, reset and buffer
CWOB out_b vss 4f $ matches out_s
CWCK clk vss 4f $ 20 um, edge of the block to the gate
CWST strobe vss 4f $ as clk
CWCL clk_late_b vss 6f $ 30 um, delay to the buffer and the tail
CWCB clk_buf vss 12f $ 60 um, every latch clock gate and both timeouts
CWTO timeout vss 6f $ 30 um, timeouts to the tail clamp
CWTL timeout_late vss 6f $ 30 um, timeouts to the drain clamps

.ends comparator
