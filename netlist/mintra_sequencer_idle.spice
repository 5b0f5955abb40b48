* MINTRA sequencer held idle

* The sequencer's outputs at their reset levels, driven by the same kit buffers as in
* the co-simulated wrapper. Small-signal benches use it, because the co-simulated
* sequencer can run only one analysis in an ngspice session, and in normal mode it
* holds every output low.
.subckt mintra_sequencer_io VDD VSS CLK RST_N TEST_EN START DISC
+ INJ_CYCLES0 INJ_CYCLES1 INJ_CYCLES2 INJ_CYCLES3 BURST0 BURST1 BURST2 BURST3
+ LOWRANGE_IN SEL_IN STEER RET SRST LOWRANGE SEL BUSY
+ HITS0 HITS1 HITS2 HITS3 HITS4 HITS5 HITS6 HITS7
+ RET_UNITS0 RET_UNITS1 RET_UNITS2 RET_UNITS3 RET_UNITS4 vdd=1.8

* Drive the analog switches low through kit buffers
xbuf_steer VSS VSS VSS VDD VDD STEER sky130_fd_sc_hd__buf_2
xbuf_ret VSS VSS VSS VDD VDD RET sky130_fd_sc_hd__buf_2
xbuf_srst VSS VSS VSS VDD VDD SRST sky130_fd_sc_hd__buf_2
xbuf_lowrange VSS VSS VSS VDD VDD LOWRANGE sky130_fd_sc_hd__buf_2
xbuf_sel VSS VSS VSS VDD VDD SEL sky130_fd_sc_hd__buf_2
xbuf_units0 VSS VSS VSS VDD VDD RET_UNITS0 sky130_fd_sc_hd__buf_1
xbuf_units1 VSS VSS VSS VDD VDD RET_UNITS1 sky130_fd_sc_hd__buf_1
xbuf_units2 VSS VSS VSS VDD VDD RET_UNITS2 sky130_fd_sc_hd__buf_1
xbuf_units3 VSS VSS VSS VDD VDD RET_UNITS3 sky130_fd_sc_hd__buf_1
xbuf_units4 VSS VSS VSS VDD VDD RET_UNITS4 sky130_fd_sc_hd__buf_1

* Hold the flags and the hit count low
rbusy BUSY VSS 100
rhits0 HITS0 VSS 100
rhits1 HITS1 VSS 100
rhits2 HITS2 VSS 100
rhits3 HITS3 VSS 100
rhits4 HITS4 VSS 100
rhits5 HITS5 VSS 100
rhits6 HITS6 VSS 100
rhits7 HITS7 VSS 100

.ends mintra_sequencer_io
