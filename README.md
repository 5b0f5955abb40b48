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

These figures come from `signoff run signoff/mintra.toml` on 2026-12-22, on the
schematics (no layout is drawn or extracted yet). The corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C);
the mismatch rows run at 1.62 V. No figure here comes from the model, which is not
built yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Peaking time, 27,000 e- | 1.8 to 2.2 us at tt | 2.10 us | 2.63 us | 1.67 us | met |
| Held full scale above baseline | at least 500 mV | 605 mV | 513 mV | 724 mV | met |
| ENC, schematic .noise | at most 60 e- | 49.6 e- | 53.7 e- | 47.3 e- | met |
| Held-peak INL, 600 to 27,000 e- | at most 2% FS | 0.10% | 0.08% | 0.30% | met |
| Compression, worst sample at 1.62 V | at most 2% | 0.95% | 0.57% | 1.63% | met |
| Fires on 600 e-, every sample at 1.62 V | 1 hit | 1 | 1 | 1 | met |
| Quiet at zero charge, every sample at 1.62 V | 0 hits | 0 | 0 | 0 | met |
| Threshold sigma, 20 samples, tt, 1.62 V | at most 80 e- | 37 e- | | | met |
| Hold droop over 20 us at 85 C | at most 5 mV | 0.08 mV | 0.03 mV | 0.06 mV | met on the schematic |
| Injected charge read back | within 10% | 0.7% | 1.2% | 4.3% | met |
| Charge put on the input by entering test mode | at most 20 e- | 3.3 e- | 4.2 e- | 2.7 e- | met |
| Shaper's lowest level while the ramp returns | at least 0.05 V | 0.141 V | 0.161 V | 0.124 V | met |
| Power, normal mode | at most 220 uW at tt | 177.5 uW | | | met |
| Preamplifier phase margin | at least 60 deg | 88.3 deg | no value | 93.8 deg | open |
| Other loops' phase margin | at least 45 deg | 51.1 deg | | 51.4 deg | open (stretcher loop not measured) |
| Reference start-up | at most 20 us | 0.73 us | 0.93 us | 0.55 us | met |
| Model against transistors | within 3% | | | | not built |
| Sequencer testbench failures, Icarus | 0 | 0 | | | met |
| Sequencer outputs unknown after reset | 0 | 0 | | | met |
| Routed sequencer, worst setup and hold slack | at least 0 ns | 76.6 ns, 0.22 ns | | | met (slow and fast Liberty corners, 5% derate) |
| Routed sequencer, routing and antenna violations | 0 | 0 | | | met |

The readback, entry, return and power rows come from `signoff sim` runs of their
benches at each corner, after the injector and the test buffer were redrawn. At ff_hot
the 600 e- injection reads back 4.3% high on the held peak but 0.7% high on the
shaper's own peak, so most of that error is the stretcher's; on the shaper's peak
every injected charge reads back within 1.2% at every corner.

The threshold sigma and the compression come from the same mismatch samples (20 at
tt, 10 at each extreme). The phase-margin and model rows stand in
`signoff/pending` with their reasons and best figures, and so does every part that is
not built yet (the drawn core, the model, the configuration register, the threshold
scan and the datasheet). ENC misses the 35 e- stretch goal at tt (49.6 e-); the rest
of the budget is shared by Rd (16 e-), the reference buffer (11 e-) and the first
shaper stage's 1/f noise.

## Using it

You need the tools of this machine: ngspice, xschem, Magic, KLayout, Netgen, Icarus
Verilog, Yosys and OpenROAD with its flow scripts, the SKY130 kit under `PDK_ROOT`,
and `signoff`, the project's sign-off tool. Two commands do all the set-up and
checking on a fresh machine:

```
make sim           # the whole channel at typical: held peak, flag and baseline
make test          # unit tests, the core's layout, both sign-off configurations, the pending list
```

`make core` draws the stretcher core with layout/mintra_stretcher.tcl in Magic and
runs its own configuration, signoff/mintra_stretcher.toml (DRC in KLayout and Magic,
LVS, capacitance extraction and the droop row on the extracted core). `make crossings`
runs the short benches at the four crossings of process, supply, temperature and
passives that the sign-off corners leave out, and rewrites doc/crossings.rst.

`make sim CORNER=ss VDD=1.62 TEMP=0` runs the locked corner of a process (tt, ss or
ff) with your supply and temperature in place of its own. `make mc VDD=1.62` runs the
mismatch bench over fixed seeds, `make noise` integrates `.noise` into ENC, and
`make logic` runs the sequencer's testbench. An unknown corner, a supply outside 1.62
to 1.98 V or a missing `PDK_ROOT` stops with an error and changes nothing.

### Test mode

A tester runs the channel's self-test through the sequencer. You set INJ_CYCLES (the
steering window in 100 ns clock cycles, 0 meaning 16), BURST (injections in a burst, 0
meaning 16), LOWRANGE_IN (1:8 current range) and SEL_IN (PEAK rather than the shaper on
TOUT), raise TEST_EN, force ICAL into its pin and raise START. The charge of each
injection is

```
Q = ICAL x T / (N + 1),   N = 40 ramp units, T = INJ_CYCLES x 100 ns
```

on the high range, and an eighth of that on the low range, so 600 e- over 200 ns takes
ICAL = 19.7 nA. The injector's ramp capacitor is 40 units of the injection capacitor's
own size, which keeps the MIM corner out of Q.

| Step of a burst | Length at 10 MHz |
|---|---|
| stretcher reset, held until DISC is low | 1 us or more |
| wait before the first injection | 15 us after START, once the reset is released |
| steering window | INJ_CYCLES x 100 ns |
| peak window, DISC rising edges counted into HITS | 8 us |
| ramp return with the stretcher in reset | 23 us |
| wait before the next injection, after the reset is released | 15 us |

Change ICAL only between the end of a return and the next injection, and give it a few
microseconds to settle. HITS holds the count and BUSY stays high until the burst is over.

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
| layout/ | the stretcher core's layout, one Magic Tcl script (doc/stretcher_layout.png shows it) |
| signoff/ | sign-off configurations, locked limits and the pending list |
| flow/ | the sequencer's OpenROAD flow configuration |
| tests/ | unit tests, the logic testbenches and the planted faults |
| doc/ | design review and design notes |
