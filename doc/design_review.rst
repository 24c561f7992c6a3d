Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working cases by hand (R1 to R8). A second reading of the plan added four cases (C1 to C4). The first whole channel was reviewed by reading and running it (D1 to D12), and one more reviewer with no part in the plan checked its revised budgets by hand (B1 to B5). The changes made to the architecture after that (Rpz on res_high_po, two references in np_bias, the drawn core) were reviewed by one reviewer who had only the specification and the changed plan (E1 onwards). The corners, the drawn core and the model were then reviewed by reading and running the landed project (F1 to F9, G1 to G6, L1 to L5, N1, N2), its revised budget by one more reviewer by hand (H1 to H5), and the changed plan of the step that followed (the shaper's gain split and the CSA's secondary devices) by one reviewer who had only the specification and that plan, by hand and with small numeric solves (J1 to J9). Each case is listed with its severity, the fix or the reason for none, the bench or test that covers it, and its result at this step with the run that made it. "sign-off run" means ``signoff run signoff/newpeak.toml`` (and ``signoff/np_csa.toml`` for the drawn core) as ``.ci/run`` ran it on a clean clone of 77256f6 on 2026-12-23 (UTC); its channel figures simulate the drawn CSA core extracted from its layout, with np_bias, np_ota and np_shaper as schematic netlists. From F1 on, "sign-off run" means the same two runs of ``.ci/run`` on a clean clone of 3815747 on 2026-12-23 (UTC), both ending SIGNOFF PASS. The ENC step that landed was then reviewed by reading and running it (P1 to P7, V1 to V6, N3 to N6), its changed budget by one reviewer by hand with single-device runs of the kit's models (Q1 to Q5), and the changed plan of the headroom and area step by one reviewer who had no part in it and had only the specification and that plan, with small decks of the kit's models and no project netlist (K1 to K6). From P1 on, "sign-off run" means the two runs of ``.ci/run`` on a clean clone of 655ceb2 on 2026-12-23 (UTC) with an empty HOME, both ending SIGNOFF PASS; "scratch copy" means a copy of the checkout with one line changed, run with ``signoff sim`` and then thrown away.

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
     - ``enc`` prints the split by block and by band at every corner. Open: at tt the first section gives 107 e, the second 88 e, the reference buffer 61 e and the differentiator 25 e (sign-off run), above the 60 e share; doc/failures/shaper-noise.md has four recorded attempts and the analysis.
   * - R2
     - CSA DC window: cascodes leave saturation on large pulses at the slow and hot corners.
     - high
     - The kit's input Vsg is 0.55 to 0.88 V, not 0.30 to 0.58 V, so CSAO rests at 0.77 to 1.31 V; the follower buffer of the first cut could not hold the window. The buffer became a second gain stage inside the loop, so the high-impedance node moves only by CSAO/A2.
     - ``csa_pulse`` prints the saturation margins at rest, at 50 fC and at the strobe's return; ``linearity`` at every corner. csa_pulse (schematic CSA, ``make crossings``): least margins 152, 91, 104 and 17 mV at tt, ss_cold, ss_hot and ff_hot; at the crossing ss 1.7 V -20 C with res and cap low the second stage leaves saturation by 85 mV at 50 fC (listed in ``signoff/pending``). INL is 0.10 to 0.32 % at all corners (sign-off run).
   * - R3
     - Sallen-Key 1 loads the differentiator: the peak falls 4 to 9 % below the CR-RC^4 factor.
     - medium
     - CR and the first section solved as one third-order network with coincident poles (``model/shaper_network.py``).
     - ``pulse`` prints the measured peak factor and gain at every corner. Peak factor 0.187 to 0.200 over the corners against 0.195 ideal (pulse); the remaining spread comes from the amplifiers' bandwidth, not from the network.
   * - R4
     - Peaking time over 1.3 us at ss_cold; the temperature crossings of the resistor and capacitor corners span more than the row allows.
     - high
     - The amplifiers' gain-bandwidth tracks 1/(R C) (D1), and tau was re-centred at 176 ns (4 tau = 0.70 us) on the transistor runs.
     - ``pulse`` at every corner: met, 0.789 us (ss_hot) to 1.233 us (ss_cold) (sign-off run). Crossings (doc/crossings.md): 1.235 us at ff 1.9 V -20 C with res and cap high, 1.071 us at ff 1.7 V 85 C, and 0.735 us at ss 1.7 V -20 C with res and cap low, below the row (listed in ``signoff/pending``).
   * - R5
     - Sallen-Key amplifier inputs below an nfet pair's range at low VREF.
     - medium
     - VREF from the bias block (1.0 to 1.2 V), nfet_01v8_lvt input pair.
     - ``ota`` prints the gain at VREF - 0.36 V: 72.7 to 81.2 dB at the four corners and the three crossings (doc/crossings.md); INL is met at every corner, 0.25 % at ss_hot (sign-off run).
   * - R6
     - Burst rows measure Cu/Cf, not the charge gain.
     - high
     - The channel bench divides by n Cu V(TEST_STEP) with Cu from a replica capacitor at the corner, measured in the same transient.
     - ``channel`` against ``pulse``. Met: at ss_cold the burst slope is 8.58 mV/fC against 8.63 to 8.67 from the pulse bench, at ss_hot 11.45 against 11.27 to 11.37 (sign-off run).
   * - R7
     - Fold-node sink and bias noise missing from the budget.
     - high
     - Sink and load gates filtered by large res_xhigh_po and MIM capacitors; the enc bench adds the noise of every res_xhigh_po body.
     - ``enc`` split by block; ``tests/test_enc_twins.py`` checks that every res_xhigh_po body has its noise twin and catches a removed one. The CSA's share is 161 e at tt and 207 e at ss_hot, the bias block's 16 e (sign-off run).
   * - R8
     - Injection accuracy sensitive to SEL coupling; only extraction shows it.
     - medium
     - SEL pairs routed away from IN in the drawn core.
     - ``csa_inject`` on the extracted core alone (``signoff/np_csa.toml``): met, 0.83 % at tt to 1.79 % at ss_cold; the extraction holds no capacitance from any SEL line or its complement to IN (doc/failures/csa-inject-extracted.md). ``inject`` on the channel: 0.93 to 1.82 % (sign-off run).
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
     - ``loops`` runs the second section at both ends; ``pulse`` judges gain and peaking time at both ends; ``linearity``, ``channel`` and ``enc`` run at 20 pF. Met at every corner in loops (least 78.6 deg, second section with the pad at ff_hot) and in pulse (sign-off run).
   * - C4
     - No analog configuration, so CI would never check the drawn CSA.
     - medium
     - ``signoff/np_csa.toml`` of kind analog judges the drawn core: DRC in the kit's KLayout deck and Magic's rules, LVS, capacitance extraction and csa_inject at the four corners; the channel's rows in ``signoff/newpeak.toml`` simulate the same extracted core.
     - np_csa: SIGNOFF PASS (DRC zero in both decks, LVS match, csa_inject met, the planted layout fault caught by LVS) (sign-off run).
   * - D1
     - Shaper amplifiers too slow: 255 ns of added delay at every corner, 84 ns more at ss_cold; peaking 1.40 us at ss_cold.
     - high
     - Tracking reference in np_bias (weak-inversion lvt beta multiplier on res_high_po, current about T/R) for the amplifiers' weak-inversion pairs with MIM Miller capacitors, so their gain-bandwidth follows 1/(R C); VBN takes two thirds of its unit from it and a third from the CSA's reference (x0.807 at ss_cold against the passives' x0.808); tau re-centred at 176 ns.
     - ``pulse``: peaking met at every corner, 0.789 (ss_hot) to 1.233 us (ss_cold) (sign-off run); the passives alone give 0.570 to 0.916 us (``make shaper-ideal``, doc/failures/shaper-amplifier-bandwidth.md).
   * - D2
     - Gain window: Cf's own spread leaves +-1.3 %; the amplifiers add -2 % at ss_cold.
     - high
     - Amplifier delay now a fixed share of the pulse (D1), first-section gain 3.07 for a typical 9.85 mV/fC; Cf and the units sized so that their drawn plate edges bring them to 100 fF and 25 fF.
     - ``pulse``: met, 9.85 to 9.91 at tt, 8.63 at ss_cold, 11.37 at ss_hot; ``channel`` 8.58 to 11.45 (sign-off run). The margins are 1.5 % and 0.4 % (burst at ss_hot).
   * - D3
     - Reference buffer: VREFB dips 17 to 26 mV after 10 fC and rings; 39 deg at ss_cold.
     - high
     - np_ota's output source three times wider (17 uA, about 0.4 mS against the 4.6 kohm of returns).
     - ``loops``: least margin 78.6 deg (ff_hot), the buffer 105 to 111 deg (sign-off run). VREFB after 10 fC: 2.89, 3.27, 3.00 and 3.02 mV at tt, ss_cold, ss_hot and ff_hot, a 20 ns spike with no ringing (local copy of the pulse bench, schematic); the plan's 3 mV stays open in ``signoff/pending``.
   * - D4
     - ENC: the shaper gives 146 e at tt against its 60 e share.
     - high
     - Shaper capacitors, dividers and the class AB sink tried (four recorded attempts); the CSA got a reference of its own (B3). The enc bench prints its split by band.
     - ``enc``: open, 259.7 e at tt, 241.6 at ss_cold, 293.4 at ss_hot, 289.8 at ff_hot on the extracted CSA (sign-off run); analysis in doc/failures/shaper-noise.md and ``signoff/pending``.
   * - D5
     - .nodeset makes the false operating point of mismatch sample 3.
     - high
     - Every .nodeset removed. Rpz moved to res_high_po, whose model has no second DC solution (doc/failures/shaper-rpz-false-op.md). ``powerup`` ramps the supply from 0 V in 1 us and 1 ms, and two rows of the project hold OUT and CSAO at rest.
     - ``powerup``: met at every corner and crossing (OUT 1.04 to 1.13 V, CSAO 0.75 to 1.30 V); gain_mismatch and inject_mismatch give a value on all 16 samples and are met (sign-off run).
   * - D6
     - Phase margin reads only the first 0 dB crossing; no gain margin.
     - medium
     - ``bench/measure.py`` judges every fall of abs(T) through 1 and every critical crossing; loops and csa_loop print gain margin. The CSA loop's margins are read as the angle to -1 at each crossing, since the replica of the drawn feedback network sets T's phase where abs(T) is large (doc/failures/csa-loop-replica-phase.md).
     - ``tests/test_measure.py`` (a loop that crosses twice, both orders, a replica error) and ``tests/test_post.py``: pass. Least gain margin 4.2 dB (loops, ss_cold) and 12.4 dB (csa_loop, ss_cold, 1 pF) (sign-off run).
   * - D7
     - Benches with ideal stand-ins or no next stage; no wire loads on np_bias and np_ota.
     - medium
     - ``ota`` and ``startup`` run on np_bias with the shaper's kit R and C and their real loads, loops opened by double injection; estimated wire loads on np_bias and np_ota. The CSA is drawn, so its extraction replaces its estimates.
     - ``startup``: met, 7.89 to 12.54 uA for both references from both ramps (sign-off run); ``ota`` at the seven corners and crossings in doc/crossings.md.
   * - D8
     - ngspice drops res_xhigh_po's temperature coefficient.
     - medium
     - Written in the README (Limits of the simulation) with a hand analysis, and listed in ``signoff/pending``.
     - An operating-point run of one 2.5 Mohm segment against a plain resistor with the kit's coefficients: 2.5002 Mohm at -20, 27 and 85 C against 2.79, 2.49 and 2.15 Mohm. The analysis finds no row's figure that moves; Rpz on res_high_po would leave a pole-zero tail of 2.3 to 3.5 % of the peak on silicon.
   * - D9
     - Tests that cannot fail; figures without a known answer; worsts picked inside decks.
     - medium
     - A twin removed must be caught; known-answer tests for enc, inject, channel, the peak factor, power, loops, csa_loop and csa_inject; every worst moved into ``bench/post.py`` and tested in both orders.
     - ``make test``: 105 passed.
   * - D10
     - Stale or unnamed figures.
     - low
     - Each failure note names its bench and says which figures were rerun; the README's and this table's figures come from the sign-off run named above.
     - Read note by note; figures from earlier netlists are marked so in their notes.
   * - D11
     - Small netlist and grouping slips (XRSN as bench, xrout, unexplained loads, unused ports).
     - low
     - XRSN counts as the buffer's; the xrout entry is gone and a test checks that every group prefix names an instance; the shaper's wire loads have their reasons; np_csa's estimated loads are gone with the drawing; np_channel says why VBPC and VBNC are not used by np_csa.
     - ``tests/test_post.py``: pass.
   * - D12
     - ``make channel`` ends in a make error.
     - low
     - The README says that it exits non-zero while a row it runs is missed.
     - README, Results and Set-up.
   * - B1
     - Gain centring: Cf alone puts the typical gain in 9.73 to 9.96 mV/fC.
     - high
     - Typical gain aimed at 9.85 mV/fC; active parts and extraction within +-1.1 %.
     - ``pulse`` at tt: 9.85 to 9.91 mV/fC on the extracted CSA (sign-off run).
   * - B2
     - A 26 MHz first section cannot be powered.
     - high
     - Gain-bandwidth that tracks 1/(R C) instead (D1).
     - See D1; power 1.272 mW at tt (sign-off run).
   * - B3
     - One bias cannot serve the CSA and the tracking amplifiers.
     - high
     - The CSA's own reference, I = Vgs/Rc of an lvt nfet on res_high_po: 0.88, 1.10 and 1.10 of tt at ss_cold, ss_hot and ff_hot (doc/failures/bias-csa-reference.md).
     - ``enc``: the CSA's share is 134 e at ss_cold (189 e before) but 207 e at ss_hot (sign-off run); a law that rises more with heat is the next step (open with enc).
   * - B4
     - SK2's inputs leave their range at 50 fC at ss_hot.
     - medium
     - np_ota's range to VREF - 0.36 V; linearity at ss_hot.
     - ``ota``: 72.7 to 81.2 dB at VREF - 0.36 V at every corner and crossing (doc/crossings.md); INL 0.25 % at ss_hot (sign-off run).
   * - B5
     - The pad pole does not track: 53 deg at ss_hot.
     - medium
     - The stronger output stage of D3 keeps the pad pole out.
     - ``loops`` with the 20 pF pad: 78.6 deg or more at every corner (sign-off run); ``ota`` pad margin in doc/crossings.md.
   * - E1
     - ENC misses its row at tt and the hot corners (259.7 e at tt, 293.4 e at ss_hot): series noise grows as the square root of T over the peaking time, 23 % from ss_cold to ss_hot, and the peaking window leaves no room to lengthen tau.
     - high
     - None within this architecture and the power row; an ENC budget by term at ss_hot, then current moved from the amplifiers to the input device or less capacitance on IN.
     - ``enc`` at the four corners on the extracted CSA: open (sign-off run), listed in ``signoff/pending``.
   * - E2
     - The start-up pull-ups (pfet_01v8, W = 0.42, L = 20) stop ngspice under the kit's binned ss section (Pclm not positive) at -20, 27 and 85 C.
     - high
     - L = 16 for both (the sign-off's continuous models accepted L = 20 as well).
     - ``startup`` at the four corners: met, 7.89 to 12.54 uA; the reviewer's model-check decks pass with L = 16 under the binned ss section (doc/failures/bias-tracking-reference.md).
   * - E3
     - The tracking core's start-up senses VBN, which the CSA reference feeds by a third: with the core forced off at tt, VBN held 0.71 V, the kick stayed off and the core stayed dead for 500 us (VREF 0.11 V).
     - medium
     - The start-up senses a 0.5 uA copy of the core's own current.
     - ``make bias-dead-start`` (tests/cases/bias_dead_core.spice): from the forced state the core starts within 20 ns at tt, ss and ff; the same deck on the former netlist reports the core dead and exits non-zero.
   * - E4
     - Rpz (res_high_po) and Rf (res_xhigh_po) have temperature coefficients about 3e-3 /K apart, which ngspice hides by holding Rf at 25 C: at 85 C Rf Cf is 4.31 us against Rpz Cd 5.14 us, a tail of about -3.7 % of the peak (hand), -2.05 % at 3 us in an ideal-block run; +1.7 % at -20 C. The netlist's comment claimed under 1 %.
     - medium
     - Rpz stays on res_high_po, whose model has no second DC solution; the comment now gives the silicon figure, and the README's limits carry the hand analysis. No binding row moves; the undershoot stretch row does.
     - README, Limits of the simulation; ``signoff/pending`` (res_xhigh_po_tempco). Open.
   * - E5
     - The drawn unit is 23.26 fF by the kit's equation plus 1.30 fF of plate edge, -1.8 % of 25 fF at tt, and its fixed edge weighs differently at the cap corners.
     - low
     - None: the benches compare each code with n Cu V(TEST_STEP), Cu from a replica at the corner, and the wiring adds 0.3 to 0.6 fF a unit in the extraction.
     - ``csa_inject`` on the extracted core: 0.83 % at tt to 1.79 % at ss_cold; ``inject`` 0.93 to 1.82 % (sign-off run).
   * - F1
     - ENC with the on-chip load (0.5 pF on OUT) was 479 e at tt: the enc bench fixed OUT at 20 pF, and the second section and reference buffer peaked near 63 to 80 MHz.
     - high
     - The enc bench runs both ends of OUT's load range (20 pF, then 0.5 pF) and its figure is the worse; the split by block and band is printed for both. The model's decks follow the same two loads.
     - ``enc`` and ``model`` at every corner; ``tests/test_post.py`` (the worse load in both orders, a missing file at either load). Met: enc_e 202.9 e (tt), 184.1 (ss_cold), 231.6 (ss_hot), 226.3 (ff_hot), the worse load being 0.5 pF at each, 0.2 e or less above 20 pF (sign-off run).
   * - F2
     - The shaper's loops kept 5.4 to 12.7 dB of gain margin near 60 to 80 MHz; shaper_stability judged phase margin only.
     - high
     - The class AB sink chain of np_ota is replaced by a sink driven from the Miller node through 2 pF; each amplifier is compensated for its own load; the loops bench runs every loop at 0.5 pF and 20 pF, and the project's row shaper_gain_margin holds the least gain margin at 10 dB.
     - ``loops`` at every corner: least phase margin 61.8 deg (ff_hot) and least gain margin 15.8 dB (ss_hot) over every loop at both loads, met (sign-off run). Broken once on a scratch copy at tt: the first section's Miller capacitor at 15 um in place of 35.2 um gave 6.5 dB (shaper_gain_margin missed) and 21.0 deg; the buffer's at 25 um gave 34.8 deg (shaper_stability missed). OUT's density at 60 and 65 MHz (0.5 pF, tt) fell from 71 nV/rtHz to 0.95 and 0.83 nV/rtHz (doc/failures/ota-class-ab-noise.md).
   * - F3
     - The second section's noise lay above 2 MHz (79 of its 87 e at tt), unfiltered up to its closed-loop bandwidth.
     - high
     - The second section runs at unity gain with a 28 pF Miller capacitor (crossing near 2 MHz, tracking R C), and OUT holds a 51 pF on-chip capacitor, so OUT's noise above the loop's crossing, about kT/C of what OUT holds, stays small at 0.5 pF (doc/failures/shaper-output-kt-c.md).
     - ``enc``, enc_sk2_high_pad_e and enc_sk2_high_chip_e: 11.6 to 13.2 e at 20 pF and 14.1 to 16.2 e at 0.5 pF (tt 15.2, ss_hot 15.4, ff_hot 16.2) against the plan's 15 e: listed in ``signoff/pending`` (sk2_high_band). The whole second section gives 20.6 to 22.4 e (sign-off run).
   * - F4
     - The first section's noise gain: K1 = 3.07 with R1 C1 = 1.56 tau gave an excess of about 3.4 in band.
     - high
     - CR and first section re-solved as one network (model/shaper_network.py) with Rd Cd = 2.8 tau, so the passive network has a gain of 2.52 and K1 is 1.93; the amplifier's excess is 1.45 in band and is divided by the network's gain.
     - ``enc``, enc_sk1_e: 31.1 to 33.3 e at the four corners against the 40 e aim (sign-off run).
   * - F5
     - The reference buffer's noise reached OUT through (1 - K1) K2 = 3.5: 57 e in band at tt.
     - medium
     - (K1 - 1) K2 is now 0.93; the divider return is 10 kohm.
     - ``enc``, enc_buffer_e: 13.3 to 15.1 e against the 20 e aim (sign-off run).
   * - F6
     - Fold sink 98 e and branch 64 e at ss_hot.
     - high
     - The mirror diode closes through an nfet follower, so the fold node sits 0.5 to 0.6 V below VDD and the sink takes 0.6 V of degeneration; the branch runs at 11 uA; the sink's reference follows VBN, so the input current rises 16 % at ss_hot.
     - Sink and branch 96.6 e at ss_hot after the first change against the aim of 70 e (doc/failures/csa-sink-headroom.md, eight attempts); CSA share 188.4 e at ss_hot on the former shaper, with the input device at 163.5 e (doc/failures/csa-hot-current.md); 179.1 e at ss_hot in the sign-off run.. Open as a plan target in ``signoff/pending`` (csa_secondary_noise); the shaper, at about 38 e against its 55 e share, takes the difference, and the enc row is met.
   * - F7
     - The Rf line's noise (114 e drawn against 68.7 e lumped at tt) is a floor at the kit's narrowest res_xhigh_po.
     - information
     - None; the budget carries it.
     - ``enc``, enc_rf_e: 101.5 to 123.6 e (sign-off run).
   * - F8
     - Reachable ENC about 199 e at tt and 231 e at ss_hot within today's power, by structure (F3 to F6), not by current.
     - analysis
     - Followed: the shaper's structure changed and the amplifiers kept about their current.
     - ``enc``: 202.9 e at tt, 184.1 e at ss_cold, 231.6 e at ss_hot, 226.3 e at ff_hot at the worse load, with 1.294 mW at tt (sign-off run); the shaper's groups give 40 to 44 e.
   * - F9
     - The input pfet's source is VDD: supply noise reaches IN, about 80 e per nV/rtHz.
     - medium
     - The enc bench prints the sensitivity from the share of its 0.5 ohm supply resistor, at both loads; the datasheet states what the supply must meet.
     - ``enc``, vdd_sensitivity_e_per_nv: 68.1 to 86.7 e per nV/rtHz (sign-off run); the datasheet states the supply's limit.
   * - G1
     - model_agreement cannot fail: the model takes the input device's densities and the other devices' noise from .noise runs, and gm only prints.
     - high
     - Belongs to the next step (the model from its equations). In this step the model's decks run both loads.
     - Open for the next step. ``model``: 0.87 % at tt and 1.11 % or less at every corner at the worse load (sign-off run), still against the .noise of its blocks.
   * - G2
     - The model's planted fault never reaches the model.
     - medium
     - Belongs to the next step.
     - Open for the next step.
   * - G3
     - The start-up row averaged away an oscillating CSA reference (77 uA peak to peak with xcc at 14 x 14 um); its loop had no stability figure.
     - high
     - np_bias keeps its devices in np_bias_net with each reference's loop node in two halves; bench/bias_loop.spice opens both references' loops (Middlebrook) with the channel on the bias lines at both OUT loads; the startup bench prints each reference's ripple; rows bias_stability (60 deg), bias_gain_margin (10 dB) and reference_ripple (0.5 uA). The tracking reference's K went from 8 to 16 for its gain margin (doc/failures/bias-tracking-loop-gain.md). Planted fault tests/faults/bias_reference_capacitor.patch (xcc 14 x 14 um).
     - ``bias_loop`` and ``startup`` at every corner: phase margin 73.4 deg or more, gain margin 10.4 dB or more (ss_cold), ripple 0.019 uA or less (sign-off run). On a patched copy at tt the startup row stayed met at 15.8 uA while reference_ripple read 76.1 uA and bias_stability -32.8 deg; the fault is caught in the sign-off run.
   * - G4
     - The power bench passed a dead bias.
     - low
     - The power bench gives no figure unless OUT, CSAO and both reference currents rest in their windows, and prints each block's current.
     - ``power`` at tt and ``tests/test_post.py`` (a dead bias, CSAO at a rail, a missing column fail): met, 1.294 mW at tt with CSAO, OUT and both reference currents in their windows; CSA 468 uA, shaper 218 uA, bias 32 uA (sign-off run).
   * - G5
     - The long sweeps rerun block benches at every point.
     - low
     - Belongs to the next step (sweeps as model runs with a few transistor points).
     - Open for the next step; ``make model-sweeps`` was rerun on this step's netlists.
   * - G6
     - tests/test_model.py asserts a committed CSV.
     - low
     - Belongs to the next step.
     - Open for the next step.
   * - H1
     - F4's recipe at K1 near 3 broke the gain split; the low-excess network needed K2 below 1.
     - high
     - K1 is free: the network's gain of 2.52 (long Rd Cd) carries the gain, K1 = 1.93, K2 = 1; (K1 - 1) K2 = 0.93.
     - ``pulse``: gain 8.67 (ss_cold) to 11.26 mV/fC (ss_hot), 9.73 to 9.81 at tt; the burst 8.61 to 11.36 (sign-off run).
   * - H2
     - A pole at OUT or a 2.5 MHz last section collided with peaking, gain and slew.
     - high
     - Unity-gain last section with a 30 uA output stage; VREF raised to 1.19 to 1.31 V for its inputs; no pole formed with the load.
     - ``pulse``, ``linearity``: peaking 0.787 to 1.234 us, INL 0.15 to 0.36 %, undershoot after 50 fC 0 to 1.19 % (sign-off run).
   * - H3
     - One compensation served three loads; the buffer kept 4.2 to 5.4 dB.
     - high
     - Each np_ota instance sets its own Miller capacitor, nulling resistor, tail units, sink fingers and pair width.
     - ``loops``: see F2.
   * - H4
     - The sink's 4kT/R floor is about 59 e at 0.95 V of headroom; 50 e is out of reach in the folded cascode.
     - high
     - Budget 70 e; more degeneration voltage through the follower-closed mirror.
     - See F6: missed, listed in ``signoff/pending``.
   * - H5
     - 4 % of margin at ss_hot; a CSA current rising with heat is worth 8 to 10 e.
     - medium
     - The sink's reference follows VBN (T/R): 16 % more input current at ss_hot, power at tt unchanged.
     - ``enc``: 6.4 e saved at ss_hot on the former shaper (doc/failures/csa-hot-current.md); ENC at ss_hot 231.6 e against the 240 e aim, 7.6 % under the row (sign-off run).
   * - L1 to L5
     - The drawn core: supplies as signal tracks, plate edges counted twice, no common centroid, a general placer and router, the input device and floor plan.
     - high to medium
     - Belong to the next step (the core redrawn by a script for this core alone). In this step the layout script was rerun on the changed netlist.
     - Open for the next step. ``signoff run signoff/np_csa.toml``: SIGNOFF PASS (DRC, LVS, extraction, csa_inject 0.96 to 1.75 %, the layout fault) in the sign-off run.
   * - N1
     - ``make channel`` failed on a fresh clone: it did not build the drawn core it simulates.
     - high
     - ``make channel`` depends on the merged extraction, built from the drawn core.
     - ``make channel`` on a fresh clone at tt: it drew, extracted and merged the core, then ran pulse and enc (exit non-zero only for a missed row).
   * - N2
     - The datasheet's generator line named a local run folder.
     - low
     - Belongs to the next step; this step's datasheet was generated inside the clean clone with the relative folder build/signoff/newpeak.
     - Open for the next step.
   * - J1
     - With Cd of 40 to 80 pF a 50 fC step draws 280 to 370 uA from CSAO at the edge.
     - high
     - Cd 40 pF with the network at half its admittance (doc/failures/csa-loop-shaper-load.md): 80 pF also made a doublet in the CSA's loop (57.3 deg at ss_hot, 53.0 deg at ff_hot with 10 pF).
     - ``linearity`` and ``csa_loop`` at every corner: INL 0.15 to 0.36 %; csa_stability 64.0 deg or more (sign-off run).
   * - J2
     - SK1 sized for least excess made R2 large and noisy.
     - high
     - SK1 sized within the network's solve for least total noise (R1 C1 = 0.47 tau).
     - ``enc``, enc_sk1_e: see F4.
   * - J3
     - The reference buffer's path is about 30 e per 10 nV/rtHz with Rd and RB1 on VREFB.
     - high
     - (K1 - 1) is 0.93 instead of 4.1, since the gain sits in the passive network.
     - ``enc``, enc_buffer_e: see F5.
   * - J4
     - The CSA's secondary devices cannot reach 70 e within the fold node's headroom.
     - high
     - Confirmed by the attempts; the shaper's margin takes the difference.
     - See F6.
   * - J5
     - An isolation resistor at OUT makes noise that 0.5 pF barely filters.
     - medium
     - No isolation resistor; a 51 pF on-chip capacitor at OUT.
     - ``enc`` at 0.5 pF: see F3.
   * - J6
     - Delays that do not track R C push peaking at ss_cold with 20 pF toward 1.3 us.
     - medium
     - Tau 211 ns, centred on the transistor runs at both loads.
     - ``pulse``: peaking 0.787 (ss_hot) to 1.234 us (ss_cold), both loads within 2 ns at each corner (sign-off run)
   * - J7
     - The gain window has about 1 % left after Cf's corners.
     - medium
     - K1 centres the gain between ss_cold and ss_hot; the CSA's step moves x1.33 to x1.36 over them against the row's 1.353.
     - ``pulse``: see H1.
   * - J8
     - SK2's nfet pair at OUT's lowest level leaves its tail 0.04 to 0.10 V.
     - medium
     - VREF 1.19 to 1.31 V and a pair three times wider in SK2.
     - ``linearity`` at every corner: see H2.
   * - J9
     - The budget's rows exceeded its totals; the 180 e stretch is out of reach (input, Rf and leakage alone give 186 e at tt).
     - low
     - Totals are now measured, not summed.
     - ``enc``: the enc_stretch row stays missed (202.9 e at tt).
   * - P1 (shaper)
     - XA2's tail leaves saturation at ss_hot after 50 fC, and np_shaper's comment says it keeps its headroom.
     - high
     - np_ota on a tail of W/L 8 a unit (Vdsat 0.09 to 0.13 V) with no cascodes; the headroom bench judges every np_ota device. The CSA's follower sink is the CSA's own case.
     - ``headroom`` (row, 50 mV): np_ota's least margin after 50 fC 86 mV (XA2's tail, ss_hot), 116 mV at ff_hot, 155 mV at ss_cold, 163 mV at tt; the row is met at every corner (sign-off run).
   * - P2
     - np_ota's cascode bias XMPC is in triode at rest in every instance.
     - high
     - No riding cascodes: nfet_01v8_lvt pairs under a pfet_01v8_lvt mirror of W 5 L 2 at 0.5 uA a square, the Miller node's rest set per instance (doc/failures/ota-miller-node-swing.md).
     - ``headroom``: every np_ota device keeps 221 mV or more at rest at every corner and both loads; headroom_weak (100 mV) met at every corner, least 145.7 mV (sign-off run).
   * - P3
     - VREFB moves 6.1 to 7.2 mV after 10 fC against the plan's 3 mV.
     - medium
     - Rd doubled with Cd at 20 pF, and split with 5 pF at its middle, so X's edge reaches VREFB below the buffer's crossing (doc/failures/shaper-vrefb-edge.md).
     - ``pulse`` prints the move: 1.34 (tt), 0.97 (ss_cold), 1.80 (ss_hot), 1.83 mV (ff_hot) after 10 fC, 5.0 to 10.2 mV after 50 fC (sign-off run); the plan's 3 mV at 10 fC is met.
   * - P6 (shaper)
     - The shaper holds 215 pF of MIM, mostly capacitors that buy little.
     - high
     - Cd 20 pF with the first section re-solved, DC filters and the CSA snubber on nfet_01v8 capacitors, OUT's 51 pF replaced by 20 pF; XA2's 28 pF stays.
     - ``make area`` (commit aa0e670): np_shaper's own MIM 100.3 pF (217.5 pF before by the same count), 142.2 pF with its three np_ota; np_shaper 0.096 mm2 of devices. ``enc``: 204.8, 190.5, 232.4 and 226.3 e (sign-off run); ss_cold is 6.4 e over the former 184.1 e (pending enc_step_aim).
   * - Q1
     - OUT rests at VREF + 0.204 (CSAO - VREF), and no fixed level fits a pfet pair.
     - high
     - nfet lvt pairs, no cascode, a load of low Vsg and a low-density tail, as the case proposed; VREF kept (xvp and xvd unchanged), since np_ota's margins hold without the 50 mV at ss_hot.
     - ``headroom``: see P1 and P2.
   * - Q2
     - XA2's 28 pF Miller capacitor must stay.
     - high
     - Kept; XA2's nulling resistor cut to 1.35 kohm for the lighter OUT.
     - ``loops``: the second section keeps 71.2 deg and 37.9 dB or more at both loads and every corner.
   * - Q3
     - Taking COUT out costs the whole 5 e.
     - high
     - An RC outside the loop was tried and gave 205.7 e at tt (doc/failures/shaper-output-rc.md); OUT holds 20 pF inside the loop.
     - ``enc``: 204.8 e (tt), 190.5 (ss_cold), 232.4 (ss_hot), 226.3 e (ff_hot), both loads within 0.3 e; the second section's part above 2 MHz 16.9 to 19.0 e at 0.5 pF (pending sk2_high_band) (sign-off run).
   * - Q4
     - A smaller Cd needs the first section re-solved and moves the CSA's loop.
     - high
     - Cd 20 pF, Rpz, Rd, R1 and R2 doubled, C1 halved, R2 and C2 solved for K1 = 2.02 (model/shaper_network.py); a 14 kohm, 10 pF snubber on CSAO for the CSA's loop (doc/failures/shaper-csa-loop-cd20.md).
     - ``csa_loop``: 64.9 deg and 11.2 dB or more with 1 pF, 67.1 deg and 20.6 dB or more with 10 pF at every corner, after Rz moved to 15 kohm (doc/failures/csa-loop-gain-margin.md); ``pulse``: gain 8.70 to 11.29 mV/fC, peaking 0.795 to 1.228 us (sign-off run).
   * - K4
     - The step's changes add more than 5 e at ss_hot.
     - medium
     - Only the first section doubles its impedance, OUT keeps 20 pF inside the loop, and np_ota's tail bias is filtered (doc/failures/ota-local-tail-noise.md).
     - ``enc`` at ss_hot: 232.4 e against 231.6 e; at ss_cold 190.5 e against 184.1 e, over the plan's 5 e (pending enc_step_aim) (sign-off run).
   * - K5
     - The new OTA's input window has no margin at OUT's lowest level; the tail at W/L 40 is in weak or moderate inversion.
     - low
     - The headroom bench judges the tail by its own inversion; XA2's pair is three times wider.
     - ``headroom``: XA2's tail keeps 86 mV of Vds - Vdsat after 50 fC at ss_hot (sign-off run).
   * - P1 (CSA)
     - The CSA's follower sink xmfs leaves saturation after 50 fC (-66 mV at ss_hot, -24 mV at ss_cold).
     - high
     - The follower sink and the cascode reference run from a local nfet diode at a tenth of VBN's density, fed from VBP, so their Vdsat is near 70 mV; the follower has six fingers (doc/failures/csa-follower-sink-headroom.md).
     - ``headroom``: xmfs keeps 284 (tt), 166 (ss_cold), 210 (ss_hot) and 416 mV (ff_hot) after 50 fC; the CSA's least device is xmsrp, 72.7 mV at ss_hot, and the row is met at every corner and both loads (sign-off run). At the crossing ss 1.7 V -20 C with res and cap low, xm2 leaves saturation by 62 mV after 50 fC (pending crossings).
   * - P4
     - The CSA's other devices give 70 to 89 e against the plan's 70 e; the sink's resistor leads.
     - information
     - No fix within this topology: the fold sink's degeneration makes 4kT I/V with V of at most about 0.6 V, which the fold node's headroom sets.
     - Split of the enc bench's noise summary by device, OUT at 20 pF: the CSA's other devices give 63.0 (ss_cold) to 90.9 e (ss_hot), the input device 111.0 to 152.9 e (sign-off run); pending csa_secondary_noise with eight recorded attempts.
   * - P5
     - Negative charge clips from about 28 fC.
     - minor
     - None: the channel is specified for positive charge, which the datasheet states; the strobe's return (at most 10 fC of the opposite sign) is judged by csa_pulse's strobe state and the inject and function rows.
     - Not rerun at this step. ``csa_pulse`` (schematic, ``make crossings``): the least margin at the strobe's return is 4.3 mV at ff_hot (the node sink xmhz), 15.8 mV at ff 1.7 V 85 C and 73 mV or more at the other corners and crossings; ``inject`` and ``function`` met at every corner (sign-off run).
   * - P6 (CSA)
     - The CSA's gate filters take 71 pF of MIM and 64 res_xhigh_po segments.
     - high
     - Gate filters of 10 Mohm (four segments each) into nfet capacitors to VSS, each sized on its own noise (K2); the drawn core rerun on the changed netlist (doc/failures/csa-layout-filter-capacitors.md).
     - ``make area`` (commit aa0e670): np_csa 1.0 pF of MIM and 18,193 um2 of nfet capacitors; the drawn core 1454 x 137 um, 0.199 mm2 (0.28 mm2 before); the channel with its drawn CSA 0.300 mm2 (0.425 mm2 before by the same count); np_csa DRC clean and LVS match (sign-off run).
   * - P7
     - Two figures for the pole-zero tail on silicon, and the hot one above the stretch row's 3 %.
     - medium
     - One figure from the kit's coefficients of Rf's and Rpz's bodies (``make pole-zero``, model/pole_zero.py), the same in README, the datasheet, signoff/pending and here.
     - Rpz Cd / Rf Cf 0.877 at -20 C and 1.199 at 85 C; tail +3.2 % of the peak at -20 C and -5.6 % at 85 C; the model's undershoot figure 0 % and 2.4 % (ideal amplifiers, netlists of cc0a8f3) reads below the transistors: 1.91 % against 2.55 % at tt with Rf's segments shortened by the hot factor (scratch copies, recorded at 07a1278 on an older CSA netlist). With every res_xhigh_po segment at the kit's R(T), the pulse bench reads 0 % at ss_cold, 2.85 % at ss_hot and 3.14 % at ff_hot: the stretch row's 3 % is missed at ff_hot (scratch runs on the netlists of 655ceb2, doc/failures/pole-zero-hot-undershoot.md).
   * - Q5
     - The 64 gate-filter segments take more area than Rf; their corners are about 100 times lower than needed.
     - medium
     - 10 Mohm per filter (12 segments in all) into nfet capacitors; corners 225 to 580 Hz (cascode gate), 330 Hz (fold sink) and 2 kHz (node sink), each set by its own noise (K2); the area script counts resistor bodies and MOS capacitors.
     - ``make area``: np_csa's resistor bodies 10,793 um2 (Rf's 20 segments most of it); ``tests/test_enc_twins.py`` checks that every res_xhigh_po body has its noise twin.
   * - V1
     - The loop rows judged a copy of the shaper's amplifiers, so a change to np_shaper's lines did not move them.
     - high
     - 0 V probe sources inside np_shaper at each amplifier's output (VPBUF, VPA1, VPA2 with their current twins), driven through alter by bench/loops.spice, which instantiates np_channel.
     - Break on a scratch copy of a2d83a8 (XA1's Miller capacitor cut to 15 um on np_shaper's parameter line), ``loops`` at tt: shaper_stability 21.0 deg and shaper_gain_margin 7.0 dB, both missed; unchanged, 75.3 deg and 25.5 dB (sign-off run).
   * - V2
     - The bias rows passed a dead tracking reference.
     - high
     - Rows reference_csa (2.97 to 3.39 uA) and reference_track (1.90 to 3.29 uA) on each reference's settled current at every corner, each window the four corners' own spread rounded to 0.01 uA; reference_ripple printed only while its reference carries its current; planted fault tests/faults/bias_tracking_reference_ratio.patch.
     - Break on a scratch copy (Rt opened), ``startup`` at tt: reference_track 0.379 uA, missed; reference_ripple has no figure. The planted fault reads 1.278 uA and is caught (faults 5 of 5, sign-off run). Sign-off run: reference_csa 2.974 to 3.389 uA, reference_track 1.908 to 3.284 uA.
   * - V3
     - The power-up rows averaged, at a 1 us step, on several threads.
     - medium
     - One thread, a step of 2 ns or less over the last 5 us; powerup_out and powerup_csao judge the lowest and the highest there, and the new row powerup_ripple (5 mV) their peak to peak.
     - Break on a scratch copy (XA1's Miller capacitor 35.2 to 5 um), ``powerup`` at tt: the run did not end within its time-out (30 min), so every power-up row failed with no figure; the pulse bench on the same copy showed CSAO oscillating 280 mV peak to peak near 0.6 MHz. Sign-off run: peak to peak 0.00001 mV or less.
   * - V4
     - The model's CSA load is an old shaper's.
     - (for the redraw and model step)
     - Belongs to the redraw and model step: the model's loads are to be taken from np_shaper_net.
     - Not built at this step.
   * - V5
     - Tests assert on committed sweep data.
     - (for the redraw and model step)
     - Belongs to the redraw and model step, with G6.
     - Not built at this step.
   * - V6
     - bench/post.py held a stale constant for the shaper's gain.
     - low
     - post.shaper_gain() reads K1 and the network from netlist/np_shaper.spice (model/netlist.py, shaper_network.netlist_design), and checks from np_ota's ports that the second section runs at unity gain.
     - ``tests/test_post.py`` and ``tests/test_netlist.py``; the pulse bench prints shaper_gain 5.09 at tt (sign-off run).
   * - N3
     - README said that ``make channel`` exits non-zero on any missed row.
     - low
     - README: it exits non-zero while a gating row is missed; a stretch row gates nothing.
     - Read in README (Set-up and use).
   * - N4
     - A stray simulator file (bsim4v5.out) at the root.
     - low
     - Removed and ignored in .gitignore.
     - ``git ls-files`` holds no bsim4v5.out.
   * - N5
     - The datasheet lacked min, typ and max over the corners, the gain's maximum, power at every corner and the channel's area; plots named no commit.
     - medium
     - doc/datasheet.py writes min, typ and max for every row, power and supply sensitivity at every corner (headroom and enc benches) and the area table (model/area.py); every plot and CSV names the command and the commit that made it (model/provenance.py, doc/caption.py); input_sweep at the shaper's 211 ns.
     - ``tests/test_datasheet.py``, ``tests/test_caption.py``, ``tests/test_provenance.py``; doc/datasheet.md generated from the sign-off run.
   * - N6
     - Pending rows carried figures of a former design or no run.
     - medium
     - Every row of signoff/pending gives a figure of this design and the run that made it.
     - Read in signoff/pending: the sign-off run, ``make crossings`` on 6aa61da and ``make pole-zero`` on cc0a8f3.
   * - K1
     - CSAO cannot take 50 fC at ff_hot or ss_hot: the plan gave CSAO's rest as one input Vsg above VSS.
     - high
     - The case rests on a misstatement in the plan given to the reviewer: CSAO rests near 0.76 V (ss_cold), 1.00 V (tt), 1.00 V (ss_hot) and 1.27 V (ff_hot), not at 0.51 V at ff_hot, so there is room for 50 fC at every CI corner; the headroom rows judge the top of the range.
     - ``headroom``: CSAO falls to 0.31 (ss_cold), 0.49 (tt), 0.40 (ss_hot) and 0.68 V (ff_hot) after 50 fC, and xm2 keeps 135 mV or more (sign-off run); ``powerup_csao`` 0.760 to 1.271 V. At the crossing ss 1.7 V -20 C with res and cap low xm2 leaves saturation by 62 mV after 50 fC (pending crossings): there the case holds.
   * - K2
     - 10 Mohm at about 5 kHz breaks the ENC budget; the filter resistors are silent in .noise.
     - high
     - Each gate filter's corner chosen from its own noise (at most about 5 e): 225 to 580 Hz, 330 Hz and 2 kHz; every res_xhigh_po segment has its 4kT/R twin in the enc bench.
     - ``enc``: the CSA's other devices give 63.0 to 90.9 e, against 70 to 89 e before the filters changed (sign-off run); ``tests/test_enc_twins.py`` catches a removed twin.
   * - K3
     - A 0.61 V fall for 50 fC at ss_hot would be 12.2 mV/fC, over the gain row.
     - medium
     - The peak for 50 fC is measured with transistors at every corner; the headroom bench reads OUT's lowest level from the channel.
     - ``pulse``: gain at 50 fC 8.74 (ss_cold) to 11.24 mV/fC (ss_hot); ``headroom``: OUT's lowest 0.635 V at ss_hot (sign-off run); the gain row is met, 11.29 mV/fC at most.
   * - K6
     - Rf and Rpz do not track in temperature, and the undershoot on silicon is hidden in simulation.
     - information
     - See P7; Rpz on res_xhigh_po would track, and is not built: the stretch row, which gates nothing, is missed on silicon at ff_hot.
     - ``make pole-zero``: 2.4 % at 85 C (ideal amplifiers); the transistors with the kit's R(T) 2.85 % at ss_hot and 3.14 % at ff_hot against the stretch row's 3 % (scratch runs, P7). Missed at ff_hot.
