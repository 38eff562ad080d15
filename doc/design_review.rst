Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and who worked concrete cases through it. A second reading added findings 10 to 12, a review of the built circuit findings 13 to 17 and a note on the output common mode, a review of the modes findings 18 to 22, and runs of the built modes findings 23 and 24. The table keeps each finding, its failing case, severity and fix, and what covers it now. Rows named there are rows of signoff/patra.toml, or of signoff/crossings.toml or signoff/modes.toml where that file is named, and CI runs both whole on every landing. Since the core was drawn, both simulate its extracted netlist. Figures are on the extracted core, from the runs that the README's results name, and the crossing figures from doc/crossings.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - 1
     - The RGC stack does not fit at slow_cold at the ripple trough (1.08 V), because two stacked gate-source voltages leave nothing across R2.
     - serious
     - The booster gate is AC-coupled to IN (CC, RB from VBB, corner near 0.3 MHz), so V(IN) rests on the input sink's saturation.
     - Row headroom at the five corners (104 mV or more), and rows headroom and ripple of signoff/crossings.toml at the five crossings.
   * - 2
     - The booster loop has about 40 degrees of phase margin with a booster gain near 6.
     - serious
     - Booster gain of 2 to 3, input pair budgeted at 4 GHz with damping of 0.5 or more.
     - Rows pm_signal and pm_dummy at the five corners (71.1 to 73.4 degrees, booster gain 2.12 to 2.24).
   * - 3
     - The pair leaves saturation at fast_hot with a strong-inversion bias.
     - serious
     - I4 R3 no greater than I1 R1 (both 700 ohm), and a weak-inversion beta multiplier, so every drop is PTAT only.
     - Row zt at fast_hot and sat_margin_mv of the dc bench at every corner (111 mV or more), and the fast, hot, low-supply crossing of ``make crossings`` (104 mV).
   * - 4
     - One bias line cannot serve the input sinks and the buffer sinks, and the outputs fall below their range.
     - serious
     - A second low-overdrive line VBL for the buffer sinks (the boosters now have their own line VBB), M6 wide at L = 0.3 um, vocm_v printed.
     - vocm_v and sat_margin_mv of the dc bench at every corner (0.49 to 0.65 V), and the fast, hot, low-supply crossing of ``make crossings`` (0.53 V, 104 mV).
   * - 5
     - A dead bias passes rows idd, offset and psrr.
     - serious
     - A start-up that acts in DC, and every deck that starts from an operating point voids the run below half the nominal reference current (10 uA).
     - The bias check in every deck, and fault no_startup, which row startup catches at slow_cold.
   * - 6
     - The 50 mV of ripple is printed but not held, and falls to about 27 mV at slow_hot.
     - serious
     - Row ripple holds 50 mV at every corner, and the 90 pF rail capacitance makes the ripple follow the charge of each logic edge.
     - Row ripple at the five corners, and row ripple of signoff/crossings.toml.
   * - 7
     - The start-up rows accept a stuck or partial bias and refuse a good slow ramp.
     - serious
     - Each ramp's final reference current and VBN are compared with the operating point (5 %) and the nominal values (50 %), and settle_ns is zero when the current is already in band.
     - Rows startup and startup_idd at the five corners, and fault no_startup. A bias that ends away from its operating point is now reported as not settled over the whole run rather than voiding the run (doc/failures.rst).
   * - 8
     - The offset budget left out the tails and under-counted the pair and followers.
     - minor
     - Areas set per device. The kit's length mismatch, which does not scale with area, made the pair's length the larger lever (doc/failures.rst).
     - Row offset with 30 samples at the five corners.
   * - 9
     - The eye run and the sign-off may not fit their CPU budgets.
     - minor
     - Coarse steps in the dc and start-up transients, and a 20 ps step limit in the eye run.
     - The eye run takes about 2 minutes of CPU a corner on the extracted core at a 20 ps step limit, inside its 8 minute budget. The CPU time of the whole CI is given with each release.
   * - 10
     - Headroom is worst with slow transistors and low resistors (ss, 0 C, 1.14 V, bcs rsil), which no budget or row covered.
     - serious
     - Headroom is budgeted at slow_cold_lowres with 65 mV or more.
     - Rows headroom and ripple of signoff/crossings.toml at slow_cold_lowres, on the eye run (170 mV and 55.0 mV).
   * - 11
     - Headroom is worse at the hot end of the slow corner than at the cold end, because the drop across R2 is PTAT and M5's saturation voltage grows when hot.
     - serious
     - The stack is budgeted at 65 mV or more at slow_hot_lowres too, with the photocurrent flowing.
     - Row headroom at slow_hot (149 mV, set by M5A), and rows headroom and ripple of signoff/crossings.toml at slow_hot_lowres (114 mV and 54.4 mV). Since the boosters were cascoded, the least headroom of any run is that of M2 at the fast, hot corners (104 mV at fast_hot, 89.5 mV at fast_hot_highres), where VBB is lowest.
   * - 12
     - The booster's operating point was over-determined, because a weak-inversion M2 with a 0.2 V drop gives a loop gain of 6 to 7.
     - serious
     - M2 in moderate inversion on its own bias line VBB, its gain set by gm/ID and drop together, CC sized against Cgs2 + (1 + A) Cgd2.
     - The loop bench prints booster_gain at every corner (2.12 to 2.24 with M2 cascoded), and rows pm_signal and pm_dummy hold the margin. At the crossings the gain spreads from 1.96 to 2.30 at 1.14 V, and it reached 2.39 at 1.26 V with high passives on the drawing before the redraw (doc/crossings.rst).
   * - 13
     - The drawn core gives back most of the supply rejection: -74.1 dB on the schematic against -35.4 dB on the extracted core at tt without mismatch, because the two sides' wiring differs (VDD and other sides' nets under the CC plates, unequal joints and track orders).
     - serious
     - The core is redrawn so that each matched net pair has the same length, layers and neighbours: matched tracks between VSS tracks, equal resistor joints, a VSS shield under CCA1 and CCB1, the gate tracks as one stack under it, the right-hand columns in mirror order, and CD between CS1 and CS2 at the photodiode's 0.24 pF.
     - Project row supply_gain_matched, -50 dB or less at tt without mismatch on the extracted core (-51.8 dB with CD at the photodiode's 0.24 pF and the hold switches and footers drawn, against -35.4 dB before the redraw), and row psrr over its mismatch samples (-23.6 dB worst, slow_cold), doc/failures.rst keeps each step of the redraw.
   * - 14
     - The mirror currents follow drain-induced barrier lowering. The diodes sat at 0.32 to 0.41 V and their copies at 0.34 to 1.0 V, so the booster carried 1.65 times its ratio and the other copies 1.15 to 1.34 times, the booster gain and drop followed the supply, and the supply current reached 3.30 mA at fast_cold.
     - serious
     - Each booster M2 is cascoded by M8, whose gate VBC sits one diode above VBB, so M2 and its diode M15 see the same drain voltage. The tails have their own line VBT. Every other diode has its copies' finger width and a drain lifted toward theirs by a resistor and a small second diode (RN, RT, RL). The buffer sinks are 44/0.5 um.
     - Project row mirror_error at 10 % or less at the five corners (2.4 to 6.1 %, largest at fast_hot), printed by the dc bench over thirteen copies, and 6.6 % at slow_cold_lowres (doc/crossings.rst). The booster gain is 2.12 to 2.24, and the supply current 2.45 mA at tt and 3.02 mA at fast_cold.
   * - 15
     - The circuit is not ready when the start-up rows say so, because the booster gates recharge through RB into CC inside the booster loop for several microseconds after the bias settles.
     - serious
     - The startup bench prints ready_fast_ns, ready_slow_ns and the longer of them, ready_ns, the time after the supply reaches 95 % until the reference current is within 5 % and both booster gates within 5 mV of their operating points. The hold switches across RB (finding 18) shorten it.
     - The project row ready, 2000 ns or less at the five corners (169 to 391 ns, against 0.13 to 5.2 us before the hold switches).
   * - 16
     - The model's supply coupling and noise are unjudged, and a card parameter that the model does not know runs at its default.
     - serious
     - Every section of the fit is held to a stated bound, the supply section follows the transistors within 3 dB from 1 MHz to 1 GHz, the card must set exactly the model's parameters, the project's own ngspice runs fail on "Model issue" and "unrecognized parameter" lines, and the model bench prints noise_error_pct.
     - The model bench at the five corners (supply within 0.26 to 1.06 dB), project row noise_error at 10 % or less (0.8 to 1.8 %), and the tests of tests/test_fit.py and tests/test_model.py. signoff's own decks can't be made to fail on those lines, which signoff/pending records.
   * - 17
     - CI fails on a fresh machine, because a test imports matplotlib, which no install step names.
     - serious
     - requirements.txt pins every Python package that the project imports, and make installs it into build/venv, which it puts first on PATH for every command.
     - .ci/run on a clean clone with an empty HOME and a fresh virtual environment first on PATH.
   * - 18
     - Wake took 5 to 7 us against its budget, because the booster loop multiplies RB CC by 1 + T, so the booster gates released from VSS recharge slowly after the bias is back.
     - serious
     - A matched switch across each RB (MHA, MHB in patra_core, 1/0.13 um, about 4 kohm at slow_cold) is on while PD is high and for about 1 us after it falls, from a timer in patra_bias that starts once the bias is live and is held cleared while the supply still rises, so it also runs after a supply ramp.
     - Row wake of signoff/modes.toml, 2 us or less (0.51 us worst, slow_cold), row ocl_recover (2.07 us worst, slow_hot), and the project row ready of signoff/patra.toml, 2000 ns or less on both ramps (391 ns worst, slow_cold, against 5.2 us before the switches).
   * - 19
     - The low range's noise row could not be met with a capacitor on the RGC outputs, because the capacitor band-limits the input sinks' and R1's noise but not the pair's and the followers'. A stand-in gave 0.36 to 0.46 uA against the first target of 0.40 uA, while the full range gives 0.46 to 0.53 uA in the same terms.
     - serious
     - noise_low is held at 0.47 uA, under the full range's worst, as the output noise from 1 MHz to 1 GHz over the transimpedance at 10 MHz, the rms input noise current as receiver datasheets quote it. The plan no longer claims that the pair's noise is narrowed.
     - Row noise_low of signoff/modes.toml, 0.47 uA or less (0.352 to 0.431 uA, worst at fast_cold, in ``signoff run signoff/modes.toml`` at commit 1b95419). The full range gives 0.482 to 0.533 uA in the same terms in the spec run of signoff/patra.toml at the same commit.
   * - 20
     - The low range's eye failed at fast_cold, because at 57.1 dBOhm a 20 uA swing is 14.3 mV before any intersymbol interference, and the plan's own 56 dBOhm would allow 12.6 mV.
     - serious
     - With BWLO high a bypass of RS (MRSA and MRSB, 16/1.0 um each) gives about 2.2 dB more pair gain, and zt_low is held at 59 dBOhm or more. The bypass is long, so its resistance rises at the slow, hot end, where the transimpedance has margin, which also narrows the bandwidth's spread over the corners.
     - Rows zt_low and eye_low of signoff/modes.toml (60.2 dBOhm and 20.3 mV, both worst at fast_cold, in the same run). At the crossing slow_cold_lowres, whose low rsil gives the lowest transimpedance, the low range gives 59.4 dBOhm (doc/crossings.rst). The low range's bandwidth leaves its window at two crossings, which signoff/pending lists.
   * - 21
     - In power-down with light on the photodiode, M2 is off, R2 pulls M1A's gate to VDD and the photocurrent is drawn from VDD through R1A and M1A, up to 100 uA against a 10 uA row.
     - serious
     - idd_pd is stated at zero photocurrent and the pd bench starts from an operating point with PD low, so the bias check holds. The datasheet states that the photocurrent flows in power-down. At fast_hot the input sinks and tails also leaked 13.8 uA with their gates at VSS, so each side's M5 and M4 now sit on a footer switch (MFA, MFB) that PD turns off, with a footer of the same density under the bias diodes M7 and M18.
     - Rows idd_pd and idd_pd_ocen of signoff/modes.toml, 10 uA or less at zero photocurrent and after a run with OCEN high less the photocurrent (2.78 and 2.78 uA worst, fast_hot), and fault startup_ungated, which row idd_pd catches.
   * - 22
     - The offset loop settled too slowly at the low end of its corner budget, because a 100 uA step is 112 mV at slow_hot, which a first-order loop needs 3.1 time constants to bring within 5 mV.
     - serious
     - The loop's closed-loop high-pass corner is held between 100 kHz and 1 MHz at every corner at 0 and 100 uA, with a converter whose gain stays nearly linear from 0 to 125 uA of correction, so the corner moves only about 1.4 times between 0 and 100 uA.
     - Rows ocl_corner_min and ocl_corner_max of signoff/modes.toml (196 kHz at slow_hot to 582 kHz at fast_cold) and row ocl_settle (1.86 us worst, slow_hot).
   * - 23
     - With OCEN high, ripple across the converter MV, degenerated to VDD, reached MCB alone, and the supply gain rose to -6 dB near 1 MHz.
     - serious
     - MV is an NMOS on VSS, mirrored into MDB as MPA feeds MDA.
     - Row psrr_ocl of signoff/modes.toml.
   * - 24
     - With OCEN low the supply gain rises with the mean photocurrent, as the RGCs' currents part, and fails -20 dB at 100 uA on mismatch samples.
     - minor
     - The documents state it at zero photocurrent, with this limit.
     - No row.
   * - minor
     - The outputs sit at 0.49 to 0.64 V, which leaves an NMOS-input limiting stage about 0.1 V for its tail at the slow corners.
     - minor
     - The datasheet states the output common-mode range and the input stages that it suits.
     - vocm_v of the dc bench at the five corners.
