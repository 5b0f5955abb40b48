* MINTRA sequencer, co-simulated in Icarus

.include $ROOT/netlist/mintra_sequencer_io.spice

* Sequencer compiled for Icarus; build/rtl is made by make rtl
.model mintra_sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mintra_sequencer.vvp"] delay=100p
