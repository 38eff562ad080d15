Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and who worked concrete cases through it. The table keeps each finding, its failing case, severity and fix, and what covers it. No bench has run yet, so no finding is covered by a run so far. Each row names the row, bench or run that will cover it, and that coverage stands open in signoff/pending until it exists.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - 1
     - The RGC stack does not fit at slow_cold at the ripple trough (1.08 V): two stacked gate-source voltages leave nothing across R2.
     - serious
     - Booster gate AC-coupled to IN (CC, RB from VBL, corner 2 MHz or less), so V(IN) rests on the input sink's saturation.
     - Row headroom at every corner and the slow, cold crossing run. Not covered yet: the eye bench is not built.
   * - 2
     - The booster loop has about 40 degrees of phase margin with a booster gain near 6.
     - serious
     - Booster gain 2 to 3 as a resistor ratio, input pair at 4 GHz with damping of 0.5 or more.
     - Rows pm_signal and pm_dummy at every corner. Not covered yet: the loop bench is not built.
   * - 3
     - The pair leaves saturation at fast_hot with a strong-inversion bias.
     - serious
     - I4 R3 no greater than I1 R1 (both 700 ohm) and a weak-inversion beta multiplier, so every drop is PTAT only.
     - Row zt at fast_hot, sat_margin_mv of the dc bench and the fast, hot, low-supply crossing run. Not covered yet.
   * - 4
     - One bias line cannot serve the input sinks and the buffer sinks, and the outputs fall below their range.
     - serious
     - A second low-overdrive line VBL, M6 at a longer L and low density, vocm_v printed at every corner.
     - dc bench at every corner and the crossing run. Not covered yet.
   * - 5
     - A dead bias passes rows idd, offset and psrr.
     - serious
     - Start-up that acts in DC, and every deck that starts from an operating point voids the run below half the nominal reference current.
     - Fault no_startup and the bias check in every deck. Not covered yet: no deck and no fault exist.
   * - 6
     - The 50 mV of ripple is printed but not held, and falls to about 27 mV at slow_hot.
     - serious
     - Row ripple holds 50 mV at every corner, and the rail capacitance makes the ripple follow the charge of each edge.
     - Row ripple. Not covered yet: the supply network and the eye bench are not built.
   * - 7
     - The start-up rows accept a stuck or partial bias and refuse a good slow ramp.
     - serious
     - Each ramp's final reference current and VBN compared with the operating point and nominal values, settle_ns zero when already in band.
     - Rows startup and startup_idd and fault no_startup. Not covered yet.
   * - 8
     - The offset budget left out the tails and under-counted the pair and followers.
     - minor
     - Areas set per device, 4.0 mV sigma in total.
     - Row offset with 30 samples. Not covered yet.
   * - 9
     - The eye run and the sign-off may not fit their CPU budgets.
     - minor
     - Coarse steps in the dc and start-up transients.
     - The CPU time of the first full CI run. Not covered yet.
