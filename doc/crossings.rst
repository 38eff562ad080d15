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

The two highres crossings sit at 1.14 V because the supply cancels in the pair's own VDS but not in the tails' (VDD - I1 R1 - VGS3) or in the RGC stack. Runs of the dc and loop benches at both supplies (``signoff sim signoff/crossings.toml dc loop --corner fast_cold_highres,fast_hot_highres --at vdd=1.14,1.26``) gave a least saturation margin of 262 mV at 0 C and 192 mV at 85 C at 1.26 V, against 251 mV and 180 mV at 1.14 V. The booster loop is the exception, because its gain rises with the supply (2.66 to 2.69 at 1.26 V, 2.52 to 2.54 at 1.14 V) and its phase margin falls to 76.9 degrees at fast_cold_highres, still far above 45 degrees.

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

The figures below were made by ``make crossings`` at commit 54095cf, on the schematic with wire loads. Every figure met its limit at every crossing, and no row was added. The runs took 3 minutes 29 seconds of CPU, most of it in the five eye runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - zt (dBOhm)
     - bw (GHz)
     - peaking (dB)
     - vos (mV)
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
     - 56.6
     - 1.75
     - 0.07
     - 0.00
     - 2.82
     - 0.47
     - 197
     - 2.13
     - 85.2
     - 166
     - 26.7
     - 164
     - 55.1
   * - slow_hot_lowres
     - 58.6
     - 1.36
     - 0.06
     - 0.00
     - 2.82
     - 0.47
     - 148
     - 2.12
     - 86.1
     - 139
     - 33.9
     - 115
     - 54.5
   * - fast_hot_lowsupply
     - 59.0
     - 1.29
     - 0.02
     - 0.00
     - 3.12
     - 0.53
     - 191
     - 2.25
     - 84.4
     - 106
     - 35.3
     - 178
     - 62.2
   * - fast_cold_highres
     - 59.9
     - 1.34
     - 0.28
     - 0.00
     - 2.44
     - 0.54
     - 251
     - 2.54
     - 79.0
     - 104
     - 39.1
     - 250
     - 62.9
   * - fast_hot_highres
     - 61.8
     - 1.04
     - 0.25
     - 0.00
     - 2.42
     - 0.54
     - 180
     - 2.52
     - 80.7
     - 83
     - 49.2
     - 194
     - 62.4
   * - limit
     - 56 or more
     - 0.9 or more
     - 1.5 or less
     - 15 or less
     - 3.3 or less at tt
     -
     -
     -
     - 45 or more
     - 1000 or less
     - 15 or more
     - 50 or more
     - 50 or more

idd is the dc bench's mean supply current, and settle the slower of the two start-up ramps. pm is the smaller of the signal and dummy loops, whose booster gains agree within 0.001. The crossings are run without a mismatch draw, so vos only shows that the two halves balance. The offset row with its 30 samples stays at the locked corners. The supply current after both start-up ramps was 2.48 mA or more (limit 1.0 mA).

slow_cold_lowres gives the lowest transimpedance of any run, 56.6 dBOhm against 57.1 dBOhm at fast_cold, because cold bcs rsil makes R1 and R3 smallest and the slow pair has less gain than the fast one. Its 0.6 dB (7 %) above the limit is the smallest margin in these runs. The headroom is 164 mV, and the booster gain of 2.13 is at the low end of the 2.1 to 2.5 window.

slow_hot_lowres is the headroom case of the review. The eye run leaves 115 mV at the ripple trough, and the dc bench's least saturation margin is 148 mV, the lowest of the crossings. Its closest figure is the ripple, 54.5 mV against 50 mV, which is the bench's own condition for the headroom to count. Of the circuit's own figures the transimpedance is closest, 2.6 dB above its limit.

fast_hot_lowsupply keeps every device that the dc bench watches, the pair, the tails and the buffer sinks among them, in saturation with 191 mV of margin, and the outputs sit at 0.53 V, inside 0.3 to 0.6 V. The supply current is 3.12 mA at 1.14 V. The specification states its limit only at tt and 1.2 V, where it is 2.68 mA. The closest figure is the ripple, 62.2 mV, and of the circuit's own figures the transimpedance, 3.0 dB above its limit.

fast_cold_highres has the highest booster gain, 2.54, just above the 2.1 to 2.5 window. The phase margin is 79.0 degrees and the peaking 0.28 dB, so the loop stays well damped. The closest figure is the ripple, 62.9 mV, and of the circuit's own figures the bandwidth, 1.34 GHz.

fast_hot_highres gives the lowest bandwidth of any run, 1.04 GHz against 1.10 GHz at slow_hot, which has the same supply, temperature and passives with slow transistors. It is the closest figure at this crossing. The bw row is judged on the extracted core, and the extraction can take 13.6 % off the schematic's 1.04 GHz before the row fails, against the 12.5 % that the bandwidth budget expects from the schematic to the extracted core at typical.
