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

## Pins

| Pin | Kind | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VDDPA | supply | The preamplifier's input supply. Filter it on the board apart from VDD, from the same rail, and keep it within 50 mV of VDD. Ripple on it reaches the shaper at 2,035 to 2,294 e- per mV (psrr bench, worst from 1 kHz to 10 MHz, at the three corners), so a VDDPA tied to the shared VDD turns logic noise into hits. |
| IN | analog in | Detector anode. The benches use 150 fF with 1 pA of leakage. |
| VBL | analog in | Baseline reference, 0.25 V. The shaper swings 546 to 764 mV above it at full scale (sim bench, three corners), so a VBL near mid-supply clips full scale at 1.62 V. |
| VTH | analog in | Threshold, VBL plus the threshold charge times the gain: 7.2 mV above VBL for 300 e- at about 24 uV per electron (tt), as the benches set it. |
| ICAL | analog in | Test current, forced by the tester (test mode). |
| RST | digital in | Read-out reset of the stretcher. |
| CLK, RST_N, TEST_EN, START | digital in | Sequencer clock (10 MHz), reset, test mode and burst request. |
| INJ_CYCLES0..3, BURST0..3, LOWRANGE_IN, SEL_IN | digital in | Test-mode settings (see Test mode). |
| DISC | digital out | Discriminator flag. |
| HELD | digital out | The stretcher holds a peak. |
| PEAK | analog out | Held peak for the ADC, which may load it with 1 pF. |
| TOUT | analog out | Test pin, the shaper or PEAK, into 20 pF. |
| BUSY, HITS0..7 | digital out | A burst is running; hits counted in the last burst. |

## Operating the channel

After power-up the preamplifier output starts near VDD, and its only DC path is
the discharge MOS, which sinks a few pA. The channel therefore needs milliseconds
after power-up, with RST held, before its baseline settles and it can be used. The
reference start-up row below covers the bias reference alone.

DISC arms the stretcher, which follows the pulse to its peak and raises HELD once
the peak has passed. While it is armed, PEAK stays at its track level, so sampling
PEAK on HELD's rising edge reads the wrong level. In the sim bench at tt, ss_cold and
ff_hot (drawn core, 100 ns time steps) HELD rose 2.3 to 4.6 us after the charge, and
PEAK came within 1 mV of the held value 0.2 to 0.9 us after HELD. Sample PEAK at
least 2 us after HELD rises, then assert RST. Hold RST for at least 2 us, as the sim,
inl and mc benches do. A shorter reset after a large pulse leaves PEAK above the
shaper, and the next pulse then arms the stretcher but never raises HELD. After RST
falls the stretcher tracks again, and its stop comparator samples the X current at
rest anew. Allow 3 us after RST falls before the next pulse can be held (the sample
settled within 1 mV 3 to 4 us after the power-up reset, one 600 e- pulse on the
schematic at the three corners).

HELD does not always rise. A charge that comes while RST is high also leaves PEAK
above the shaper when the reset ends, and the next pulse arms the stretcher without
raising HELD, which then stays low until the next RST. A read-out that waits for HELD
after DISC must therefore assert RST when HELD has not risen 10 us after DISC rose,
about twice the longest time from a charge to HELD in the sim bench, and drop that
pulse.

The discharge MOS also sets the event rate. Its saturation current is 5.6 pA at
tt, 6.6 pA at ss_cold and 4.2 pA at ff_hot by design, and the detector's leakage
plus the average signal current must stay below it, or the preamplifier output
walks to its rail and the held values fall to zero. With 1 pA of leakage that
allows about 3.2 pA of signal at ff_hot, which is about 700 full-scale (27,000 e-)
events per second, and proportionally more for smaller charges. A large charge
leaves the preamplifier output raised for about a millisecond, so a small pulse
that follows large ones within that time is held low.

## Results

These figures come from `signoff run signoff/mintra.toml` and `signoff run
signoff/mintra_stretcher.toml` as `bash .ci/run` ran them on a fresh clone on
2026-12-23. The channel benches simulate the stretcher core from its extracted layout
(capacitance only) and every other cell from its schematic; core_droop runs on the
extracted core alone. No figure here comes from the model, which is not built yet. The
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff,
1.98 V, 85 C, low R and C). Margin is the worst corner's distance to the limit.

| Row | Limit | tt | ss_cold | ff_hot | Margin | Status |
|---|---|---|---|---|---|---|
| Peaking time, 27,000 e- | 1.8 to 2.2 us at tt | 1.95 us | | | 0.15 us | met |
| Held full scale above baseline | at least 500 mV | 642 mV | 546 mV | 764 mV | 46 mV | met |
| Same, 1.62 V with VDDPA 50 mV above | at least 500 mV | 643 mV | 546 mV | 774 mV | 46 mV | met |
| ENC | at most 60 e- (stretch 35) | 25.6 e- | 25.0 e- | 26.1 e- | 34 e- | met |
| Held-peak INL, 600 to 27,000 e- | at most 2% FS (stretch 1%) | 0.17% | 0.24% | 0.17% | 1.76% | met |
| Compression, worst of 10 samples at 1.62 V | at most 2% | 0.95% | 1.31% | 1.82% | 0.18% | met |
| Fires once on 600 e-, every sample at 1.62 V | 1 hit | 1 | 1 | 1 | | met |
| Holds once on 600 e-, every sample at 1.62 V | 1 hold | 1 | 1 | 1 | | met |
| Holds once on 600 e-, stop comparator moved by three sigma | 1 hold | | 1 | | | met |
| Quiet at zero charge, every sample at 1.62 V | 0 hits | 0 | 0 | 0 | | met |
| Threshold sigma, 20 samples at 1.62 V | at most 80 e- | 31 e- | | | 49 e- | met |
| First shaper stage, highest and rest level at 1.62 V | at most 1.4 V, at least 0.2 V | | 0.90 V, 0.42 V | 1.18 V, 0.50 V | 0.22 V | met |
| Hold droop over 20 us at 85 C, core alone, extracted (droop and core_droop) | at most 5 mV | 0.15 mV | 0.22 mV | 0.07 mV | 4.8 mV | met |
| Injected charge read back | within 10% | 1.8% | 2.1% | 2.0% | 7.9% | met |
| Each of 16 full-scale injections at INJ_CYCLES 0 | within 10% | 0.7% | 1.2% | 0.8% | 8.8% | met |
| Charge that entering test mode puts on IN | at most 20 e- | 4.6 e- | 4.9 e- | 3.7 e- | 15 e- | met |
| Shaper's lowest level while the ramp returns | at least 0.05 V | 0.169 V | 0.184 V | 0.153 V | 0.10 V | met |
| Supply rejection from VDD | at most 25 e- per mV | 4.1 | 4.9 | 6.5 | 18.5 | met |
| Preamplifier headroom, 1.62 V, VDDPA 50 mV above | at least 100 mV | 457 mV | 697 mV | 215 mV | 115 mV | met |
| Power, normal mode | at most 220 uW at tt | 198 uW | | | 22 uW | met |
| Preamplifier phase margin | at least 60 deg | 91.8 deg | 89.1 deg | 93.4 deg | 29 deg | met |
| Other loops' phase margin | at least 45 deg | 39.6 deg | 48.6 deg | 31.7 deg | -13.3 deg | open |
| Reference start-up | at most 20 us | 0.91 us | 1.08 us | 0.48 us | 18.9 us | met |
| Stretcher track error | at most 1 mV | 0.46 mV | 0.15 mV | 0.81 mV | 0.19 mV | met |
| Stretcher held error at 600 e- | at most 0.5 mV | 0.35 mV | 0.46 mV | 1.20 mV | -0.70 mV | open |
| Model against transistors | within 3% | | | | | not built |
| Sequencer testbench failures, Icarus | 0 | 0 | | | | met |
| Sequencer outputs unknown after reset | 0 | 0 | | | | met |
| Routed sequencer, worst setup and hold slack | at least 0 ns | 76.6 ns, 0.13 ns | | | | met (slow and fast Liberty corners, 5% derate) |
| Routed sequencer, routing and antenna violations | 0 | 0 | | | | met |

The stretcher core signs off on its own (`SIGNOFF PASS`): zero DRC errors in KLayout's and
Magic's rules, an LVS match and its droop row. Its layout, 65 by 87 um, is in
doc/stretcher_layout.png.

Two rows stand open in `signoff/pending` with their figures and reasons, together with
the parts that are not built yet (the model, the configuration register, the threshold
scan and the datasheet) and the benches that run past their CPU line. The stretcher's
armed loop at 25 nA has enough margin on the schematic (47 deg at ff_hot) but not with
the drawn core's wiring, and its held error at 600 e- follows the amplifier's systematic
offset, which grows with VDD. doc/design_notes.rst records the attempts on both. The
crossings of process, supply, temperature and passives that the corners leave out are
in doc/crossings.rst, run on the schematics, where only the held error misses (0.58 mV
at ss, 0 C, 1.62 V with low R and C, and 0.51 mV at ff, 85 C, 1.62 V with high R and C).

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

`make sim` and the other single-bench targets simulate every cell from its schematic;
`make test` judges the channel with the stretcher core extracted from its layout.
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
| stretcher reset at START, held until DISC is low | 1 us or more, then the wait below; not a guide to the read-out's RST (see Operating the channel) |
| wait before the first injection | 15 us after START, once the reset is released |
| steering window | INJ_CYCLES x 100 ns |
| peak window, DISC rising edges counted into HITS | 8 us |
| ramp return with the stretcher in reset | 23 us |
| wait before the next injection, after the reset is released | 15 us |

Change ICAL only between the end of a return and the next injection. A small ICAL
forced from zero charges the pin and the injector's mirror at its own current and does
not settle within the 15 us wait, and the first injection then carries almost no charge.
Force ICAL well before START, or step it down from a larger current. HITS holds the count and BUSY stays high until the burst is over.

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
