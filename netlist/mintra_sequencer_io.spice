* MINTRA sequencer co-simulation wrapper

* The model card mintra_sequencer_cosim (d_cosim) must be defined by the deck
* that includes this file, because it holds the path of the compiled .vvp.
* Bit order on the d_cosim vectors follows the module port list, and every
* vector port goes most significant bit first.

.subckt mintra_sequencer_io VDD VSS CLK RST_N TEST_EN START DISC
+ INJ_CYCLES0 INJ_CYCLES1 INJ_CYCLES2 INJ_CYCLES3 BURST0 BURST1 BURST2 BURST3
+ LOWRANGE_IN SEL_IN STEER RET SRST LOWRANGE SEL BUSY
+ HITS0 HITS1 HITS2 HITS3 HITS4 HITS5 HITS6 HITS7
+ RET_UNITS0 RET_UNITS1 RET_UNITS2 RET_UNITS3 RET_UNITS4 vdd=1.8

* Slice the inputs at half supply against VSS
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(TEST_EN VSS) %vd(START VSS) %vd(DISC VSS)
+ %vd(INJ_CYCLES3 VSS) %vd(INJ_CYCLES2 VSS) %vd(INJ_CYCLES1 VSS) %vd(INJ_CYCLES0 VSS)
+ %vd(BURST3 VSS) %vd(BURST2 VSS) %vd(BURST1 VSS) %vd(BURST0 VSS)
+ %vd(LOWRANGE_IN VSS) %vd(SEL_IN VSS)]
+ [d_clk d_rst_n d_test_en d_start d_disc d_inj3 d_inj2 d_inj1 d_inj0
+ d_burst3 d_burst2 d_burst1 d_burst0 d_lowrange_in d_sel_in] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p

* Compiled sequencer
aseq [d_clk d_rst_n d_test_en d_start d_disc d_inj3 d_inj2 d_inj1 d_inj0
+ d_burst3 d_burst2 d_burst1 d_burst0 d_lowrange_in d_sel_in]
+ [d_steer d_ret d_srst d_lowrange d_sel d_busy
+ d_hits7 d_hits6 d_hits5 d_hits4 d_hits3 d_hits2 d_hits1 d_hits0
+ d_units4 d_units3 d_units2 d_units1 d_units0]
+ mintra_sequencer_cosim

* Convert the outputs to voltages referred to ground
aout [d_steer d_ret d_srst d_lowrange d_sel d_busy
+ d_hits7 d_hits6 d_hits5 d_hits4 d_hits3 d_hits2 d_hits1 d_hits0
+ d_units4 d_units3 d_units2 d_units1 d_units0]
+ [steer_ideal ret_ideal srst_ideal lowrange_ideal sel_ideal BUSY
+ HITS7 HITS6 HITS5 HITS4 HITS3 HITS2 HITS1 HITS0
+ units4_ideal units3_ideal units2_ideal units1_ideal units0_ideal] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=1n t_fall=1n

* Drive the analog switches through kit buffers for real CMOS edges
xbuf_steer steer_ideal VSS VSS VDD VDD STEER sky130_fd_sc_hd__buf_2
xbuf_ret ret_ideal VSS VSS VDD VDD RET sky130_fd_sc_hd__buf_2
xbuf_srst srst_ideal VSS VSS VDD VDD SRST sky130_fd_sc_hd__buf_2
xbuf_lowrange lowrange_ideal VSS VSS VDD VDD LOWRANGE sky130_fd_sc_hd__buf_2
xbuf_sel sel_ideal VSS VSS VDD VDD SEL sky130_fd_sc_hd__buf_2
xbuf_units0 units0_ideal VSS VSS VDD VDD RET_UNITS0 sky130_fd_sc_hd__buf_1
xbuf_units1 units1_ideal VSS VSS VDD VDD RET_UNITS1 sky130_fd_sc_hd__buf_1
xbuf_units2 units2_ideal VSS VSS VDD VDD RET_UNITS2 sky130_fd_sc_hd__buf_1
xbuf_units3 units3_ideal VSS VSS VDD VDD RET_UNITS3 sky130_fd_sc_hd__buf_1
xbuf_units4 units4_ideal VSS VSS VDD VDD RET_UNITS4 sky130_fd_sc_hd__buf_1

.ends mintra_sequencer_io
