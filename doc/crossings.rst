Crossings
=========

The five locked corners move process, supply, temperature and the passives together. The specification's ranges also allow combinations that none of them covers, and PATRA is sensitive to some of them. The drops across the resistors move only with temperature, but the bias currents go as 1/RREF whatever the MOS corner. Low (bcs) rsil against slow transistors therefore raises every gate-source and saturation voltage in the RGC stack, and high (wcs) rsil against fast transistors gives the lowest current densities with the largest resistors and capacitors on the signal path. Fast, hot transistors are where the pair left saturation in the first plan, and at 1.14 V its buffer sinks went into triode (doc/design_review.rst, findings 3 and 4).

Each of these crossings is a corner of signoff/crossings.toml, which CI runs whole on every landing:

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - VDD
     - Temperature
     - rsil and cmim
   * - slow_cold_lowres
     - ss
     - 1.14 V
     - 0 C
     - bcs
   * - slow_hot_lowres
     - ss
     - 1.14 V
     - 85 C
     - bcs
   * - fast_hot_lowsupply
     - ff
     - 1.14 V
     - 85 C
     - bcs
   * - fast_cold_highres
     - ff
     - 1.14 V
     - 0 C
     - wcs
   * - fast_hot_highres
     - ff
     - 1.14 V
     - 85 C
     - wcs

The two highres crossings sit at 1.14 V because the supply cancels in the pair's own VDS but not in the tails' (VDD - I1 R1 - VGS3) or in the RGC stack. On the schematic with wire loads (commit 54095cf), runs of the dc bench at both supplies gave a least saturation margin of 262 mV at 0 C and 192 mV at 85 C at 1.26 V, against 251 mV and 180 mV at 1.14 V. The booster loop is the exception, because its gain rises with the supply. On the extracted core (``signoff sim signoff/crossings.toml loop --corner fast_cold_highres,fast_hot_highres --at vdd=1.14,1.26``) the gain is 2.63 to 2.68 at 1.26 V and 2.49 to 2.53 at 1.14 V, and the phase margin falls to 76.4 degrees at fast_cold_highres and 1.26 V, still far above 45 degrees.

Benches
-------

Each block gets its shortest bench that shows whether it still works at a crossing:

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figures
   * - patra_core
     - ac, loop
     - zt, bw, peaking, booster_gain, pm
   * - patra_core and patra_buffer
     - dc
     - vos, idd, vocm, sat_margin (M1 to M7 of both sides)
   * - patra_bias
     - startup
     - settle, and the supply current after both ramps
   * - whole circuit
     - eye
     - eye, headroom, ripple

The rows headroom and ripple of signoff/crossings.toml hold the eye run at all five crossings. The short benches have no rows there, so a crossing that stops working shows in the printed figures and must be mended and kept as a row. ``make crossings`` runs every bench once at every crossing with ``signoff sim signoff/crossings.toml``, one run at a time (``make -j3 crossings`` runs three at once), and writes build/crossings/summary.txt. It fails when a run fails or prints no figure. It is not part of ``make check``.

Results
-------

The figures below were made by ``make -j3 crossings`` at commit be3eb3b, on the extracted core with the buffer and the bias as schematics. Every bench ran at every crossing and every figure met its limit. The runs took 8 minutes 38 seconds of CPU, most of it in the five eye runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - zt (dBOhm)
     - bw (GHz)
     - peaking (dB)
     - idd (mA)
     - vocm (V)
     - sat_margin (mV)
     - booster_gain
     - pm (deg)
     - settle (ns)
     - eye (mV)
     - headroom (mV)
     - ripple (mV)
   * - slow_cold_lowres
     - 57.1
     - 1.52
     - 0.30
     - 2.80
     - 0.470
     - 190
     - 2.12
     - 84.4
     - 166
     - 28.5
     - 158
     - 55.1
   * - slow_hot_lowres
     - 59.2
     - 1.19
     - 0.27
     - 2.79
     - 0.462
     - 139
     - 2.11
     - 85.8
     - 140
     - 36.0
     - 107
     - 54.4
   * - fast_hot_lowsupply
     - 59.5
     - 1.16
     - 0.22
     - 3.09
     - 0.520
     - 194
     - 2.23
     - 84.3
     - 109
     - 37.7
     - 169
     - 62.2
   * - fast_cold_highres
     - 60.3
     - 1.22
     - 0.64
     - 2.42
     - 0.543
     - 254
     - 2.52
     - 78.5
     - 104
     - 41.0
     - 245
     - 62.9
   * - fast_hot_highres
     - 62.3
     - 0.944
     - 0.59
     - 2.40
     - 0.534
     - 184
     - 2.49
     - 80.6
     - 92
     - 51.6
     - 195
     - 62.4
   * - limit
     - 56 or more
     - 0.9 or more
     - 1.5 or less
     - 3.3 or less at tt
     -
     -
     -
     - 45 or more
     - 1000 or less
     - 15 or more
     - 50 or more
     - 50 or more

idd is the dc bench's mean supply current, and settle the slower of the two start-up ramps. pm is the smaller of the signal and dummy loops, whose booster gains agree within 0.007. sat_margin is the least saturation margin of M1 to M7 of both sides at zero photocurrent, where the core's devices are read from replicas that see their terminal voltages. The crossings are run without a mismatch draw, and the offset row with its 30 samples stays at the locked corners. The supply current after both start-up ramps was 2.46 mA or more (limit 1.0 mA).

slow_cold_lowres gives the lowest transimpedance of any run, 57.1 dBOhm against 57.7 dBOhm at fast_cold, because cold bcs rsil makes R1 and R3 smallest and the slow pair has less gain than the fast one. It is 1.1 dB above the limit. Its eye of 28.5 mV is also the smallest of any run, with the least transimpedance and the widest bandwidth. The booster gain of 2.12 is at the low end of the 2.1 to 2.5 window.

slow_hot_lowres is the headroom case of the review. Its headroom of 107 mV over the eye run, set by the input sink M5, is the least of any run and 57 mV above the row, and its dc saturation margin of 139 mV (also M5) is the least as well. The booster gain of 2.11 is the lowest of any run, just inside the window.

fast_hot_lowsupply is the case in which the pair and the buffer sinks left saturation in the first plan. The least saturation margin is 194 mV and the output common mode 0.52 V, and the supply current is 3.09 mA at 1.14 V. The specification states the supply current limit only at tt and 1.2 V.

fast_cold_highres has the highest booster gain, 2.52, just above the 2.1 to 2.5 window. Its phase margin of 78.5 degrees is the lowest and its peaking of 0.64 dB the highest of the crossings, and the loop still stays well damped.

fast_hot_highres gives the lowest bandwidth of any run, 0.944 GHz against 0.974 GHz at slow_hot, which has the same supply, temperature and passives with slow transistors. It is 4.9 % above the limit, the smallest margin of any figure at the crossings.
