Design notes
============

Each entry is a design failure met while the channel was designed, with its cause
and the fix that the circuit now carries. Figures come from block runs in ngspice on
the schematics at the corner named.

Preamplifier
------------

Discharge current grew with the signal
   A PMOS discharge between OUT and IN has its source on OUT, so a full-scale step
   raised its gate-source voltage by 0.12 V and its current from 5 pA to about
   150 pA. The preamplifier then returned in tens of microseconds and the
   pole-zero copy could not follow. The discharge is now an NMOS whose source sits
   on the virtual ground, which keeps its saturation current constant.

Replica could not reach its current
   With pfet_01v8 devices (threshold near 1 V) the replica that sets the discharge
   gate needed a gate below VSS to carry 1 nA. The NMOS discharge and its replica
   fixed this as well.

Replica ratio off by three
   A 200-finger replica carried 0.66 of the single finger's current for each
   finger in the models, and the replica of IN sat 13 mV above IN. The discharge
   came out at 15 pA. The replica and the pole-zero device are now 200 copies of
   the discharge device, and the replica current is 0.75 nA, which gives 5.6 pA at
   tt, 6.6 pA at ss_cold and 4.2 pA at ff_hot.

Bias noise through the 52-fold fold sink
   The reference's current noise, multiplied by the fold sink's mirror ratio,
   dominated the noise (ENC above 60 e-). A 500 kOhm resistor with the sink's gate
   capacitance only filtered above 26 kHz. The gates of the fold sink, the load
   and the cascode are now fed through lvt PMOS resistors of a few MOhm, which
   need no DC current, with 3 to 7 pF of MOS capacitance.

Slew into Cd compressed full scale
   With 12 uA in the output branch the preamplifier slewed into the 6.9 pF of Cd,
   and the shaped full-scale pulse came out 1.6% short of twice the half-scale one
   at 1.62 V. A 10 kOhm resistor in series with Cd in the shaper now limits the
   current that Cd draws.

Shaper
------

Level plan
   With the first stage resting at the replica level (0.9 V) its 0.53 V swing
   clipped at 1.62 V. The Sallen-Key's gain leg now returns to REF, and a
   level-shift current from the baseline holder into the first stage's feedback
   node sets the first stage's rest halfway between REF and VBL.

Holder out of range
   An lvt level-shift device needed its gate above the holder amplifier's output
   range, and the baseline sat 2 mV off. A regular pfet_01v8 behind 1.5 MOhm of
   degeneration puts the holder's output near 0.3 V at every corner.

Baseline step after a full-scale pulse
   A 2.9 nA holder tail let one full-scale pulse step the baseline by 5 mV. The
   tail is now 0.4 nA.

Gain-resistor noise after the filter
   The Sallen-Key's 1 MOhm gain resistors add white noise after the filter, up to
   the amplifier's closed-loop bandwidth of about 8 MHz. A 1.5 pF compensation
   capacitor brings that bandwidth to about 2 MHz. A 0.3 pF capacitor across Rf2
   cut the noise further but moved the peaking time to 2.57 us, so it was taken
   out.

REF moved with the signal
   The first stage's gain resistor and Rd return their signal current to REF. With
   a 34 kOhm gain resistor and a 2 uA buffer tail, REF rang by 23 mV on each
   full-scale edge, and the shaped pulse compressed by 1.8%. The gain resistors are
   now 1 MOhm and 71 kOhm, the buffer's tail is 3 uA, and the series resistor
   before Cd slows the edge.

First-stage 1/f noise
   The first stage sees no high-pass of its own, so its input noise reaches the
   output with a gain of 30 from the baseline holder's corner up. Its NMOS mirror
   is now 4 um by 20 um, and its lvt input pair 40 um by 2 um.

Stretcher
---------

The stretcher is split into the analog core (mintra_stretcher, 57 transistors and
four MIM units) and its phase logic (mintra_stretcher_ctl, standard cells). The
figures below come from the schematics in ngspice, in the block runs named, with
the corner's models.

Hold node 37 mV below the baseline in track
   The first circuit tracked through the one-way charge path against a 0.5 uA
   pull-down, so the amplifier, whose output drove a diode, needed tens of
   millivolts of input to carry the pull-down current. The charge path is now
   class A in track: 55 nA is drawn from the X diode and twice that from MID, so
   the amplifier carries no current at balance. PEAK follows the shaper within
   0.5 mV at tt (sim bench).

Peak declared while the hold node was catching up
   A stop detector on the charge current fired as soon as the current fell, which
   happened while the gap from track was being closed. STOP now compares a 1.5:1
   copy of the X diode with a copy of the balance sink, so it rises only once the
   amplifier sources 30% of the balance current, that is once the input has
   turned. The hold latch also needs STOP to have been low while armed.

Offsets did not cancel between armed and hold
   With the amplifier driving PEAK straight from its output in hold, its output
   sat at 0.25 V in hold and near VDD - 0.6 V at the end of the armed phase, and
   the folded cascode's finite output resistance left 2.3 mV between the two
   phases at 600 e- (tt, block run). In hold the amplifier now keeps driving X
   through its other output, with the mirror diode moved to the right, so both
   phases balance at the same X level and the same input condition.

Overshoot of the one-way source at low current
   Without a standing current the X mirror turned off with a tail that grew as
   the logarithm of time, and the hold node overshot a 600 e- peak by 1.1 mV (tt).
   The X diode now keeps its 55 nA in the armed phase too, and a diode-connected
   lvt device (MDI) between MID and VH makes the path one-way. Its gate is tied
   low in hold, because PEAK's first overshoot in hold otherwise drove current
   through it into VH (6 mV at tt).

Full scale held 260 mV low at ss_cold
   PMOS output switches between the amplifier and X could not pass X below
   0.6 V at 1.62 V, so the charge current stopped near 0.25 uA. The switches are
   NMOS now.

Latches flipped inside one time step
   With ngspice's default charge tolerance, steps across the edges of DISC and
   STOP let the few-fF nodes of flip-flops and latches settle on the wrong side
   (a hold set at the arming edge, at tt and ff_hot). The control uses NOR
   latches with a 34 fF MIM unit on each latch net instead of edge-triggered
   flip-flops, and the block bench runs with chgtol=1e-16 and trtol=1.

Spike on IN at reset
   The input and feedback switches overlapped and put 190 mV on IN. SAMPLE and
   FOLLOW break before they make through the delay cell on HOLD.

Reset from any starting state
   The reset is a 2 uA current that discharges MID, VH and PEAK (3 pF in all), so
   it takes 3 us from 1.98 V. The channel's sim bench applies a 4 us reset at
   power-up. A 1 us read-out reset after a full-scale hold leaves VH about
   0.3 V, and track then brings it down at the balance current.

Discriminator
-------------

Slow first stage
   A symmetric OTA first stage took 0.56 us, and its small lvt mirror set the
   offset. A single-mirror stage with a resistor from its output to the second
   stage's input holds the first-stage gain near 15, so its output never sits on a
   rail.

5.2 pF on the shaper output
   A 240 um by 3 um input pair with a first-stage gain of 25 multiplied its
   gate-drain overlap into a large Miller load, which cost the shaper 12% of its
   full-scale swing at ss_cold. The pair is now 40 um by 6 um and the gain 15, for
   0.8 to 0.93 pF and an offset sigma of 0.50 mV over 30 kit mismatch samples.

Small pulses did not fire
   With 0.5 uA in the second stage its output moved too slowly on a small
   imbalance, and a pulse 0.25 mV above VTH did not fire. The second stage now has
   1 uA.

Injector
--------

ICAL pin at 15 V
   With its diode disconnected in normal mode the pin had no DC path. The diode
   now stays connected.

Charge high at small currents
   Slow settling of the mirror gates and kicks from idle units put 18% too much
   charge on the ramp at 20 nA. Idle units are steered to the dump node, and the
   steering pair's gates swing only between VSS and about 0.65 V.

Mirror out of saturation at 900 nA
   The mirror lost 24% of its current at the top of the range. The steering devices
   are wider and their gate level higher.

Leakage at ff 85 C
   Minimum-length logic leaked 118 nA into the ramp. The logic now uses
   L = 0.5 um.

Test buffer
-----------

Leakage in normal mode
   A path through the class-AB bias drew 75 nA with TEN low. The bias node is now
   pulled high and a switch opens the path.

Cascode in triode at ff 1.62 V 85 C
   The PMOS cascode left saturation at 0.2 V input, for a 4.9 mV error. A narrower
   output device and a 200 kOhm cascode bias drop fixed it.

Baseline holder
---------------

Baseline spread from the holder's offset
   The holder sets the baseline at VBL plus its own input offset, and with a
   10 um by 10 um lvt pair and 4 um by 10 um mirror that offset had a sigma near
   2.7 mV in the channel's mismatch runs, so the threshold in electrons spread by
   about 100 e-. The pair and the mirror are now 40 um by 20 um each, and a
   1 MOhm resistor keeps the pair's 7 pF gate off the shaper's output. In seven
   samples at tt and 1.62 V the threshold then read 325 or 375 e-.

Test mode
---------

Ramp rested at 0 V in the channel
   The injector holds its ramp at the level of its bias diode in normal mode. With
   its bias current switched off outside test mode, that level was 0 V, so the first
   injection of a burst found the ramp at ground and delivered a fifth of its
   charge; the injector's own bench had hidden this with a return pulse before the
   first injection. The bias block now feeds the injector's 1 uA at all times
   (1.8 uW), and the injector switches its own currents with TEN.

Stretcher held after a reset that ended with DISC high
   In the channel the stretcher went to hold about 1.4 us after a reset that ended
   while DISC was still high, with no new DISC edge. ngspice retried a time step
   across the falling edge of DISC from a rejected solution, in which the arming
   latches had flipped; their nodes hold only a few fF, so the step control did not
   see it. The timers that once guarded this are gone. Each latch net of the
   stretcher's control now carries a 34 fF MIM unit (see Stretcher).

Kit models
----------

Parameter checks at the slow corner
   nfet_01v8 and pfet_01v8 with W = 0.42 um and L = 20 um, and pfet_01v8 with
   W = 4 um, nf = 2 and L = 2 um, stop ngspice with a fatal BSIM4 parameter check
   at ss. These sizes are not used.

Trapezoidal ringing
   The reference's start-up current rang from sample to sample after a fast
   supply ramp. Every bench runs with method=gear.

Benches
-------

Co-simulation runs once
   The sequencer in d_cosim (Icarus) can't start a second analysis in the same
   ngspice session: after `reset` or a second analysis it prints "This VVP
   simulation has already run and can not be reused", and its outputs sit at half
   supply. The threshold search therefore uses a charge staircase inside one
   transient instead of a bisection with `alterparam` and `reset`. The enc bench,
   which needs a `.noise` and a transient, includes the idle wrapper of the
   sequencer instead: the same kit buffers, with their inputs low as the reset
   sequencer holds them in normal mode.

Clock edges set the time step
   A pulse clock with 2 ns edges puts about 22 time points into every 100 ns cycle.
   A clock without breakpoints (a sine, or tanh of a sine) needs far fewer, but with
   a 100 ns maximum step the bridge into the sequencer missed most of its edges and
   the sequencer stalled after one injection; a clock with 50 ns edges took about 37
   points a cycle. The readback bench therefore keeps a 2 ns-edge pulse clock and
   runs it only from 1 us before the first burst. It still runs for several minutes,
   over the plan's CPU budget, which stands in the pending list.
