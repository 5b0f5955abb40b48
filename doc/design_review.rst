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
