* MINTRA channel

* A bench includes the sequencer's wrapper with this file: the co-simulated one
* (mintra_sequencer_cosim.spice) or, for small-signal analyses, the idle one.

.subckt mintra_channel VDD VSS VDDPA IN VBL VTH ICAL RST CLK RST_N TEST_EN START
+ INJ_CYCLES0 INJ_CYCLES1 INJ_CYCLES2 INJ_CYCLES3 BURST0 BURST1 BURST2 BURST3 LOWRANGE_IN SEL_IN
+ DISC HELD PEAK TOUT BUSY HITS0 HITS1 HITS2 HITS3 HITS4 HITS5 HITS6 HITS7

* Bias and signal chain
xbias VDD VSS VDD IB_CSA IB_SH IB_DISC IB_STR IB_INJ IB_TB mintra_bias
xcsa VDD VSS VDDPA IB_CSA IN CSA REP VGF mintra_csa
xshaper VDD VSS IB_SH CSA VGF REP VBL SHAPER mintra_shaper
xdiscrim VDD VSS IB_DISC SHAPER VTH DISC mintra_discrim
xstretcher VDD VSS IB_STR SHAPER S_CHARGE S_ISOLATE S_SAMPLE S_FOLLOW S_SEPARATE S_BALANCE S_DISCHARGE PEAK S_STOP
+ mintra_stretcher
xstretcher_ctl VDD VSS DISC STRETCH_RST S_STOP S_CHARGE S_ISOLATE S_SAMPLE S_FOLLOW S_SEPARATE S_BALANCE
+ S_DISCHARGE HELD mintra_stretcher_ctl
* The stretcher's hold loop drives PEAK and needs 1 pF there besides the ADC's 1 pF: 47 deg or more in hold
* at every corner and crossing, 41 deg at ff_hot without it. It sits beside the core, outside the drawn cell.
xcpeak PEAK VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

* Test mode: injection, mux and test buffer
xinject VDD VSS IB_INJ ICAL STEER LOWRANGE RET TEN IN RET_UNITS0 RET_UNITS1 RET_UNITS2 RET_UNITS3 RET_UNITS4
+ mintra_inject
xtestbuf VDD VSS IB_TB SHAPER PEAK SEL TEN TOUT mintra_testbuf

* Sequencer and its kit cells
xsequencer VDD VSS CLK RST_N TEST_EN START DISC
+ INJ_CYCLES0 INJ_CYCLES1 INJ_CYCLES2 INJ_CYCLES3 BURST0 BURST1 BURST2 BURST3 LOWRANGE_IN SEL_IN
+ STEER RET SRST LOWRANGE SEL BUSY HITS0 HITS1 HITS2 HITS3 HITS4 HITS5 HITS6 HITS7
+ RET_UNITS0 RET_UNITS1 RET_UNITS2 RET_UNITS3 RET_UNITS4 mintra_sequencer_io vdd={vdd}
xreset_or SRST RST VSS VSS VDD VDD STRETCH_RST sky130_fd_sc_hd__or2_1
xtest_buffer TEST_EN VSS VSS VDD VDD TEN sky130_fd_sc_hd__buf_2

.ends mintra_channel
