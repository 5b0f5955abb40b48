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
   it draws (now 162 kOhm and 2.6 pF, see "Preamplifier loaded by the CR stage"). Between the 13,500 e- and 27,000 e- pulses the shaper output gains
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

Gain 8% above the level plan
   After the noise rework the shaper gave 26.0 uV per electron at tt instead of
   24, and at ff_hot the full scale reached 0.83 V above the baseline, past the
   stretcher's reach at 1.62 V (4 to 7% compression in the mismatch runs). The
   inverting stage's input resistor is now 162 kOhm instead of 150 kOhm, for a
   gain of 1.62 and 24.4 uV per electron at tt (658 mV for 27,000 e-).

Inverting stage margin
   The inverting stage's loop had 38 deg at tt with a 0.3 pF Miller capacitor,
   and 35 deg once its gain was lowered, because the feedback factor rose. With
   0.8 pF it has 62 deg at tt and 56 deg at ff_hot (loops bench).

Preamplifier loaded by the CR stage
   Cd was 10.3 pF, and below the 0.39 MHz corner of Rcd and Cd the preamplifier
   drove it as a load, eleven times its own 1 pF output capacitor. Its loop gain
   was then only 7 at 100 kHz and 2 to 3 from 0.3 to 1 MHz (loops bench, tt), and
   a step settled with a 1 us tail that held 20% of the signal, so the shaped
   pulse lost about 11% of its height and the preamplifier's own transient added
   up to 2% of expansion or compression between samples. Cd, Cx, Cf1 and the
   pole-zero copies are now a quarter of their old values and Rd and Rcd four
   times theirs, which keeps every ratio and time constant. The step now reaches
   94% of its height in 0.1 us. The shaper's gain rose by 12%, so the inverting
   stage's input resistor is now 186 kOhm (gain 1.41), which puts 27,000 e- at
   0.64 V at tt, as the level plan has it. At 182 kOhm the sample with the
   highest gain at ff_hot and 1.62 V compressed by 2.08% with the drawn core. ENC rose from 23.0 to
   25.5 e- at tt (enc bench), mostly in the first shaper stage, whose input
   capacitance now counts for more.

Pole-zero copies and linearity
   The 300 pole-zero copies of the discharge MOS were 10 um long like the
   original. In the mismatch runs at 1.62 V the held full scale then came out
   up to 2.3% above twice the half scale at tt and ss_cold, and the inverting
   stage's output already showed it (2.27% in tt sample 7, 0.44% in sample 10),
   while the preamplifier stayed within 0.6%. The expansion grew with the
   copies' gate area: 0.85% at nominal with 10 um, 2.0% with 20 um, 1.3% with
   1.43 times the width, -0.23% with 5 um, and -1.5% with the copies turned off,
   so the copies are now 5 um long. Over ten samples a corner the worst was then
   0.76% at tt and 0.52% at ss_cold, but 2.10% at ff_hot, where the sample with
   the highest gain compressed in every stage from the preamplifier on (mc bench).
   With Cd reduced as described above, the worst samples are 0.85% at tt, 0.63% at
   ss_cold and 1.79% at ff_hot.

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

The stretcher is split into the analog core (mintra_stretcher, 65 transistors and
four MIM units) and its phase logic (mintra_stretcher_ctl, standard cells). The
figures below come from the schematics in ngspice, in the block runs named, with
the corner's models.

Hold node 37 mV below the baseline in track
   The first circuit tracked through the one-way charge path against a 0.5 uA
   pull-down, so the amplifier, whose output drove a diode, needed tens of
   millivolts of input to carry the pull-down current. The charge path is now
   class A in track: 55 nA (110 nA since the core was drawn) is drawn from the
   X diode and twice that from MID, so the amplifier carries no current at
   balance. PEAK follows the shaper within 0.5 mV at tt (sim bench).

Peak declared while the hold node was catching up
   A stop detector on the charge current fired as soon as the current fell, which
   happened while the gap from track was being closed. STOP now rises only once
   the X diode carries less than two thirds of its rest current, that is once
   the amplifier sources a third of it and the input has turned. The hold latch also needs STOP to have been low while armed.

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
   latches instead of edge-triggered flip-flops, and the block bench runs with
   chgtol=1e-16 and trtol=1.

Arming latch set with DISC high
   In the channel's sim bench at ff_hot (100 ns maximum step) the arming, seen
   and hold latches all flipped in one step 15 ns before DISC rose, so the
   27,000 e- pulse was held at 0.26 V. At ss_cold the arming latch flipped in
   the step just before DISC fell after the tail reset, with READY low, and the
   stretcher held again with no new pulse. Each flip followed a step that ngspice
   rejected and retried at an eighth of its length. With 34 fF per latch net it
   happened with every solver setting tried at 100 ns except reltol=1e-4. The
   latch nets now carry 0.3 pF each, the sim bench runs at reltol=1e-4 (the
   default 1e-3 of a 1 V level is already twice the 0.5 mV held-error limit),
   and the mc and inl benches at a 20 ns maximum step (at 50 ns one of 30 mc
   samples still held a full-scale pulse at its arming edge). The sim and mc
   measurements now fail where HELD rises with no rising edge of DISC in the
   5 us before it, so a flipped latch stops the run instead of giving a figure.

Full scale starved at 1.62 V
   The one-way diode MDI was 1 um by 2 um. At 1 uA its gate needed 0.12 V of
   overdrive on top of a body-raised threshold, so MID reached 1.57 V while VH was
   still 80 mV below the shaper on the full-scale rise, and MCH ran out of
   headroom under a 1.62 V supply: the held full scale was 21 mV low at ff_hot
   and 1.62 V. The diode is now 8 um by 0.5 um in two fingers, near weak
   inversion at 2 uA, for 1.9 mV. At 16 um its gate's overlap kicked VH down by
   about 1 mV when the gate is tied low in hold, so 8 um was kept.

Charge source short of 2 uA
   The loops bench's armed fixture draws 2 uA from VH. The X diode takes at
   most the PMOS input pair's tail current (0.95 uA at tt, 0.68 uA at ss_cold),
   so the 1:2 charge mirror gave 1.9 uA and the fixture found no operating
   point. A 1:3 mirror reached 2.0 uA at ss_cold but left the hold loop 44 deg
   at ff_hot. The tail is now 2 uA with the 1:2 mirror, and a MIM on PEAK takes
   the hold loop from 41 deg to 49 deg at ff_hot (loops bench). With 0.5 pF the
   hold loop still had 40 deg at ss, 85 C and 1.62 V with high R and C (crossings
   table), so the MIM is 1 pF, for 47 deg or more at every corner and crossing.

Armed loop on the drawn core
   The drawn core's wiring put 21 fF on X and 17 fF and 12 fF on MID and the
   one-way diode's gate. In armed at 25 nA the diode and the X mirror are the
   loop's second poles, and its margin at ff_hot fell from 47 deg on the
   schematic to 26 deg (loops bench on the extracted core). These attempts
   followed, each on the extracted core at ff_hot:

   ======================================================  ==========  ==========================
   Change                                                  Margin      Cost
   ======================================================  ==========  ==========================
   MID's devices in a row beside the charge source         30 deg      none (kept)
   Twice the class-A balance (110 nA)                      31 deg      none (kept)
   3 pF hold capacitor                                     41-45 deg   read-out reset no longer
                                                                       clears the hold node, so
                                                                       the readback misses 600 e-
   4 pF hold capacitor                                     47 deg      full-scale rise outruns
                                                                       the charge source: 18 mV
                                                                       low at 1.62 V
   PMOS pair degenerated by a transmission gate (3 pF)     56 deg      1.2 mV track error, 9 to
                                                                       12 mV full-scale error
   ======================================================  ==========  ==========================

   The hold capacitor stays at 2 pF, and loop_stability stands open at ff_hot.
   The amplifier is one folded cascode in weak inversion, so its slew current and
   its transconductance move together, and its gain sets the systematic offset
   that the held error already shows. Keeping the margin with the drawn wiring
   needs a second gain stage or a slew path apart from the input pair.

Switching nets beside the hold node
   On the first drawing STOP's metal3 trunk ran next to the hold node's and
   coupled 2.3 fF into it, so the edge that declares the peak lifted VH by about
   1.4 mV. Trunks now keep three pitches from the hold node's trunk (STOP no
   longer couples into it, and no other signal net couples more than 2.7 fF).

PEAK's compensation capacitor
   The 1 pF that the hold loop needs on PEAK sits in the channel beside the
   drawn core rather than inside it, so the core stays the hold capacitor and
   its amplifier. The loops fixtures and the droop bench load PEAK with it.

Held error at 600 e-
   The row asks for the held 600 e- peak within 0.5 mV of the shaper's. The
   attempts so far, each in the sim bench at tt, ss_cold and ff_hot:

   =============================================  =======  =======  =======
   Circuit                                        tt       ss_cold  ff_hot
   =============================================  =======  =======  =======
   First cut, diode 1/2 um                        -0.80    -0.37    +1.52
   Diode 16/0.5 um, 1:2 mirror, 1 uA tail         -0.02    -1.24    +0.79
   Diode 8/0.5 um, 2 uA tail, 0.5 pF on PEAK      +0.21    -0.60    +0.83
   =============================================  =======  =======  =======

   Figures are held minus shaper peak in mV. The spread between ss_cold and
   ff_hot stays near 1.4 mV, so a shift of the diode's gate kick alone can't
   bring both inside the window. Turning the class-A balance off while armed
   was also simulated at the three corners: the stop detector, which then
   compared the X current with a copy of the balance sink, stopped 4 mV early at
   600 e-, so the balance stays.

   Probing VH, MID and PEAK around the 600 e- peak (sim bench with a 10 ns
   step) splits the error into three parts. VH runs ahead of the shaper near
   the peak (+0.84 mV at ff_hot, +0.45 at tt, +0.04 at ss_cold), the diode's
   gate kicks VH down by 0.6 to 0.73 mV when it is tied low in hold, and PEAK
   sits above VH in hold (+0.72, +0.42 and -0.04 mV). The first and last parts
   have the same sign, so the amplifier's systematic offset does not cancel
   between the phases as its random offset does. It follows VDD: in track the
   output side sits at the X diode's level (VDD - 0.9 V) and the mirror side at
   the NMOS mirror's gate (0.62 V at tt), and the track error is 0.21 mV at
   1.62 V against 0.37 mV at 1.8 V (tt). A fourth attempt doubled the cascodes'
   length for gain: -0.57, +0.01 and +0.48 mV, but the armed and hold loops fell
   to 41 and 42 deg at ff_hot, and source degeneration that restored them also
   restored the error. Tying the diode's gate to PEAK instead of VSS in hold
   shrinks the kick and moves every corner up by about 0.3 mV, which alone
   does not narrow the spread. What remains is to bring the two sides of the
   folded cascode to the same level, which changes the core's topology.

Stop comparator rested past its threshold
   MDT copied the X diode 1.5:1 against a copy of the 110 nA balance sink, so the
   rest level sat only a third above the threshold, and the copies' mismatch
   (MDT against MCH, the sink against MPD) could move it past. In 3 of 80
   mismatch samples at 1.62 V a 600 e- pulse fired and was never held: STOP
   rested high, and the few tens of nA that the pulse's rise adds after arming did
   not bring it low, so SEEN and HOLD were never set. The stop_shift bench moves
   every transistor on DET by three sigma of its own mismatch toward holding STOP
   high, at ss_cold. On the old core it held nothing (held error -5.4 mV).

   The comparator now samples its own current. In track three equal sink units
   (0.42 um by 16 um) are diode-connected through MDSB and MDSW and carry exactly
   what MDT gives. Arming opens MDSW, which holds their gate SG, and steers the
   third unit to VDD, so DET sees two thirds of the sampled current against MDT's
   live one, and STOP rises once X carries less than two thirds of its rest
   current. The copies' mismatch cancels, and only the match of the three units
   sets that level. The sample must be the rest current, not the track current of
   a rising pulse, which is inflated by PEAK's 2 pF that the armed loop no longer
   drives. MCSG (0.85 pF) and units in moderate inversion make SG settle in about
   0.5 us, and MDSB holds SG through a reset. A low-threshold read-out (MRN against
   0.12 uA) reads DET's track level as high, so STOP rests low in track and at
   arming as before, and two inverters give it clean edges.

   These versions were simulated first:

   ======================================================  ================================
   Version                                                 Result
   ======================================================  ================================
   third unit switched off at its source                   its source rose and lifted SG
                                                           through Cgs: no hold at any corner
   NOR or NAND read-out, STOP forced in track               STOP moved at the arming step,
                                                           and at ff_hot the control latches
                                                           set HOLD in that step (inl bench)
   fast sample (units 1/16 um, 0.14 pF), inverter          DET stopped at 1.21 V at ff_hot;
   read-outs                                               with the NAND, pulses of 6,000 e-
                                                           and more held early at ff_hot
                                                           (INL 1474% on the drawn core)
   third unit steered to VSS                               its channel charge pulled SG 16 mV
                                                           low
   MID against VH with a 76 mV offset, no sample           MID fell below VH before the hold,
                                                           and S1 leaked 2 to 3 mV off VH
   comparator rows added to the amplifier's region         longer X and MID wiring: armed
                                                           loop 29 deg at ff_hot; SA's trunk
                                                           beside VH's lifted VH 1.7 mV at tt
   ======================================================  ================================

   The comparator now stands in its own rows under the hold capacitor (an n-well
   row at the bottom and two rows in the NMOS region), so the amplifier's rows and
   wiring are as before, and the trunks of DET, SG, SA, SB and STOP run at the
   far side from VH's. The core is 65 um by 87 um. HELD rises 0.7 to 1.3 us after
   the 600 e- peak at the three corners (one 600 e- pulse on the schematic),
   0.3 to 0.5 us later than before, because STOP now needs DET to fall to about
   0.3 V. With the drawn core the stop_shift bench holds with the devices moved,
   and the held error at 600 e- is 0.35, 0.47 and 1.20 mV at tt, ss_cold and
   ff_hot (sim bench), against 0.56, 0.27 and 1.56 mV before. Every 600 e- pulse is
   held once in 80 mismatch samples at 1.62 V on the drawn core (mc bench with
   signoff sim: 40 at ss_cold, 30 at tt and 10 at ff_hot).

Spike on IN at reset
   The input and feedback switches overlapped and put 190 mV on IN. SAMPLE and
   FOLLOW break before they make through the delay cell on HOLD.

Reset from any starting state
   The reset is a 2 uA current that discharges MID, VH and PEAK (4 pF in all with
   PEAK's MIM and the ADC), so it takes 4 us from 1.98 V. The channel's benches
   assert the power-up reset from time zero for 5 us. A 1 us read-out reset after a full-scale hold leaves VH about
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
   With its diode disconnected in normal mode the pin had no DC path. The input
   units now hang from a cascode whose gate level VH stays biased in both modes.

Charge high at small currents
   Slow settling of the mirror gates and kicks from idle units put 18% too much
   charge on the ramp at 20 nA. Idle units are steered to the dump node, and the
   steering pair's gates swing only between VSS and about 0.65 V.

Mirror out of saturation at 900 nA
   The mirror lost 24% of its current at the top of the range. The steering devices
   are wider and their gate level higher, and a copy of the steering device now sits
   above the input units, so that input and output units see the same drain voltage.

Leakage at ff 85 C
   Minimum-length logic leaked 118 nA into the ramp. No logic output touches the ramp
   now: the kit cells drive only the gates of the steering pair's drivers and of the
   return's switches.

Cramp was one plate
   A single 27.2 um plate against a 4 um Cinj made the injected charge rest on two
   areas, so the MIM corner moved it. Cramp is now 40 units of Cinj's own 4 um by 4 um
   MIM, and the tester's current for a charge Q is Q (40 + 1) / T.

Ramp moved 7 mV on entering test mode
   The dump buffer, the return switch and the bias of the steering pair all turned on
   with TEN, and their gates and tails coupled into the ramp, which then put about
   1,400 e- into IN. Nothing on the ramp changes with TEN now. The reference buffer
   and the dump follower stay biased in normal mode (about 1 uA), STEER and RET are
   gated with TEN, and a weak PMOS (about 12 pA, two 0.42 um by 8 um lvt devices)
   holds the ramp at the reference buffer's level X. In the readback bench the ramp
   moves by 1 to 5 uV between TEST_EN and the first injection at every corner.

Return drove the shaper to VSS
   A switch returned the ramp of a 27,000 e- injection within about 1 us, which put
   the whole charge back into IN at once, and the shaper sat at VSS for about 5 us.
   During RET the ramp now follows a source follower whose supply is limited to its
   sink's current plus about 3 nA and ICAL/240 for each return unit (two at the
   readback bench's 200 ns window), so a full-scale charge returns at about 10 nA
   in 18 to 22 us, and a small charge settles on the follower's own gm in
   a few microseconds. The shaper's lowest level in a return is 0.124 V at ff_hot,
   0.141 V at tt and 0.161 V at ss_cold (readback bench).

Return ended 52 mV off at ss_cold
   The follower's gate came from a replica fed by a PMOS mirror while its sink came
   from an NMOS mirror, and at ss_cold the two currents parted so far that the return
   stopped 52 mV below the reference. A small OTA now holds the replica's source X at
   VREF, with a sink that is a copy of the ramp's, and the follower's gate takes the
   OTA's output. The return now ends within 1.3 mV of X at every corner (block bench).

Hold pulled the next charge
   With the weak hold referred to VREF and the return ending at X, up to 9 mV apart
   at ff_hot, the hold carried about 24 pA into the ramp during the next peak window
   and took 1.9% from a 600 e- charge. The hold now returns the ramp to X itself.

Kick at the end of the return
   A 1 um by 4 um follower and a 0.5 um by 10 um sink dropped their channel charge
   into the ramp when RET fell, a 3 mV step that a 600 e- threshold could see. Both
   are now 0.42 um by 1 um in weak inversion, and the follower's gate falls only to
   VREF, so the step is 0.2 to 0.3 mV.

Long windows did not return
   With the return current at ICAL/120 and RET fixed at 23 us, a window T needed
   about 120 T to return, so any window longer than about two cycles left a residue
   after each return. Over a burst the ramp's rest walked down until the steering
   pair lost headroom. In 16 injections of 27,000 e- at INJ_CYCLES 0 (burst bench)
   the 16th read 0.74 of ICAL T / 41 at ss_cold, 0.82 at tt and 0.93 at ff_hot, and
   at ss_cold the rest fell from 0.62 V to 0.20 V. The readback bench runs two
   cycles and three injections, so it did not show this.

   The sequencer now sets one return unit for each cycle of the window (RET_UNITS,
   two on the low range, which puts an eighth of the charge on the ramp), and each
   unit sinks about ICAL/240 from PR. A full-scale charge then returns at about
   10 nA within the same 23 us at every window, as it did at two cycles, and the
   shaper's lowest level in a return does not change. Lengthening RET with the
   window would have kept the old current but made a burst of 16 injections of
   16 cycles last about 4 ms instead of 0.78 ms, and its bench five times as long.

   The sweep below ran the burst bench on the schematics at ss_cold with BURST 16
   at full scale, except at one cycle, where the 1 uA top of ICAL's range gives
   15,200 e- (``python3 scripts/burst.py --corner ss --cycles N --ical I``). Each
   entry gives the worst of the 16 injections against ICAL T / 41 and the lowest
   rest before an injection. The burst is BUSY's length from START.

   ==========  ========  ===============  ===============  ========
   INJ_CYCLES  ICAL      Before           Now              Burst
   ==========  ========  ===============  ===============  ========
   1           1,000 nA  not run          2.9%, 0.618 V    753 us
   2           887 nA    1.4%, 0.614 V    1.5%, 0.614 V    754 us
   3           591 nA    not run          1.2%, 0.617 V    756 us
   4           443 nA    1.9%, 0.338 V    1.2%, 0.614 V    757 us
   5           355 nA    not run          1.2%, 0.616 V    759 us
   8           222 nA    16.8%, 0.220 V   1.2%, 0.617 V    764 us
   15          118 nA    not run          1.2%, 0.617 V    775 us
   0 (16)      111 nA    26.1%, 0.200 V   1.2%, 0.618 V    777 us
   0, low      887 nA    not run          2.9%, 0.615 V    777 us
   ==========  ========  ===============  ===============  ========

   At one cycle and on the low range the first injection already reads 2.9% low,
   from the mirror, and the last reads the same. With INJ_CYCLES 0 the burst bench
   now reads 0.73% at tt, 1.17% at ss_cold and 0.83% at ff_hot (row
   burst_readback), and the readback bench 1.77%, 2.14% and 1.79%, with the entry
   charge at 4.6, 4.9 and 3.7 e- and the shaper's lowest level in a return at
   0.169, 0.184 and 0.153 V, as before the change (schematics).

Test buffer
-----------

Leakage in normal mode
   A path through the class-AB bias drew 75 nA with TEN low. The bias node is now
   pulled high and a switch opens the path.

Cascode in triode at ff 1.62 V 85 C
   The PMOS cascode left saturation at 0.2 V input, for a 4.9 mV error. A narrower
   output device and a 200 kOhm cascode bias drop fixed it.

Shaper dipped 44 mV on entering test mode
   With TEN low the buffer's input sat at VSS, and TEN closed the gate to the shaper
   at once: the input's 0.7 pF of gate charge pulled the shaper down by 44 mV, and at
   ss_cold the stretcher went to hold in the dip. The input pair is now 4 um by 1 um
   (NMOS) and 8 um by 1 um (PMOS), and the input stays parked at VSS until a delay
   of about 3 us (40 nA into 0.2 pF) has let the buffer bring TOUT from wherever it
   was to its own level. Parking the input on VBL instead carried the turn-on kick
   into the shaper's reference and moved the shaper by 1 mV, so it was dropped. The
   margin on 20 pF is 56 to 74 deg at tt, ss_cold and ff_hot.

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
   The injector held its ramp at the level of its bias diode in normal mode. With its
   bias current switched off outside test mode, that level was 0 V, so the first
   injection of a burst found the ramp at ground and delivered a fifth of its charge.
   The bias block feeds the injector's 1 uA at all times (1.8 uW), and the injector
   keeps its own bias on in both modes.

Bias moved when the test buffer's current was switched
   The bias block switched IB_TB with TEN, and the drain of its output device swung by
   1.2 V, which kicked the shared PMOS gate line by 9.5 mV. The preamplifier's bias
   then moved, its output drifted, and the shaper sat 1 mV low for about 5 us, about
   45 e- at the shaper's gain. The channel now ties the bias block's TEN to VDD, so
   IB_TB flows at all times (1.8 uW), and the test buffer switches its own mirrors.

First injection lost after entering test mode
   A burst started with no stretcher reset, right after the mode change, so at
   ss_cold the stretcher was already holding when the first charge came. A burst now
   begins with a 1 us stretcher reset, released only once DISC is low, and its first
   injection comes 14 us after that release. START is taken only in test mode, so
   that is also at least 15 us after TEST_EN rose. A DISC pulse during the wait resets
   the stretcher again.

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
   A pulse clock puts a breakpoint at each of its four corners, and after each one
   ngspice restarts from a step a tenth of the last, so every 100 ns cycle cost about
   25 time points and the readback bench about 380 s. A sine clock needed few points
   but the bridge into the sequencer then saw each edge at a different delay, up to
   the step size, which moved the 200 ns injection window by several percent. The
   readback clock is now tanh of a sine (1.8 ns edges), with a marker source that
   puts a breakpoint 0.2 ns after every rising crossing, so every edge reaches the
   sequencer at the same delay and the step grows freely in between: about 5 points
   a cycle. The maximum step is 45 ns, shorter than the clock's low half, so no
   falling edge is missed. The figures check that every injection lasts 200 ns.

Detector pulses carried 0.9 of their charge
   The detector model's current pulse was Q/20 ns high but 18 ns wide at half height
   (2 ns edges, 16 ns flat), so each "27,000 e-" delivered 24,300 e-, and every
   injection read back about 10% high. The readback bench's pulses are now 18 ns flat
   between 2 ns edges, 20 ns of area, and the sim, inl, mc, enc and psrr benches
   divide each charge by the 18 ns area of their own trapezoid.

Block benches without the kit's settings
   Run without set ngbehavior=hsa, the injector's block bench read every charge about
   1.6% low. Its deck says so; run it from a folder whose .spiceinit holds the kit's
   settings.
