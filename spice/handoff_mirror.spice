* handoff-mirror top level

.subckt handoff_mirror VDD VDDL VSS RSS VIN OUT RANGE CLK RST_N EN ALARM

* sequencer in Icarus
aclock_in [ALM EN RANGE RST_N CLK] [d_alarm_in d_en d_range d_rst_n d_clk] seq_in
* One threshold, so an input never passes through X, which Verilog counts as a second rising edge.
.model seq_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=100p fall_delay=100p
aseq [d_alarm_in d_en d_range d_rst_n d_clk]
+ [d_alarm d_fast d_pre d_cal11 d_cal10 d_cal9 d_cal8 d_cal7 d_cal6 d_cal5 d_cal4 d_cal3 d_cal2 d_cal1 d_cal0
+ d_in11 d_in10 d_in9 d_in8 d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* gate outputs of the sequencer
* The bridges stand for the flip-flop outputs; each line then passes a kit buffer at transistor level.
aseq_out [d_in1 d_in2 d_in3 d_in4 d_in5 d_in6 d_in7 d_in8 d_in9 d_in10 d_in11
+ d_cal0 d_cal2 d_cal3 d_cal4 d_cal5 d_cal6 d_cal7 d_cal8 d_cal9 d_cal10 d_cal11]
+ [q_in1 q_in2 q_in3 q_in4 q_in5 q_in6 q_in7 q_in8 q_in9 q_in10 q_in11
+ q_cal0 q_cal2 q_cal3 q_cal4 q_cal5 q_cal6 q_cal7 q_cal8 q_cal9 q_cal10 q_cal11] seq_out
aseq_alarm [d_alarm] [q_alarm] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=300p t_fall=300p
* The cosim wrapper sends the lines that are high in reset inverted, so this bridge swaps its levels.
aseq_reset_high [d_fast d_pre d_in0 d_cal1] [q_fast q_pre q_in0 q_cal1] seq_out_reset_high
.model seq_out_reset_high dac_bridge out_low={vddl} out_high=0 out_undef={vddl/2} input_load=1f
+ t_rise=300p t_fall=300p

* alarm output
xbuf_alarm q_alarm VSS VSS VDDL VDDL ALARM sky130_fd_sc_hd__buf_2

* line buffers
xbuf_fast q_fast VSS VSS VDDL VDDL FAST sky130_fd_sc_hd__buf_1
xbuf_pre q_pre VSS VSS VDDL VDDL PRE sky130_fd_sc_hd__buf_1
xbuf_in0 q_in0 VSS VSS VDDL VDDL A0 sky130_fd_sc_hd__buf_1
xbuf_in1 q_in1 VSS VSS VDDL VDDL A1 sky130_fd_sc_hd__buf_1
xbuf_in2 q_in2 VSS VSS VDDL VDDL A2 sky130_fd_sc_hd__buf_1
xbuf_in3 q_in3 VSS VSS VDDL VDDL A3 sky130_fd_sc_hd__buf_1
xbuf_in4 q_in4 VSS VSS VDDL VDDL A4 sky130_fd_sc_hd__buf_1
xbuf_in5 q_in5 VSS VSS VDDL VDDL A5 sky130_fd_sc_hd__buf_1
xbuf_in6 q_in6 VSS VSS VDDL VDDL A6 sky130_fd_sc_hd__buf_1
xbuf_in7 q_in7 VSS VSS VDDL VDDL A7 sky130_fd_sc_hd__buf_1
xbuf_in8 q_in8 VSS VSS VDDL VDDL A8 sky130_fd_sc_hd__buf_1
xbuf_in9 q_in9 VSS VSS VDDL VDDL A9 sky130_fd_sc_hd__buf_1
xbuf_in10 q_in10 VSS VSS VDDL VDDL A10 sky130_fd_sc_hd__buf_1
xbuf_in11 q_in11 VSS VSS VDDL VDDL A11 sky130_fd_sc_hd__buf_1
xbuf_cal0 q_cal0 VSS VSS VDDL VDDL B0 sky130_fd_sc_hd__buf_1
xbuf_cal1 q_cal1 VSS VSS VDDL VDDL B1 sky130_fd_sc_hd__buf_1
xbuf_cal2 q_cal2 VSS VSS VDDL VDDL B2 sky130_fd_sc_hd__buf_1
xbuf_cal3 q_cal3 VSS VSS VDDL VDDL B3 sky130_fd_sc_hd__buf_1
xbuf_cal4 q_cal4 VSS VSS VDDL VDDL B4 sky130_fd_sc_hd__buf_1
xbuf_cal5 q_cal5 VSS VSS VDDL VDDL B5 sky130_fd_sc_hd__buf_1
xbuf_cal6 q_cal6 VSS VSS VDDL VDDL B6 sky130_fd_sc_hd__buf_1
xbuf_cal7 q_cal7 VSS VSS VDDL VDDL B7 sky130_fd_sc_hd__buf_1
xbuf_cal8 q_cal8 VSS VSS VDDL VDDL B8 sky130_fd_sc_hd__buf_1
xbuf_cal9 q_cal9 VSS VSS VDDL VDDL B9 sky130_fd_sc_hd__buf_1
xbuf_cal10 q_cal10 VSS VSS VDDL VDDL B10 sky130_fd_sc_hd__buf_1
xbuf_cal11 q_cal11 VSS VSS VDDL VDDL B11 sky130_fd_sc_hd__buf_1

* analog core
xana VDD VDDL VSS RSS VIN OUT RANGE PRE FAST EN ALM
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 mirror_analog
.ends handoff_mirror
