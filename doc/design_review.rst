Design review
=============

The plan was reviewed against the specification before design, and reviewed again
later. Each row gives the failing case that the review worked through, its severity,
the fix that the design carries (or the reason for none), and the bench or run that
covers it. Figures quoted here come from the benches named, at the corners named.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A feedback MOS with 20 to 50 pA of saturation current sits in triode with the
       1 pA leakage, and its noise 2q(2 Isat - I) reaches 25 to 40 e-.
     - serious
     - The discharge is an NMOS with its source on the virtual ground, so its
       saturation current stays near 5 pA whatever the output does. Its gate
       follows a replica 200 times wider at about 1 nA. A full-scale step returns
       in about 1 ms, which the benches allow for.
     - enc bench, which prints the feedback device's share (enc_feedback_e)
   * - R2
     - Rd refers to the input as 165/sqrt(N) e-, so a small Cd gives 30 to 52 e-,
       and an unfiltered reference adds 1/f noise with the full gain.
     - serious
     - Cd is 200 Cf (6.9 pF). The reference is the replica level through an
       off-state MOS resistor and a 3.4 pF MOS capacitor, buffered.
     - enc bench, which prints the shares of Rd (enc_rd_e) and of the reference
       (enc_reference_e)
   * - R3
     - A gain-9 stage ahead of the only low-pass sees the whole differentiated
       step and clips or slews.
     - serious
     - The first stage carries the first low-pass pole (Rf1 Cf1) and its output
       swings about 0.5 V at 1.62 V. A 10 kOhm resistor in series with Cd keeps the
       preamplifier from slewing into it.
     - mc bench (compression_pct, row fs_unclipped) at tt, ss_cold and ff_hot;
       inl bench
   * - R4
     - The stretcher re-arms on a large pulse's tail when a reset ends while DISC
       is still high.
     - serious
     - Arming takes the rising edge of DISC in a flop that reset clears. The
       sequencer holds the reset until DISC is low.
     - sim bench (reset during the 27,000 e- tail, held_after_reset), readback
       bench, logic bench
   * - R5
     - The steering pair's common node pulls charge from the ramp node at each
       injection, an error of 30 to 75% at 600 e-.
     - serious
     - The current is steered to a dump node held by a buffer at the ramp level.
     - readback bench at 600 e-
   * - R6
     - A slow ramp return leaves 58 mV at the next injection.
     - serious
     - The ramp returns within about 1 us during the stretcher reset, and the
       15 us wait counts from the end of the return.
     - readback bench (600 e- after 27,000 e-)
   * - R7
     - A pfet_01v8 input pair stops near 0.5 V and an nfet_01v8 pair needs about
       0.7 V, so the held peak would clip.
     - serious
     - The stretcher's and the shaper's input pairs are lvt; the discriminator's
       pair is PMOS and works near the 0.25 V baseline.
     - sim bench (main_corners) and mc bench at every corner
   * - R8
     - With 20 nA for 200 ns the smallest test charge is 610 e-, above the
       threshold.
     - serious
     - A 1:8 mirror range reaches 75 e-.
     - readback bench; the threshold scan is not built yet and is listed in
       signoff/pending
   * - R9
     - Threshold samples at three corners take 40 CPU minutes on 2 cores.
     - minor
     - The threshold row runs at typical only, 20 samples; the CI budget has a
       limit for each bench.
     - CI prints each bench's run time

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The first shaper stage resting at the replica level of IN (about 0.9 V)
       leaves no room for its 0.53 V swing at 1.62 V, and a DC-coupled Sallen-Key
       would need its gain leg above VDD.
     - serious
     - The first stage's output rest is set apart from Rd's reference. The
       baseline holder injects a level-shift current into the first stage's
       feedback node, and the Sallen-Key's gain leg returns to REF, so the first
       stage rests halfway between REF and VBL (about 0.44 V at 1.62 V, tt) at
       every supply. Rd's reference stays on the replica.
     - mc bench (compression_pct, and the rows first_stage_top and first_stage_rest
       of the project's configuration) at 1.62 V at tt, ss_cold and ff_hot
   * - S2
     - A threshold taken from the shaper level when DISC rises leaves out the
       baseline holder's offset and is shrunk by the discriminator's delay.
     - serious
     - The mc bench bisects, in the same mismatch sample, the detector charge at
       which DISC fires. The figure therefore carries every offset, the gain and
       the delay.
     - mc bench (threshold_e, row threshold_sigma)
   * - S3
     - With only SCK, SDI and SDO, nothing tells the chain when to capture the hit
       count or apply the settings, so a read can clear inj_cycles.
     - serious
     - The configuration register is not built yet: this version takes its
       settings from parallel pins. The register will have a LOAD pin whose
       rising edge copies the hit count into the chain and whose falling edge
       applies the shifted settings, shifted most significant bit first.
     - listed in signoff/pending until the register exists

Review of the first circuit and of the revised plan
---------------------------------------------------

The first circuit of the whole channel was read as netlists and waveforms and rerun
bench by bench (C1 to C8), and the plan revised for it was read once more (P1 to P7).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - In track PEAK rested 37 mV below the shaper's baseline, so at arming the
       charge path first closed that gap, its current fell and the stop detector
       declared the peak early: a 600 e- pulse was held 33 mV below the baseline at
       ff_hot and 6.7% high at tt.
     - serious
     - The stretcher is split into an analog core and its phase logic. Track is a
       class-A unity-gain buffer on the hold node. In armed the hold node is charged
       through a diode-connected device from a one-way PMOS mirror, and the stop flag
       rises only once the shaper has fallen below the hold node.
     - sim bench at every corner: rows track_error (at most 1 mV) and
       held_error_600 (at most 0.5 mV) of the project's configuration
   * - C2
     - The reset shorted PEAK, the T-switch's middle node and the hold node to VSS
       instead of discharging the hold capacitor with a constant current.
     - serious
     - A mirrored 2 uA sink discharges the hold node on reset. The benches assert the
       power-up reset from time zero for 5 us and read-out resets for 2 us.
     - sim, inl, mc and readback benches at every corner
   * - C3
     - Test mode read back 22%, 108% and no value at the three corners: entering test
       mode dipped the shaper by 43 mV, a burst started with no stretcher reset, the
       full-scale ramp return drove the shaper to VSS, and Cramp was one plate.
     - serious
     - Cramp is 40 units of Cinj's own size. The sequencer starts a burst with a
       stretcher reset and injects only once DISC is low and 15 us have passed. The
       return is current-limited so that the shaper stays above VSS. The test buffer
       keeps its input parked until it has settled after TEN.
     - readback bench at every corner (rows readback, entry_charge and
       return_above_vss); logic bench
   * - C4
     - The input device's source was on VDD, so 1 mV on VDD moved the shaper by
       about 2,370 e-.
     - serious
     - The input device and its replica sit on their own pin VDDPA, in their own
       n-well.
     - psrr bench at every corner (row psrr_vdd, at most 25 e- per mV; VDDPA's
       figure is printed)
   * - C5
     - ENC left 11% margin at ss_cold, with the first shaper stage the largest share
       and the input device only the sixth.
     - serious
     - The shaper is rebuilt around an active CR stage (Cd of 75 Cf, small enough
       that the preamplifier settles in 0.1 us) with a low-noise first stage, the
       preamplifier's gate lines are filtered, the ramp node rests on a weak hold,
       and the bias reference feeding the injector is filtered.
     - enc bench at every corner, printing each share; the crossings table
   * - C6
     - The loops bench found the stretcher's latches armed and in hold at its
       operating point, and at ss_cold the preamplifier's operating point was
       spurious; a corner took 170 to 360 s.
     - serious
     - Each loop runs in a fixture of its own cell with the bias block, the logic
       state of its phase set by sources and its real load, one ngspice session a
       fixture. The stretcher is measured in track, armed with 25 nA and 2 uA drawn
       from the hold node, and hold with the 1 pF ADC load.
     - loops bench at every corner (rows csa_phase_margin and loop_stability)
   * - C7
     - The schematics held no wire: every device stood alone and nets joined by
       labels.
     - serious
     - The cells that changed are drawn with wires inside each group and labels only
       for nets that leave it, with the reason for each size beside the device.
     - read at the next review
   * - C8
     - The mismatch bench's staircase stepped by 50 e-, which added about 14 e- of
       quantisation to a 37 e- sigma, and each step sat on 6.7% of the one before.
     - minor
     - Six trials 8 us apart step the charge down after a hit and up after a miss,
       halving each time, so the firing charge is found within 6.25 e- in the same
       transient.
     - mc bench (threshold_e, threshold_step_e; row threshold_sigma)
   * - P1
     - With the well on VDD the input device's body effect moves IN by about 0.3 of
       each millivolt on VDD.
     - serious
     - The input device and its replica share an n-well tied to VDDPA.
     - psrr bench (VDD's figure at every corner)
   * - P2
     - With VDDPA 50 mV above VDD at 1.62 V the preamplifier output comes near its
       cascoded load's ceiling after the bench's largest summed charge.
     - serious
     - The sim bench prints the preamplifier output's headroom to the level where the
       load cascode leaves saturation.
     - sim bench at 1.62 V with VDDPA 50 mV above (rows csa_headroom,
       vddpa_apart_swing and vddpa_apart_fires)
   * - P3
     - A tester that raises TEST_EN and START in consecutive cycles gets the entry
       step on top of the first injection.
     - serious
     - The first injection waits 15 us after START, which the sequencer accepts only
       in test mode, and the entry moves the ramp by a few microvolts.
     - readback bench, which raises START four cycles after TEST_EN and prints the
       entry charge (row entry_charge, at most 20 e-)
   * - P4
     - In armed the one-way source carries nothing at rest, so a plain AC run reads
       a loop decades too slow.
     - serious
     - The armed fixtures draw 25 nA and 2 uA from the hold node.
     - loops bench (stretcher_armed_600 and stretcher_armed_full)
   * - P5
     - An AC-coupled gain leg in the first shaper stage makes every pulse bipolar.
     - serious
     - No stage of the shaper is AC-coupled apart from the CR network itself.
     - sim and mc benches (baseline, first-stage rows)
   * - P6
     - The CPU budget and the noise column did not add up, and the feedback MOS's
       .noise falls short of 4kT gds at its operating point.
     - minor
     - The enc bench reads gds at the operating point and adds the missing noise as
       a resistor behind a blocking capacitor at IN, printing both shares.
     - enc bench (enc_feedback_model_e, enc_feedback_e); CI prints each bench's time
       against its budget
   * - P7
     - With 44 ramp units the charge is 555 e- per 20 nA, not 600.
     - minor
     - Cramp is 40 units, and the tester's formula is ICAL = Q x 41 / T.
     - readback bench

Findings after the sign-off runs
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In 3 of 80 samples at 1.62 V the stop comparator's copies rested past its
       threshold: a 600 e- pulse fired and was never held.
     - serious
     - The comparator samples its own rest current in track and trips at two thirds
       of it.
     - mc (holds_600), stop_shift (holds_600_shifted)
   * - S2
     - The README gave no pin levels, VDDPA's sensitivity, wake-up time, PEAK's
       read time, event-rate limit, or ICAL's settling.
     - minor
     - Pins table and operating notes added.
     - read at the next review
   * - S3
     - Sixteen full-scale injections at INJ_CYCLES 0 read 26% low at ss_cold, since
       an ICAL/120 return outlasts RET.
     - serious
     - The sequencer sets one return unit, about ICAL/240, per window cycle.
     - burst bench, row burst_readback
   * - S4
     - README allowed a 1 us reset after a large pulse, and an endless wait for
       HELD, which never rose.
     - serious
     - RST 2 us or more; RST if HELD stays low 10 us after DISC.
     - read at the next review
