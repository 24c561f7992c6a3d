Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working cases by hand (R1 to R8). A second reading of the plan added four cases (C1 to C4). Each case is listed with its severity, the fix or the reason for none, the bench or test that covers it, and its result at this step with the run that made it. "sign-off run" means ``signoff run signoff/newpeak.toml`` as CI runs it; its figures are from the schematic (no block is drawn yet).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - Shaper noise far over its share: with Cd = 10 pF the shaper gives 130 to 160 e.
     - high
     - Cd 20 pF, Sallen-Key ground capacitors 30 pF, divider resistors of a few kohm, and most of the gain in the first section (K = 3.0 and 1.68), so the second section's noise counts less. Cd stays at 20 pF because the CSA's output stage must drive it within the power budget.
     - ``enc`` prints the split by block at every corner. Open: at tt the first section gives 104 e, the second 83 e, the reference buffer 60 e and the differentiator 25 e (sign-off run), above the 60 e share.
   * - R2
     - CSA DC window: cascodes leave saturation on large pulses at the slow and hot corners.
     - high
     - The kit's input Vsg is 0.55 to 0.88 V, not 0.30 to 0.58 V, so CSAO rests at 0.77 to 1.31 V; the follower buffer of the first cut could not hold the window. The buffer became a second gain stage inside the loop, so the high-impedance node moves only by CSAO/A2.
     - ``csa_pulse`` prints the saturation margins at rest, at 50 fC and at the strobe's return; ``linearity`` at every corner. csa_pulse margins were positive at all four corners at rest, at 50 fC and at the strobe's return in the runs of the CSA's second cut, before the Rf shield was added; csa_pulse has not been rerun since. INL is 0.16 to 0.47 % at all corners (sign-off run).
   * - R3
     - Sallen-Key 1 loads the differentiator: the peak falls 4 to 9 % below the CR-RC^4 factor.
     - medium
     - CR and the first section solved as one third-order network with coincident poles (``model/shaper_network.py``).
     - ``pulse`` prints the measured peak factor and gain at every corner. Peak factor 0.187 to 0.200 over the corners against 0.195 ideal (pulse); the remaining spread comes from the amplifiers' bandwidth, not from the network.
   * - R4
     - Peaking time over 1.3 us at ss_cold; the temperature crossings of the resistor and capacitor corners span more than the row allows.
     - high
     - 4 tau = 0.84 us leaves room for the amplifiers' delay; the crossing runs are a step of their own.
     - ``pulse`` at every corner. Open: 1.40 us at ss_cold, 0.80 us at ss_hot (sign-off run); the crossings are not run yet.
   * - R5
     - Sallen-Key amplifier inputs below an nfet pair's range at low VREF.
     - medium
     - VREF from the bias block (1.0 to 1.2 V), nfet_01v8_lvt input pair.
     - ``ota`` prints the gain at 0.75 V common mode and at both output ends; ``linearity``. The first cut of the OTA kept 98 and 102 dB at 0.75 V common mode at tt and ss_cold in its own bench (ota); the second cut was not rerun at that point. INL is met at every corner (sign-off run).
   * - R6
     - Burst rows measure Cu/Cf, not the charge gain.
     - high
     - The channel bench divides by n Cu V(TEST_STEP) with Cu from a replica capacitor at the corner, measured in the same transient.
     - ``channel`` against ``pulse`` at ss_cold and ss_hot. Met: at ss_cold the burst slope is 8.36 mV/fC against 8.37 to 8.40 from the pulse bench, at ss_hot 11.22 against 11.16 to 11.23 (sign-off run).
   * - R7
     - Fold-node sink and bias noise missing from the budget.
     - high
     - Sink and load gates filtered by large res_xhigh_po and MIM capacitors; the enc bench adds the noise of every res_xhigh_po body.
     - ``enc`` split by block; ``tests/test_enc_twins.py`` checks that every res_xhigh_po body has its noise source. The CSA's share is 153 e at tt with 125 e from the input device; the bias block's share fell from 1242 e (first cut) to 27 e (sign-off run).
   * - R8
     - Injection accuracy sensitive to SEL coupling; only extraction shows it.
     - medium
     - SEL pairs routed away from IN in the drawn core.
     - Not run: the core is not drawn yet (listed in ``signoff/pending``).
   * - C1
     - The 50 Mohm Rf is a distributed RC line: its substrate capacitance delays the feedback, CSAO's decay is no exponential and the pole-zero cancellation fails; its noise is larger than a lumped 4kT/R.
     - high
     - Rf is netlisted as 20 segments, so the kit's lumped body capacitances spread along it, with one noise source per segment. A stepped driven shield under Rf (each segment's well tapped from a divider on CSAO) makes the line look resistive to the signal. The shield cannot lower the line's thermal noise, which the enc bench shows.
     - ``pulse`` (peak factor, undershoot) and ``enc`` (enc_rf_e). Held for the plan: with the segments, Rf gave 115 to 119 e at tt against 76 e lumped, and 5.3 % overshoot; with the shield CSAO decays within 1 % of an exponential and Rf stays near 112 e (pulse and enc at tt).
   * - C2
     - The enc bench leaves out the thermal noise of every kit resistor but Rf.
     - medium
     - Partly wrong: res_high_po makes its own 4kT/R in .noise (``tests/test_noise_bench.py`` shows it within 2 % at 27 and 85 C). The res_xhigh_po bodies (Rf, Rpz, the sink filter) are silent and each has a noise twin with the kit's temperature coefficient.
     - ``tests/test_noise_bench.py``, ``tests/test_enc_twins.py``: pass.
   * - C3
     - OUT has no specified load, so the last amplifier may ring on the tester's pad and probe.
     - medium
     - OUT's load range is 0.5 pF (on-chip next stage) to 20 pF (pad and probe).
     - ``loops`` runs the second section at both ends; ``pulse`` judges gain and peaking time at both ends; ``linearity``, ``channel`` and ``enc`` run at 20 pF. Met at every corner in loops (least 67 deg with the pad at ff_hot); gain and peaking at both ends in pulse.
   * - C4
     - No analog configuration, so CI would never check the drawn CSA.
     - medium
     - A configuration of kind analog for the drawn core (DRC, LVS, extracted enc, gain, inject and csa_stability at all four corners) comes with the drawn core.
     - Not built yet (listed in ``signoff/pending``).
