PATRA datasheet
===============

PATRA is a pseudo-differential regulated-cascode (RGC) transimpedance amplifier on IHP SG13G2 for the optical receiver of a 1.25 Gb/s chip-to-chip link. It turns the current of an 850 nm photodiode (0.24 pF) into a differential voltage of at least 56 dBOhm for the limiting stage that follows, from a 1.14 to 1.26 V rail shared with serializer logic, at 0 to 85 C. The photodiode drives the common-gate input of a signal RGC whose booster gate is AC-coupled to the input. A dummy RGC, loaded by a cap_cmim equal to the photodiode, sees the same supply ripple through matched loads and boosters, so the ripple leaves both RGC outputs as common mode. A differential common-source pair with capacitive source degeneration places a zero on the dominant pole at the RGC outputs, source followers drive the outputs, and a weak-inversion beta multiplier with a start-up biases the whole. The mean photocurrent appears as a differential offset, which the limiting stage's loop removes, or PATRA's own offset-cancellation loop when OCEN is high. BWLO narrows the band for the link's half rate (625 Mb/s), and PD powers the whole down.

Block diagram
-------------

::

    IN --> signal RGC (M1A, M2A with cascode M8A, R1A, CCA, RBA) --+
                                                                    +--> pair M3A/B, RS || CS --> DP, DN --> followers M6A/B --> OUTP, OUTN
           dummy RGC (M1B, M2B with cascode M8B, R1B, CCB, RBB) ---+
           CD = 0.24 pF to VSS
                    ^ VBN (input sinks), VBT (tails), VBB and VBC (boosters)             ^ VBL (follower sinks)
           patra_bias (weak-inversion beta multiplier on rsil, start-up, power-down, booster-gate hold)

    OUTP - OUTN --> patra_offset (low-pass, integrator, converter) --> correction sinks on IN and IND (OCEN high)

=============== ==================================================================================== =========================
Cell            Contents                                                                             View
=============== ==================================================================================== =========================
patra_core      both RGCs with cascoded boosters, CD, the degenerated pair M3A/B with tails M4A/B,   xschem, drawn and extracted
                loads R3A/B, RS and CS, the hold switches MHA/B across RB, the footers MFA/B,
                and the low range's capacitors CLA/B, their switches MLA/B and the bypass MRSA/B
patra_buffer    source followers M6A/B with sinks M7A/B                                              xschem
patra_bias      beta multiplier, start-up, VBN, VBT, VBL, VBB and VBC with decoupling, power-down,  xschem
                the hold timer for HOLD and the footer enable EN
patra_offset    offset-cancellation loop: sense low-pass, integrator, converter, correction sinks    xschem
=============== ==================================================================================== =========================

Each mirror copy is set by its width ratio to a diode in patra_bias with the same finger width. The booster M2 and its diode M15 see the same drain voltage through the cascode M8 and its diode M16, and the other diodes have their drains lifted toward their copies' by a resistor (RN, RT, RL) that a small second diode draws its current through, so no copy leaves its ratio by more than 10 % at any corner.

Pins
----

======= ========= ====================================================================
Pin     Direction Function
======= ========= ====================================================================
IN      input     photodiode cathode, 0 to 100 uA flowing out of the pin
OUTP    output    positive output, rises with photocurrent, 50 fF load
OUTN    output    negative output, 50 fF load
OCEN    input     offset-cancellation loop on when high, 1.2 V CMOS level
BWLO    input     low bandwidth range (625 Mb/s) when high, 1.2 V CMOS level
PD      input     power-down when high, 1.2 V CMOS level
VDD     supply    1.14 to 1.26 V, shared with logic
VSS     ground    photodiode anode and bottom plate of CD
======= ========= ====================================================================

OCEN, BWLO and PD are static levels from the link die's configuration registers, and every bench drives them from a kit inverter (sg13g2_inv_1). With all three low PATRA is the circuit that the specification's rows judge.

Operating conditions
--------------------

=============================== ======================================================
Condition                       Range
=============================== ======================================================
Supply                          1.14 to 1.26 V, with up to 50 mV peak-to-peak of logic ripple
Temperature                     0 to 85 C
Photodiode                      0.24 pF from IN to VSS
Photocurrent                    0 to 100 uA, signal 5 to 45 uA at 1.25 Gb/s
Output load                     50 fF on each output
Process                         tt, ss and ff MOS with typical, wcs and bcs rsil and cmim
=============================== ======================================================

With OCEN low the supply gain rises with the mean photocurrent, because the signal RGC then carries less current than the dummy and the two supply paths no longer match. At 100 uA it fails the specification's -20 dB on mismatch samples at three of the five corners (-18.7 dB worst, slow_hot, then -19.3 dB at fast_hot and -19.7 dB at fast_cold), while at 0 and 25 uA it holds at every corner (-22.9 dB worst at 25 uA, fast_hot). With OCEN high the loop gives both RGCs the same current, and the row psrr_ocl holds the supply gain at 25 and 100 uA. The figures with OCEN low come from benches/ocl_psrr.sp with OCEN left low, run with ``signoff sim`` at 0, 25 and 100 uA and 10 mismatch samples at each corner at commit e584bc2, on the extracted core.

The five sign-off corners are tt (1.2 V, 27 C), slow_cold and slow_hot (ss, wcs passives, 1.14 V, 0 and 85 C) and fast_cold and fast_hot (ff, bcs passives, 1.26 V, 0 and 85 C). The crossings of signoff/crossings.toml add ss with bcs passives and ff with wcs passives and ff at 1.14 V (doc/crossings.rst).

Electrical characteristics
--------------------------

Every figure below comes from ``signoff run signoff/patra.toml --only spec`` at commit c3e19b2, in which all 21 items passed, with OCEN, BWLO and PD low. Each bench simulates the extracted core with the buffer, the bias and the offset loop as schematics, which signoff's table labels "on the schematic" because three of the four cells are schematics. The specification states the transimpedance, the noise and the offset on the schematic, so the extracted core is the stricter case for them. The worst value is taken over the five corners, and over the mismatch samples where a row has them (10 samples a corner for the supply gain, 30 at tt for the offset).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical (tt)
     - Worst
     - Corner
     - Source
   * - Differential transimpedance at 10 MHz
     - 56 dBOhm or more
     - 59.7 dBOhm
     - 57.8 dBOhm
     - fast_cold
     - extracted core, ac bench
   * - -3 dB bandwidth
     - 0.9 GHz or more
     - 1.30 GHz
     - 1.01 GHz
     - slow_hot
     - extracted core, ac bench
   * - Peaking
     - 1.5 dB or less
     - 0.43 dB
     - 0.65 dB
     - slow_cold
     - extracted core, ac bench
   * - Input-referred noise, 1 MHz to 1 GHz
     - 1.2 uA rms or less
     - 0.517 uA
     - 0.567 uA
     - fast_hot
     - extracted core, .noise
   * - VDD to differential output gain, 1 MHz to 1 GHz, at zero photocurrent
     - -20 dB or less
     - -30.3 dB (worst sample)
     - -24.0 dB
     - fast_hot, sample 8
     - extracted core, psrr bench
   * - Output offset at zero photocurrent, untrimmed
     - 15 mV or less
     - 8.03 mV (worst sample)
     - 8.03 mV
     - tt, sample 3 of 30
     - extracted core, dc bench
   * - Supply current at 1.2 V
     - 3.3 mA or less
     - 2.45 mA
     - 2.45 mA
     - tt
     - extracted core, dc bench
   * - Vertical eye opening, PRBS7 at 1.25 Gb/s beside switching logic
     - 15 mV or more
     - 38.3 mV
     - 30.7 mV
     - fast_cold
     - extracted core, eye bench
   * - Saturation margin of M1, M2, M8 and M5 over the eye run
     - 50 mV or more
     - 195 mV
     - 104 mV
     - fast_hot
     - extracted core, eye bench
   * - Supply ripple at the VDD pin during the eye run
     - 50 mV or more
     - 63.1 mV
     - 54.5 mV
     - slow_hot
     - extracted core, eye bench
   * - Phase margin of the signal booster loop
     - 45 degrees or more
     - 72.4 degrees
     - 71.6 degrees
     - slow_cold
     - extracted core, loop bench
   * - Phase margin of the dummy booster loop
     - 45 degrees or more
     - 72.4 degrees
     - 71.9 degrees
     - slow_cold
     - extracted core, loop bench
   * - Start-up settling after the supply reaches 95 %
     - 1000 ns or less
     - 134 ns
     - 240 ns
     - slow_cold
     - extracted core, startup bench
   * - Supply current after start-up
     - 1.0 mA or more
     - 2.45 mA
     - 1.98 mA
     - slow_cold
     - extracted core, startup bench
   * - Largest mirror error against the ratio (project row)
     - 10 % or less
     - 2.4 %
     - 6.1 %
     - fast_hot
     - extracted core, dc bench
   * - Model bandwidth error against the transistors
     - 10 % or less
     - 1.8 %
     - 3.8 %
     - fast_hot
     - model against the extracted core, model bench
   * - Model bandwidth (project row)
     - 0.9 GHz or more
     - 1.33 GHz
     - 1.04 GHz
     - slow_hot
     - model, model bench
   * - Model noise error against .noise (project row)
     - 10 % or less
     - 1.3 %
     - 1.7 %
     - fast_cold
     - model against the extracted core, model bench
   * - Supply gain at tt without mismatch (project row supply_gain_matched)
     - -50 dB or less
     - -52.2 dB
     - -52.2 dB
     - tt
     - extracted core, psrr bench
   * - Core bandwidth from IN to DP and DN, buffer as load
     - 0.9 GHz or more
     - not run
     - 1.04 GHz
     - slow_hot
     - extracted core alone, ``signoff run signoff/patra_core.toml`` on the drawing of commit 24b8f6a, which judges it at slow_hot only
   * - Ready after start-up, reference within 5 % and booster gates within 5 mV, both ramps (project row ready)
     - 2000 ns or less
     - 244 ns
     - 391 ns
     - slow_cold
     - extracted core, startup bench

The stretch goals gate nothing. The supply gain at tt without mismatch is -52.2 dB against a goal of -34 dB, which is met, and the bandwidth at tt is 1.30 GHz against a goal of 1.5 GHz, which is missed. Up to 2 GHz the supply gain at tt peaks at -44.0 dB.

The drawn core passes DRC, LVS and extraction in signoff/patra_core.toml. The crossings of signoff/crossings.toml are given in doc/crossings.rst.

Other figures of the same run, at the five corners:

=========== ============ ============ ============= ============= ============== ==============
Corner      Mirror error Booster gain Output common Supply        Ready, 10 ns   Ready, 10 us
                                      mode          current       ramp           ramp
=========== ============ ============ ============= ============= ============== ==============
tt          2.4 %        2.17         0.568 V       2.45 mA       0.24 us        0
slow_cold   6.0 %        2.15         0.499 V       1.98 mA       0.39 us        0
slow_hot    3.8 %        2.23         0.490 V       2.02 mA       0.37 us        0
fast_cold   5.1 %        2.12         0.646 V       3.02 mA       0.17 us        0
fast_hot    6.1 %        2.17         0.630 V       3.03 mA       0.22 us        0
=========== ============ ============ ============= ============= ============== ==============

The mirror error is the largest of thirteen copies against their diodes (the input sinks, tails, boosters and buffer sinks, and the PMOS legs of the bias cell), the booster gain is the loop gain at 30 MHz (signal and dummy agree within 0.01), and the output common mode and supply current are those of the dc bench at zero photocurrent, at each corner's supply. The ready time runs from the supply reaching 95 % until the reference current is within 5 % and both booster gates within 5 mV of their operating points. The booster gates recharge through RB into CC inside the booster loop, which takes microseconds, so the hold switches MHA and MHB short RB until the bias is up and the supply has stopped rising. On the 10 us ramp the gates are then in their band when the supply reaches 95 %, which gives a ready time of 0. Before the switches the ready time was 0.13 to 5.2 us (the same bench at commit d1c10ee).

Interface
---------

The outputs sit at 0.49 V (slow_hot) to 0.64 V (fast_cold), set by the followers' gate-source voltage below DP and DN. A DC-coupled limiting stage with an NMOS input pair at this common mode keeps only about 0.1 V for its tail at the slow corners, at 1.14 V. A PMOS input pair, or an AC-coupled input with its own bias, suits the range. The outputs are specified into 50 fF each.

Modes
-----

=========== ========= ========= ======================================================== ===============================================
OCEN        BWLO      PD        Mode                                                     Supply current at tt
=========== ========= ========= ======================================================== ===============================================
low         low       low       normal operation, the mean photocurrent left as offset   2.45 mA
high        low       low       offset-cancellation loop on                              2.56 mA at zero photocurrent
low         high      low       low bandwidth range for 625 Mb/s                         2.45 mA
either      either    high      power-down                                               0.08 uA at zero photocurrent (2.78 uA at fast_hot)
=========== ========= ========= ======================================================== ===============================================

OCEN and BWLO may be high together. The supply currents are those of the dc, ocl_dc and pd benches on the extracted core, from ``signoff run signoff/patra.toml --only spec`` at commit c3e19b2 and ``signoff run signoff/modes.toml`` at commit e584bc2, and for the low range the operating point of ``signoff sim signoff/modes.toml low_ac --corner tt`` at commit bd8532d.

With OCEN high, patra_offset senses OUTP - OUTN through a low-pass of 100 kohm and 0.15 pF and integrates it in a PMOS-input Miller integrator. The NMOS converter MV, degenerated by RV to VSS, turns the integrator's output into a current, which the PMOS mirror MPD and MPC passes to MDB, the diode of the correction sink MCB on IND, while MCA draws a fixed 30 to 47 uA from IN through its diode MDA, fed by MPA. The integrator holds its output against VSS, so the converter's current carries little of the supply ripple, and both diodes are fed from VDD through PMOS copies, so the ripple reaches both sinks alike. A 3 MHz filter on each sink's gate keeps the integrator's noise off the inputs. The loop sinks the mean photocurrent from IND as well, so both RGCs carry the same current, and the followers' offset is inside the loop. With the loop on, the supply gain from 1 MHz to 1 GHz is held at -20 dB or less at 25 and 100 uA of mean photocurrent by the row psrr_ocl, and its worst sample is -24.3 dB at fast_hot, near 1 GHz, where the core's own mismatch sets it as with OCEN low. The loop's own path leaves a peak near 1.3 MHz, at -41.7 dB with 25 uA and -33.4 dB with 100 uA at tt without mismatch (``signoff sim signoff/modes.toml ocl_psrr --corner tt --samples 0 --at iph=25e-6,100e-6`` at commit e584bc2). With OCEN low the integrator output and the converter are parked at VSS, the converter's mirror is held off, the sinks' gates are at VSS, and the cell draws no current.

With PD high the bias lines go to their off rails (VBN, VBL, VBB, VBT and VBC to VSS, the PMOS mirror gates to VDD), the start-up and the loop are disabled, and the footers MFA and MFB under each side's input sink and tail are open, so the sinks' leakage stops. With light on the photodiode in power-down, M2 is off, R2 pulls M1A's gate to VDD, and the photocurrent is drawn from VDD through R1A and M1A. The supply current is then the photocurrent plus leakage: with 50 uA of light it is 50.10 uA at tt, 50.04 uA at slow_cold, 50.23 uA at slow_hot, 50.12 uA at fast_cold and 52.78 uA at fast_hot (pd bench, second power-down, in the run below).

The booster gates recharge through RB into CC inside the booster loop, with a time constant of (1 + T) RB CC, 1.1 to 2.6 us. The switches MHA and MHB across RB are on while PD is high and for about 1 us after it falls, from a timer in patra_bias that starts once the bias is live and is held cleared while the supply still rises, so the gates follow VBB within well under 1 us after a wake and after a supply ramp.

With BWLO high, the switches MLA and MLB (10/0.13 um) ground the bottom plates of the range capacitors CLA and CLB (7.55 x 7.55 um, 86 fF) on the RGC outputs ro_s and ro_d, and MRSA and MRSB (16/1.0 um each, drain and source swapped between the two) bypass RS for about 2.2 dB more pair gain. The switches see no signal swing, and both sides switch the same devices, so the supply ripple stays common mode. The bypass is long, so its resistance rises more than RS's at the slow, hot end, which gives less extra gain there and narrows the bandwidth's spread over the corners. The capacitor narrows the band of the input sinks' and R1's noise but not that of the pair and the followers. With BWLO low the switches' drain junctions and the wiring on ro take about 4 % off the full range's bandwidth (1.051 GHz at slow_hot at commit f2b2684, 1.011 GHz now).

The low range's pole is R1 (rsil) against a cap_cmim, whose joint spread over the five corners nearly fills the window of 0.45 to 0.8 GHz. The capacitor is set so that slow_hot and fast_cold sit about 2.6 % inside either end. At the crossings of the passives against the transistors the spread is nearly twice, and the window is not held there (doc/crossings.rst, signoff/pending).

The figures below come from ``signoff run signoff/modes.toml -j 4`` at commit e584bc2, with the extracted core and the other cells as schematics, in which the 23 rows of the circuit and the three faults passed. The model row gave no value in that run, because it was started outside make without the project's Python environment (build/venv) first on PATH, so the model bench found no scipy. model_bw_low is taken from ``signoff sim signoff/modes.toml model --corner CORNER --samples 0 -j 1`` at each corner at commit ed31c38, which changed only the model. The worst value is taken over the five corners, and over 10 mismatch samples a corner for residual_offset, ocl_sink_margin, psrr_ocl and psrr_low.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical (tt)
     - Worst
     - Corner
     - Bench
   * - residual_offset, output with the loop on at 0, 50 and 100 uA
     - 5 mV or less
     - 1.80 mV (worst sample)
     - 1.92 mV
     - fast_hot, sample 3
     - ocl_dc
   * - ocl_sink_margin, saturation margin of the correction sinks
     - 50 mV or more
     - 191.8 mV (worst sample)
     - 68.4 mV
     - slow_hot, sample 5
     - ocl_dc
   * - ocl_corner_min, closed-loop high-pass corner at 0 and 100 uA
     - 100 kHz or more
     - 303 kHz
     - 196 kHz
     - slow_hot
     - ocl_ac
   * - ocl_corner_max
     - 1 MHz or less
     - 398 kHz
     - 582 kHz
     - fast_cold
     - ocl_ac
   * - ocl_pm, loop phase margin
     - 45 degrees or more
     - 81.1 degrees
     - 77.4 degrees
     - fast_hot
     - ocl_ac
   * - ocl_settle, within 5 mV after OCEN rises and after a 0 to 100 uA step
     - 10 us or less
     - 1.13 us
     - 1.86 us
     - slow_hot
     - ocl_step
   * - eye_ocl, eye at zero threshold, PRBS7 from 5 to 45 uA beside the logic
     - 15 mV or more
     - 37.9 mV
     - 30.0 mV
     - fast_cold
     - ocl_eye
   * - eye_ocl_high, the same from 80 to 120 uA
     - 15 mV or more
     - 36.6 mV
     - 29.6 mV
     - fast_cold
     - ocl_eye
   * - psrr_ocl, VDD to differential output gain with the loop on, at 25 and 100 uA of mean photocurrent
     - -20 dB or less
     - -31.0 dB (worst sample)
     - -24.3 dB
     - fast_hot at 25 uA, sample 8
     - ocl_psrr
   * - noise_ocl, input-referred noise from 1 MHz to 1 GHz with the loop on
     - 0.65 uA or less
     - 0.534 uA
     - 0.584 uA
     - fast_hot
     - ocl_noise
   * - idd_ocl, supply current with the loop on, zero photocurrent
     - 3.3 mA or less
     - 2.56 mA
     - 2.56 mA
     - tt
     - ocl_dc
   * - idd_pd, supply current in power-down, zero photocurrent
     - 10 uA or less
     - 0.08 uA
     - 2.78 uA
     - fast_hot
     - pd
   * - idd_pd_ocen, the same after a run with OCEN high, less the photocurrent
     - 10 uA or less
     - 0.10 uA
     - 2.78 uA
     - fast_hot
     - pd
   * - wake, PD falling to ready
     - 2 us or less
     - 0.312 us
     - 0.506 us
     - slow_cold
     - pd
   * - ocl_recover, PD falling to within 5 mV with OCEN high and 50 uA
     - 10 us or less
     - 1.29 us
     - 2.07 us
     - slow_hot
     - pd
   * - bw_low, -3 dB bandwidth with BWLO high
     - 0.45 GHz or more
     - 0.619 GHz
     - 0.462 GHz
     - slow_hot
     - low_ac
   * - bw_low_max
     - 0.8 GHz or less
     - 0.619 GHz
     - 0.779 GHz
     - fast_cold
     - low_ac
   * - peaking_low
     - 1.5 dB or less
     - 0.010 dB
     - 0.013 dB
     - slow_hot
     - low_ac
   * - zt_low, transimpedance at 10 MHz with BWLO high
     - 59 dBOhm or more
     - 62.2 dBOhm
     - 60.2 dBOhm
     - fast_cold
     - low_ac
   * - noise_low, output noise from 1 MHz to 1 GHz over the transimpedance at 10 MHz
     - 0.47 uA or less
     - 0.389 uA
     - 0.431 uA
     - fast_cold
     - low_noise
   * - eye_low, PRBS7 at 625 Mb/s from 10 to 30 uA beside the logic, best threshold
     - 15 mV or more
     - 25.3 mV
     - 20.3 mV
     - fast_cold
     - low_eye
   * - psrr_low, VDD to differential output gain with BWLO high, at zero photocurrent
     - -20 dB or less
     - -31.9 dB (worst sample)
     - -25.4 dB
     - fast_cold, sample 8
     - low_psrr
   * - low_settle, within 5 mV of the new level after BWLO rises and after it falls, 20 uA
     - 1 us or less
     - 0.0007 us
     - 0.0010 us
     - slow_hot
     - low_switch
   * - model_bw_low, model's bandwidth error in the low range
     - 10 % or less
     - 0.8 %
     - 1.8 %
     - slow_cold
     - model

The loop's corner and phase margin at each corner, from the ocl_ac runs of the same sign-off:

=========== ============== ============== ============ ============ ============= =============
Corner      Corner, 0 uA   Corner, 100 uA PM, 0 uA     PM, 100 uA   DC gain, 0 uA DC gain, 100 uA
=========== ============== ============== ============ ============ ============= =============
tt          303 kHz        398 kHz        81.5 deg     81.1 deg     545           912
slow_cold   220 kHz        281 kHz        83.8 deg     83.8 deg     546           892
slow_hot    196 kHz        280 kHz        83.5 deg     82.8 deg     408           762
fast_cold   457 kHz        582 kHz        78.8 deg     78.3 deg     651           1012
fast_hot    387 kHz        542 kHz        79.1 deg     77.4 deg     438           716
=========== ============== ============== ============ ============ ============= =============

The eye with the loop on is taken at zero threshold, the vertical opening about 0 V at the best phase, because that is where the limiting stage slices once the loop has removed the offset. At the best threshold the same runs open 30.5 mV (5 to 45 uA) and 30.2 mV (80 to 120 uA) at fast_cold, so the zero threshold costs under 0.6 mV there, and at most 2.4 mV at any corner (slow_hot, 80 to 120 uA). The loop's own input noise, taken as the root of the difference of the squares of noise_ocl and the noise with OCEN low, is 0.118 uA (slow_cold) to 0.149 uA (fast_cold) at the five corners, against a budget of 0.15 uA, from the noise_ocl figures of this run and ``signoff sim signoff/patra.toml noise --corner CORNER`` at each corner at the same commit.

.. figure:: figures/ocl_step.png
   :width: 80%

   Differential output as the loop acquires: OCEN rises at 1 us, and the mean photocurrent steps from 0 to 100 uA at 13 us (ocl_step bench at tt, slow_hot and fast_cold).

The low range at each corner, from the low_ac, low_noise and low_eye runs of the same run:

=========== ============ ============== ============ ================
Corner      Bandwidth    Zt at 10 MHz   Noise        Eye at 625 Mb/s
=========== ============ ============== ============ ================
tt          0.619 GHz    62.2 dBOhm     0.389 uA     25.3 mV
slow_cold   0.612 GHz    62.4 dBOhm     0.363 uA     25.8 mV
slow_hot    0.462 GHz    64.5 dBOhm     0.352 uA     32.3 mV
fast_cold   0.779 GHz    60.2 dBOhm     0.431 uA     20.3 mV
fast_hot    0.590 GHz    62.3 dBOhm     0.418 uA     25.5 mV
=========== ============ ============== ============ ================

The noise here is the output noise from 1 MHz to 1 GHz divided by the transimpedance at 10 MHz, the rms input noise current as receiver datasheets quote it. In the same terms the full range gives 0.482 uA (slow_hot) to 0.533 uA (fast_cold), from the noise and ac runs of ``signoff run signoff/patra.toml --only spec`` at commit c3e19b2. The low range's eye is taken at the best threshold, at 625 Mb/s with 13 bits of settling and one PRBS7 period (224 ns), as long as the full rate's two periods.

Sensitivity
~~~~~~~~~~~

For a bit error rate of 1e-12 the eye needs Q = 7.03, so the optical modulation amplitude must be at least 2 Q times the input noise current over the photodiode's responsivity. The specification names no responsivity, and 0.5 A/W is taken here, a typical figure for a GaAs photodiode at 850 nm.

=========== ================== ================= ============================
Range       Input noise        OMA at 1e-12      Sensitivity (OMA)
=========== ================== ================= ============================
full, tt    0.505 uA           14.2 uW           -18.5 dBm
full, worst 0.533 uA           15.0 uW           -18.2 dBm (fast_cold)
low, tt     0.389 uA           11.0 uW           -19.6 dBm
low, worst  0.431 uA           12.1 uW           -19.2 dBm (fast_cold)
=========== ================== ================= ============================

These take the noise as Gaussian and white over the band, and leave out intersymbol interference, supply ripple and the limiting stage's own noise, so they bound the sensitivity from the optimistic side.

.. figure:: figures/zt_ranges.png
   :width: 80%

   Differential transimpedance in the full range and with BWLO high, at tt and slow_hot, the corner of the narrowest band in both (ac and low_ac benches).

Typical curves
--------------

``make plots`` runs the benches behind these curves with ``signoff sim`` and draws them with doc/figures/figures.py. doc/figures/runs.txt lists the command and commit of every run. Each curve is of the extracted core with the buffer, the bias and the offset loop as schematics, and OCEN, BWLO and PD low except in the offset loop's curve and the low range's.

.. figure:: figures/zt_corners.png
   :width: 80%

   Differential transimpedance against frequency at the five corners (ac bench).

.. figure:: figures/eye_tt.png
   :width: 80%

   Eye at tt, PRBS7 at 1.25 Gb/s with 50 mV of logic ripple on the shared rail (eye bench).

.. figure:: figures/eye_fast_cold.png
   :width: 80%

   Eye at fast_cold, the corner of the smallest opening.

.. figure:: figures/supply_gain.png
   :width: 80%

   Supply gain of PATRA beside that of a single-ended RGC built from the same signal-side devices (benches/rgc_single.sp), simulated in the same run at tt (benches/supply_compare.sp). Referred to the input, PATRA's supply gain is 63.3 dB under the single RGC's at 100 MHz and at least 54.3 dB under it from 1 MHz to 1 GHz.

.. figure:: figures/noise_density.png
   :width: 80%

   Input-referred noise current density at the five corners (noise bench).

.. figure:: figures/startup.png
   :width: 80%

   Start-up at slow_cold from a dead supply, with 10 ns and 10 us ramps (startup bench).

Behavioural model
-----------------

model/patra.va carries the transimpedance with its poles and the degeneration zero, the input impedance, the supply coupling, the input-referred noise and the output common mode, and the two signal modes as instance parameters: bwlo=1 switches the range capacitor and the bypassed pair onto the RGC output, and ocen=1 closes the offset loop's high-pass. It is fitted at each corner from block responses of the transistor circuit with the core extracted, in each mode for what that mode changes. Its bandwidth agrees with the transistors' within 0.95 to 3.8 % in the full range (the spec run of commit c3e19b2) and 0.3 to 1.8 % in the low range, and its high-pass corner with the loop on within 0.6 to 1.7 % (the model runs of commit ed31c38). With the loop on it carries a supply coupling of its own, fitted at 100 uA of mean photocurrent, which follows the transistors' within 0.58 to 0.99 dB from 1 MHz to 1 GHz in the same runs. doc/model.rst gives its equations, parameters and fit.

Long PRBS7 records run on the model fitted at each corner, for 2,000 periods, in the full range once on a quiet supply and once with the eye bench's ripple on the model's supply, and in the low range (625 Mb/s, 10 to 30 uA) and with the loop on (80 to 120 uA, zero threshold) with the ripple, each with the input noise added as a seeded random current whose density is an estimate from .noise in that mode (``make long-prbs`` at commit b0e6643, and the loop-on records by its make targets at commit 4b69155, after the offset loop's repair, doc/long_prbs.rst). These figures come from the model, not from the transistors. Five records in the modes stopped with a timestep too small, which doc/long_prbs.rst describes and signoff/pending lists.

=========== ============ ======= ================ ======= ================ ================
Corner      Eye, quiet   Q       Eye, ripple      Q       Low range        Loop on
=========== ============ ======= ================ ======= ================ ================
tt          34.3 mV      15.0    34.3 mV          15.7    20.7 mV, Q 21.1  failed
slow_cold   35.6 mV      12.2    35.6 mV          11.7    failed           35.3 mV, Q 13.2
slow_hot    45.6 mV      12.7    45.5 mV          12.7    26.6 mV, Q 20.1  failed
fast_cold   26.9 mV      22.4    26.6 mV          13.6    15.9 mV, Q 19.0  26.4 mV, Q 13.4
fast_hot    34.6 mV      19.9    34.2 mV          21.5    failed           failed
=========== ============ ======= ================ ======= ================ ================

The Q-factor estimates are far beyond what the 254,000 bits of a record can show, and below about 1e-12 they say only that the eye has margin, because neither the Gaussian tails nor the white estimate of the noise is known that far out.

Layout
------

The core is drawn by layout/patra_core.tcl in Magic and measures 79.9 x 89.0 um, with the low range's capacitors CLA and CLB side by side in the band at the top, each over its switch, and the two halves of the bypass of RS under the facing halves of the plates. The hold switches, the footers and the range devices are drawn as mirror images like the rest. Its two sides are drawn as electrical mirror images: every matched track pair lies between VSS tracks with equal lengths and neighbours, the resistor joints of both halves are equally long, no VDD lies under a CC unit, the booster gates are joined by mirrored metal4 runs, and CD sits between the halves of CS at the photodiode's 0.24 pF. The two RGCs, the pair, its tails and the resistors are in common-centroid rows with dummies, CS is split into two halves mirrored about the axis, and CC is four units with A and B on the diagonals. At tt without mismatch the extracted core's supply gain is -52.2 dB (the spec run of commit c3e19b2), against -74.1 dB on the schematic, held by the project's row supply_gain_matched at -50 dB or less. Every row of the sign-off simulates the extracted core, with the buffer and the bias as schematics.

.. image:: patra_core_layout.png
   :width: 60%
