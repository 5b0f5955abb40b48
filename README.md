# MINTRA

MINTRA is one read-out channel for an anode of a silicon drift detector in an X-ray
spectroscopy chip, built in SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 85 C). A
charge-sensitive preamplifier integrates the electrons of each X-ray, a 2 us
semi-Gaussian shaper turns the step into a pulse on a held baseline, a hysteretic
discriminator flags pulses above a pin threshold, and an offset-cancelling peak
stretcher holds the peak for the chip's ADC. In test mode a SystemVerilog sequencer
injects a known charge through an on-chip MIM capacitor and counts the discriminator's
hits, so a production tester can check the channel with no detector attached. The
channel is meant to be placed 32 times on a die.

```
            Cinj   +------------------- bias (beta multiplier, start-up) ---------------+
 ICAL --[ramp]--||--+                                                                    |
                    |   Cf                                                               |
 detector --IN------+--||--+                VBL           VTH                            |
 (150 fF, 1 pA)     |      |                 |             |                             |
                    +-[MOS]+                 v             v                             |
                    |      |   +--------+  +------+  +-----------+   DISC ---> sequencer |
                    +-[CSA]+-->| CR, PZ |->|  SK  |->|  discrim  |--+        (test mode) |
                               +--------+  +------+  +-----------+  |  arm               |
                                   ^           |  +---------------+ v                    |
                                   +---BLH-----+->| peak stretcher|--> PEAK (to ADC)     |
                                                  +---------------+ |                    |
                                                   shaper | PEAK    +--> HELD            |
                                                      [mux + test buffer] --> TOUT       |
```

## Results

RESULTS_TABLE

## Using it

You need the tools of this machine: ngspice, xschem, Icarus Verilog, Yosys and
OpenROAD with its flow scripts, the SKY130 kit under `PDK_ROOT`, and `signoff`, the
project's sign-off tool. Two commands do all the set-up and checking on a fresh
machine:

```
make sim           # the whole channel at typical: held peak, flag and baseline
make test          # unit tests, then signoff run signoff/mintra.toml, then the pending list
```

`make sim CORNER=ss VDD=1.62 TEMP=0` runs the locked corner of a process (tt, ss or
ff) with your supply and temperature in place of its own. `make mc VDD=1.62` runs the
mismatch bench over fixed seeds, `make noise` integrates `.noise` into ENC, and
`make logic` runs the sequencer's testbench. An unknown corner, a supply outside 1.62
to 1.98 V or a missing `PDK_ROOT` stops with an error and changes nothing.

`signoff` judges the project against the locked limits in `signoff/mintra.limits.toml`.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list, `signoff/pending`, which CI
prints; the channel is not signed off while a row stands there.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols |
| netlist/mintra_channel.spice | the channel top, hand-written SPICE |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice benches; benches/block/ holds each block's own bench |
| scripts/ | netlisting, bench runner and the benches' measurements |
| signoff/ | sign-off configuration, locked limits and the pending list |
| flow/ | the sequencer's OpenROAD flow configuration |
| tests/ | unit tests, the logic testbenches and the planted faults |
| doc/ | design review and design notes |
