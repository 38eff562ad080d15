PATRA datasheet
===============

PATRA is a pseudo-differential regulated-cascode (RGC) transimpedance amplifier on IHP SG13G2 for the optical receiver of a 1.25 Gb/s chip-to-chip link. It turns the current of an 850 nm photodiode (0.24 pF) into a differential voltage of at least 56 dBOhm for the limiting stage that follows, from a 1.14 to 1.26 V rail shared with serializer logic, at 0 to 85 C. The photodiode drives the common-gate input of a signal RGC whose booster gate is AC-coupled to the input. A dummy RGC, loaded by a cap_cmim equal to the photodiode, sees the same supply ripple through matched loads and boosters, so the ripple leaves both RGC outputs as common mode. A differential common-source pair with capacitive source degeneration places a zero on the dominant pole at the RGC outputs, source followers drive the outputs, and a weak-inversion beta multiplier with a start-up biases the whole. The mean photocurrent appears as a differential offset, which the limiting stage's loop removes.

Block diagram
-------------

::

    IN --> signal RGC (M1A, M2A with cascode M8A, R1A, CCA, RBA) --+
                                                                    +--> pair M3A/B, RS || CS --> DP, DN --> followers M6A/B --> OUTP, OUTN
           dummy RGC (M1B, M2B with cascode M8B, R1B, CCB, RBB) ---+
           CD = 0.24 pF to VSS
                    ^ VBN (input sinks), VBT (tails), VBB and VBC (boosters)             ^ VBL (follower sinks)
           patra_bias (weak-inversion beta multiplier on rsil, start-up)

=============== ==================================================================================== =========================
Cell            Contents                                                                             View
=============== ==================================================================================== =========================
patra_core      both RGCs with cascoded boosters, CD, the degenerated pair M3A/B with tails M4A/B,   xschem, drawn and extracted
                loads R3A/B, RS and CS
patra_buffer    source followers M6A/B with sinks M7A/B                                              xschem
patra_bias      beta multiplier, start-up, VBN, VBT, VBL, VBB and VBC with decoupling                xschem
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
VDD     supply    1.14 to 1.26 V, shared with logic
VSS     ground    photodiode anode and bottom plate of CD
======= ========= ====================================================================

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

The five sign-off corners are tt (1.2 V, 27 C), slow_cold and slow_hot (ss, wcs passives, 1.14 V, 0 and 85 C) and fast_cold and fast_hot (ff, bcs passives, 1.26 V, 0 and 85 C). The crossings of signoff/crossings.toml add ss with bcs passives and ff with wcs passives and ff at 1.14 V (doc/crossings.rst).

Electrical characteristics
--------------------------

Every figure below comes from ``signoff run signoff/patra.toml --only spec`` at commit d1c10ee, in which all 20 items passed. Each bench simulates the extracted core with the buffer and the bias as schematics, which signoff's table labels "on the schematic" because two of the three cells are schematics. The specification states the transimpedance, the noise and the offset on the schematic, so the extracted core is the stricter case for them. The worst value is taken over the five corners, and over the mismatch samples where a row has them (10 samples a corner for the supply gain, 30 at tt for the offset).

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
     - 1.37 GHz
     - 1.06 GHz
     - slow_hot
     - extracted core, ac bench
   * - Peaking
     - 1.5 dB or less
     - 0.50 dB
     - 0.72 dB
     - slow_cold
     - extracted core, ac bench
   * - Input-referred noise, 1 MHz to 1 GHz
     - 1.2 uA rms or less
     - 0.512 uA
     - 0.561 uA
     - fast_hot
     - extracted core, .noise
   * - VDD to differential output gain, 1 MHz to 1 GHz
     - -20 dB or less
     - -36.6 dB (worst sample)
     - -24.0 dB
     - slow_cold, sample 7
     - extracted core, psrr bench
   * - Output offset at zero photocurrent, untrimmed
     - 15 mV or less
     - 6.42 mV (worst sample)
     - 6.42 mV
     - tt, sample 23 of 30
     - extracted core, dc bench
   * - Supply current at 1.2 V
     - 3.3 mA or less
     - 2.47 mA
     - 2.47 mA
     - tt
     - extracted core, dc bench
   * - Vertical eye opening, PRBS7 at 1.25 Gb/s beside switching logic
     - 15 mV or more
     - 38.5 mV
     - 30.9 mV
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
     - 63.3 mV
     - 54.7 mV
     - slow_hot
     - extracted core, eye bench
   * - Phase margin of the signal booster loop
     - 45 degrees or more
     - 71.1 degrees
     - 70.2 degrees
     - slow_cold
     - extracted core, loop bench
   * - Phase margin of the dummy booster loop
     - 45 degrees or more
     - 71.1 degrees
     - 70.5 degrees
     - slow_cold
     - extracted core, loop bench
   * - Start-up settling after the supply reaches 95 %
     - 1000 ns or less
     - 127 ns
     - 232 ns
     - slow_cold
     - extracted core, startup bench
   * - Supply current after start-up
     - 1.0 mA or more
     - 2.46 mA
     - 1.92 mA
     - slow_cold
     - extracted core, startup bench
   * - Largest mirror error against the ratio (project row)
     - 10 % or less
     - 2.4 %
     - 6.0 %
     - slow_cold
     - extracted core, dc bench
   * - Model bandwidth error against the transistors
     - 10 % or less
     - 1.4 %
     - 3.4 %
     - fast_hot
     - model against the extracted core, model bench
   * - Model bandwidth (project row)
     - 0.9 GHz or more
     - 1.39 GHz
     - 1.09 GHz
     - slow_hot
     - model, model bench
   * - Model noise error against .noise (project row)
     - 10 % or less
     - 1.4 %
     - 1.8 %
     - fast_cold
     - model against the extracted core, model bench
   * - Supply gain at tt without mismatch (project row supply_gain_matched)
     - -50 dB or less
     - -51.9 dB
     - -51.9 dB
     - tt
     - extracted core, psrr bench
   * - Core bandwidth from IN to DP and DN, buffer as load
     - 0.9 GHz or more
     - 1.41 GHz
     - 1.09 GHz
     - slow_hot
     - extracted core alone, ``signoff sim signoff/patra_core.toml core_ac`` at commit d1c10ee

The stretch goals gate nothing. The supply gain at tt without mismatch is -51.9 dB against a goal of -34 dB, which is met, and the bandwidth at tt is 1.37 GHz against a goal of 1.5 GHz, which is missed. Up to 2 GHz the supply gain at tt peaks at -41.5 dB.

The drawn core passes DRC, LVS and extraction in signoff/patra_core.toml. The crossings of signoff/crossings.toml are given in doc/crossings.rst.

Other figures of the same run, at the five corners:

=========== ============ ============ ============= ============= ============== ==============
Corner      Mirror error Booster gain Output common Supply        Ready, 10 ns   Ready, 10 us
                                      mode          current       ramp           ramp
=========== ============ ============ ============= ============= ============== ==============
tt          2.4 %        2.18         0.566 V       2.47 mA       0.13 us        4.2 us
slow_cold   6.0 %        2.17         0.496 V       1.99 mA       5.2 us         3.1 us
slow_hot    3.8 %        2.25         0.488 V       2.04 mA       3.8 us         4.4 us
fast_cold   5.1 %        2.13         0.643 V       3.05 mA       2.0 us         3.2 us
fast_hot    5.9 %        2.18         0.627 V       3.05 mA       1.9 us         2.6 us
=========== ============ ============ ============= ============= ============== ==============

The mirror error is the largest of thirteen copies against their diodes (the input sinks, tails, boosters and buffer sinks, and the PMOS legs of the bias cell), the booster gain is the loop gain at 30 MHz (signal and dummy agree within 0.01), and the output common mode and supply current are those of the dc bench at zero photocurrent, at each corner's supply. The ready time runs from the supply reaching 95 % until the reference current is within 5 % and both booster gates within 5 mV of their operating points. The booster gates recharge through RB into CC inside the booster loop, so the circuit is ready microseconds after the bias has settled.

Interface
---------

The outputs sit at 0.49 V (slow_hot) to 0.64 V (fast_cold), set by the followers' gate-source voltage below DP and DN. A DC-coupled limiting stage with an NMOS input pair at this common mode keeps only about 0.1 V for its tail at the slow corners, at 1.14 V. A PMOS input pair, or an AC-coupled input with its own bias, suits the range. The outputs are specified into 50 fF each.

Typical curves
--------------

``make plots`` runs the benches behind these curves with ``signoff sim`` and draws them with doc/figures/figures.py. doc/figures/runs.txt lists the command and commit of every run. Each curve is of the extracted core with the buffer and the bias as schematics.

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

   Supply gain of PATRA beside that of a single-ended RGC built from the same signal-side devices (benches/rgc_single.sp), simulated in the same run at tt (benches/supply_compare.sp). Referred to the input, PATRA's supply gain is 63.4 dB under the single RGC's at 100 MHz and at least 53.9 dB under it from 1 MHz to 1 GHz.

.. figure:: figures/noise_density.png
   :width: 80%

   Input-referred noise current density at the five corners (noise bench).

.. figure:: figures/startup.png
   :width: 80%

   Start-up at slow_cold from a dead supply, with 10 ns and 10 us ramps (startup bench).

Behavioural model
-----------------

model/patra.va carries the transimpedance with its poles and the degeneration zero, the input impedance, the supply coupling, the input-referred noise and the output common mode. It is fitted at each corner from block responses of the transistor circuit with the core extracted, and its bandwidth agrees with the transistors' within 2.2 to 5.8 %. doc/model.rst gives its equations, parameters and fit.

Long PRBS7 records run on the model fitted at each corner, for 2,000 periods (254,000 bits), once on a quiet supply and once with the eye bench's ripple on the model's supply, with the input noise added as a seeded random current whose density is an estimate from .noise (``make long-prbs`` on the circuit and model of commit b0a4e44, before the core was redrawn, doc/long_prbs.rst). These figures come from the model, not from the transistors. A run on the redrawn core failed at two corners, where the ripple record stopped with a timestep too small, and is described in doc/long_prbs.rst.

=========== ============ ======= ============ ================ ======= ============
Corner      Eye, quiet   Q       BER estimate Eye, ripple      Q       BER estimate
=========== ============ ======= ============ ================ ======= ============
tt          34.3 mV      17.2    3e-66        34.3 mV          17.9    8e-72
slow_cold   35.7 mV      13.6    2e-42        35.3 mV          11.4    3e-30
slow_hot    45.7 mV      13.6    1e-42        45.8 mV          12.4    1e-35
fast_cold   26.8 mV      23.5    7e-123       26.6 mV          13.2    3e-40
fast_hot    34.7 mV      21.8    3e-105       34.1 mV          17.4    9e-68
=========== ============ ======= ============ ================ ======= ============

The Q-factor estimates are far beyond what 254,000 bits can show, and below about 1e-12 they say only that the eye has margin, because neither the Gaussian tails nor the white estimate of the noise is known that far out.

Layout
------

The core is drawn by layout/patra_core.tcl in Magic and measures 79.9 x 86.0 um, with a band of about 80 x 18 um at the top kept free for the range capacitors and switches. Its two sides are drawn as electrical mirror images: every matched track pair lies between VSS tracks with equal lengths and neighbours, the resistor joints of both halves are equally long, no VDD lies under a CC unit, the booster gates are joined by mirrored metal4 runs, and CD sits between the halves of CS at the photodiode's 0.24 pF. The two RGCs, the pair, its tails and the resistors are in common-centroid rows with dummies, CS is split into two halves mirrored about the axis, and CC is four units with A and B on the diagonals. At tt without mismatch the extracted core's supply gain is -51.9 dB, against -74.1 dB on the schematic, held by the project's row supply_gain_matched at -50 dB or less. Every row of the sign-off simulates the extracted core, with the buffer and the bias as schematics.

.. image:: patra_core_layout.png
   :width: 60%
