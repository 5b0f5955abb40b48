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

Bias noise through the fold sink
   The reference's current noise, multiplied by the fold sink's mirror ratio,
   dominated the noise (ENC above 60 e-). A 500 kOhm resistor with the sink's gate
   capacitance only filtered above 26 kHz. The gates of the fold sink, the load
   and both cascodes are now fed through chains of lvt PMOS resistors (five for
   the sink and the load, three for the cascodes), which need no DC current, into
   3 to 13 pF of MOS capacitance.

Fold load in triode at ss_cold
   With its cascode bias diode at L = 2 um and a 30 um cascode, the fold load MP1
   was pushed toward triode at ss 0 C, which raised its noise and cut the output's
   headroom. The cascode diode is now 0.42 um by 4 um and the cascode MP2 60 um
   wide. The output branch carries 8 uA instead of 12 uA, which also lowers the
   fold sink's and the load's noise.

Replica offset moved the first stage
   The replica of IN that sets the discharge gate also feeds the shaper's
   reference, so any offset between REP and IN appears at the first shaper stage's
   output times its gain. The replica is now a 2.7 um copy of the input device at
   2 uA (it was 2.4 um), which puts REP 2.6 mV above IN at tt and 10 mV above it at
   ss 0 C with low R and C.

Discharge noise under-reported
   The kit's BSIM4 gives the weak-inversion discharge about half the noise of
   4kT gds at its operating point (4.7 e- against 10.3 e- at tt, gds 158 pS). The
   enc bench reads gds in the same deck and adds the difference as a resistor
   behind a blocking capacitor, so every figure below includes it.

Loop margin without the detector
   Cd sits behind 41 kOhm, so at high frequency the preamplifier's output sees a
   resistive load and the loop gain stays flat until the output node's own pole.
   Without the detector this gave 61.2 deg at ss_cold, and 59.8 deg with VDDPA
   50 mV above VDD. A 1 pF capacitor on OUT brings it to 78.6 deg (fixture with
   the shaper as load, IN broken at XM1's gate).

Slew into Cd compressed full scale
   With 12 uA in the output branch the preamplifier slewed into Cd, and the shaped
   full-scale pulse came out 1.6% short of twice the half-scale one at 1.62 V. Cd
   now sits behind 41 kOhm (0.42 us with its 10.3 pF), which limits the current
   it draws. Between the 13,500 e- and 27,000 e- pulses the shaper output gains
   1.2% at tt and 1.3% at ss_cold, and 0.1% at ff_hot, all at 1.62 V.

Shaper
------

Level plan
   With the first stage resting at the replica level (0.9 V) its 0.53 V swing
   clipped at 1.62 V. The CR stage now works around its own filtered copy of the
   replica level (REFI), the inverting stage after it rests halfway between REFI
   and VBL, set by a current from the baseline holder into its feedback node, and
   the Sallen-Key's gain leg returns to REF. At ff_hot and 1.62 V the inverting
   stage's output spans 0.50 V to 1.12 V in the mismatch runs.

REF moved with the signal
   The first stage's gain resistor and Rd returned their signal current to REF,
   which rang by 23 mV on each full-scale edge, and the shaped pulse compressed by
   1.8%. The CR stage is now an active one: Cd drives the virtual ground of an
   amplifier whose feedback is Rd in parallel with Cf1, and whose other input is
   REFI, which carries no current. REF's buffer now serves only the Sallen-Key's
   gain leg.

REFI floated
   A pseudo-resistor filter from the replica to REFI let the first stage's gate
   leakage pull REFI away by tens of mV at ff_hot. The filter is now a chain of
   four lvt MOS resistors in triode, with an lvt MOS capacitor.

First stage unstable
   The CR amplifier drives Cf1 into a virtual ground loaded by its own 300 um
   input pair, and its loop had 27 deg at tt. A 4 pF capacitor from the virtual
   ground to VSS sets the feedback factor, and the Miller capacitor is 1 pF, for
   67 to 70 deg over the three corners.

First-stage noise
   With Cd in series at its input, the first stage's noise gain is 1 below the
   shaping band, so its 1/f noise stays small, but within the band it rises to
   1 + (Cd + Cx)/Cf1. With a 4 uA tail the stage gave 14.0 e- at tt. The tail is
   now 8 uA, and its input pair 300 um by 4 um with 60 kOhm degeneration under
   its lvt mirror, for 11.3 e-.

Output-stage noise after the filter
   The Sallen-Key amplifier's output device and its gain resistors add white
   noise after the filter. Near and above the loop's bandwidth the output node's
   impedance is only the output device's 1/gm, so its noise reached OUT up to
   hundreds of MHz. With 500 kOhm gain resistors and no load capacitor the stage
   gave 12.2 e- at tt. The gain resistors are now 250 kOhm, and a 1.5 pF capacitor
   on OUT limits that band, for 9.2 e-. Capacitors across the gain resistors were
   tried and taken out, because the stage's expansion at ff_hot and 1.62 V then
   reached 3%.

Expansion at ff 1.62 V
   With 3 uA output stages the inverting stage and the Sallen-Key slewed on the
   full-scale edge, and the held full-scale pulse came out 4.7% above twice the
   half-scale one in the mismatch runs at ff_hot and 1.62 V. Both output stages
   now have 5 uA, and the Sallen-Key's load devices are lvt with 80 kOhm
   degeneration, because the regular ones entered triode at ff.

Holder out of range
   An lvt level-shift device needed its gate above the holder amplifier's output
   range, and the baseline sat 2 mV off. A regular pfet_01v8 behind degeneration
   fixed it. With the active CR stage and 250 kOhm of degeneration the holder ran
   out of range at ff_hot and 1.62 V in the mismatch runs (OUT at 0.191 V). The
   degeneration is now 350 kOhm.

Baseline step after a full-scale pulse
   A 2.9 nA holder tail let one full-scale pulse step the baseline by 5 mV. The
   tail is now 0.4 nA.

REF buffer margin
   With 2 uA in its output device and a 1.8 pF Miller capacitor the REF buffer had
   31 deg at ff_hot. It now has 3 uA and 5 pF, for 55 to 69 deg over the three
   corners.

Bias
----

Reference noise through the injector
   The reference's noise reached IN through the injector's always-on 1 uA, its
   ramp node and Cinj, and the bias reference gave 13.7 e- at tt. The injector's
   output device now takes its gate through four lvt MOS resistors into 4.8 pF,
   and with the preamplifier's own filters the bias share is 4.1 e-.

Start-up slowed by the filter
   Fed from VBP, the filter's capacitor charged through the reference's own
   diode, and the reference current took 35 us to settle within 1% at tt. The
   filter now hangs on its own 1 uA diode, a copy of the reference branch, and the
   reference settles in 0.91 us at tt and 1.08 us at ss_cold.

Stretcher
---------

Hold node collapsed in track
   Driving the hold node straight from the amplifier's output had the wrong
   polarity, and the node fell to ground. Track now uses the same one-way charge
   path as the armed phase, with a 0.5 uA pull-down.

Errors up to 12 mV
   The uncascoded output branch had too little gain. It is now cascoded.

24 mV offset at ff 85 C
   The PMOS half of the input pair sat in triode near the 0.25 V baseline. Its
   well moved to VDD and the NMOS cascode bias was raised.

HELD never rose at ff 85 C
   An lvt stop detector could not trip. A current comparator (a 5x replica of the
   charge diode against a 50 nA sink) replaced it.

Ringing in hold at ss 1.62 V
   Regular-Vt switches were nearly off mid-range. They are lvt now, the input pair
   is smaller, and the T-switch's middle node is split.

Spike on IN at reset
   The input and feedback switches overlapped and put 190 mV on IN. The switches
   now break before they make, with delay cells on HOLD and RST.

Wrong held value after a cold start at ff
   From a DC operating point the latches could start in hold with PEAK near VDD,
   and the 2 uA reset current removed only 0.84 V in 1 us. The reset now pulls
   PEAK, the middle node and the hold node straight to VSS, which clears any state
   within the 1 us reset that every channel bench applies at power-up.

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
   see it. The arming logic now waits for DISC to have been low for about 0.4 us,
   and the hold waits for the stop flag to have been high for about 0.15 us, each
   with a current-starved timer on a 50 fF MIM capacitor.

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
