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

The two highres crossings sit at 1.14 V because the supply cancels in the pair's own VDS but not in the tails' (VDD - I1 R1 - VGS3) or in the RGC stack. On the schematic with wire loads (commit 54095cf), runs of the dc bench at both supplies gave a least saturation margin of 262 mV at 0 C and 192 mV at 85 C at 1.26 V, against 251 mV and 180 mV at 1.14 V. The booster loop gain still rises a little with the supply, although the cascodes now hold the booster current to its ratio. On the extracted core (``signoff sim signoff/crossings.toml loop --corner fast_cold_highres,fast_hot_highres --at vdd=1.14,1.26`` at commit bb754c3) the gain is 2.33 to 2.39 at 1.26 V and 2.29 to 2.34 at 1.14 V, and the phase margin is 66.0 degrees at fast_cold_highres and 1.26 V, the least of these runs.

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
     - vos, idd, vocm, sat_margin (M1 to M8 of both sides), mirror error
   * - patra_core, low range
     - low_ac
     - zt, bw, peaking with BWLO high
   * - patra_bias
     - startup
     - settle, and the supply current after both ramps
   * - whole circuit
     - eye
     - eye, headroom, ripple

The rows headroom and ripple of signoff/crossings.toml hold the eye run at all five crossings. The short benches have no rows there, so a crossing that stops working shows in the printed figures and must be mended and kept as a row. ``make crossings`` runs every bench once at every crossing with ``signoff sim signoff/crossings.toml``, one run at a time (``make -j3 crossings`` runs three at once), and writes build/crossings/summary.txt. It fails when a run fails or prints no figure. It is not part of ``make check``.

Results
-------

The figures below were made by ``make -j2 crossings`` at commit bd8532d, on the extracted core with the buffer, the bias and the offset loop as schematics, and OCEN, BWLO and PD low except where a bench of the modes sets them. Every bench ran at every crossing, and every figure with a limit met it except the low range's bandwidth at two crossings (below). The dc bench also prints the largest mirror error of thirteen copies (the project's row mirror_error holds it at the five locked corners).

.. list-table::
   :header-rows: 1

   * - Crossing
     - zt (dBOhm)
     - bw (GHz)
     - peaking (dB)
     - idd (mA)
     - vocm (V)
     - sat_margin (mV)
     - mirror error (%)
     - booster_gain
     - pm (deg)
     - settle (ns)
     - eye (mV)
     - headroom (mV)
     - ripple (mV)
   * - slow_cold_lowres
     - 57.2
     - 1.55
     - 0.30
     - 2.62
     - 0.482
     - 205
     - 6.6
     - 1.96
     - 76.4
     - 242
     - 28.9
     - 170.3
     - 55.0
   * - slow_hot_lowres
     - 59.4
     - 1.23
     - 0.24
     - 2.68
     - 0.470
     - 150
     - 4.9
     - 2.06
     - 75.4
     - 223
     - 36.9
     - 113.6
     - 54.4
   * - fast_hot_lowsupply
     - 59.7
     - 1.19
     - 0.19
     - 2.91
     - 0.534
     - 104
     - 2.3
     - 2.13
     - 74.7
     - 180
     - 38.3
     - 97.5
     - 62.0
   * - fast_cold_highres
     - 60.2
     - 1.28
     - 0.58
     - 2.17
     - 0.565
     - 177
     - 2.2
     - 2.24
     - 70.3
     - 87
     - 40.9
     - 170.1
     - 62.8
   * - fast_hot_highres
     - 62.3
     - 0.98
     - 0.52
     - 2.20
     - 0.553
     - 97
     - 3.4
     - 2.29
     - 71.5
     - 167
     - 51.4
     - 89.5
     - 62.2
   * - limit
     - 56 or more
     - 0.9 or more
     - 1.5 or less
     - 3.3 or less at tt
     -
     -
     - 10 or less at the locked corners
     -
     - 45 or more
     - 1000 or less
     - 15 or more
     - 50 or more
     - 50 or more

idd is the dc bench's mean supply current, and settle the slower of the two start-up ramps. pm is the smaller of the signal and dummy loops, whose booster gains agree within 0.003. sat_margin is the least saturation margin of M1 to M8 of both sides at zero photocurrent, where the core's devices are read from replicas that see their terminal voltages. The crossings are run without a mismatch draw, and the offset row with its 30 samples stays at the locked corners. The supply current after both start-up ramps was 2.20 mA or more (limit 1.0 mA).

slow_cold_lowres gives the lowest transimpedance of any run, 57.2 dBOhm, 1.2 dB above the limit, and the smallest eye, 28.9 mV. Its mirror error of 6.6 % is the largest of any run. It is set by the PMOS leg M14, whose drain sits one booster diode and one cascode diode above VSS, and whose current is the largest at this crossing because the bias current goes as 1/RREF. A VBC diode at the cascodes' density left M14 10.9 % low and the booster gain at 1.99 (``make -j3 crossings`` at commit b845786), and the VBC diode M16 now runs at half the cascodes' density. The booster gain of 1.96 here and 2.06 at slow_hot_lowres are below the 2.1 to 2.5 window, and both loops keep 74 degrees or more. No row holds the gain itself.

fast_hot_highres gives the least headroom over the eye run, 89.5 mV, and the least dc saturation margin, 97 mV, both set by the booster M2, whose drain sits near VBB, lowest at the fast, hot corners. Both are 40 mV or more above the row's 50 mV. Its bandwidth of 0.976 GHz is the lowest of the crossings, 8 % above the limit (1.020 GHz at commit f2b2684, before the low range's switches and their wiring on ro). fast_hot_lowsupply follows with 97.5 mV of headroom.

fast_cold_highres has the smallest phase margin of any run, 70.3 degrees, and the highest peaking of the crossings, 0.58 dB.

The low range's bench low_ac runs at every crossing too, in the same run. Its pole is R1 (rsil) against the range capacitor (cap_cmim), so it follows the passives and the temperature more than the transistors, and the crossings that set the passives against the transistors give the widest spread of any run.

================== ============ ============== ============ ============
Crossing           bw (GHz)     zt (dBOhm)     peaking (dB) idd (mA)
================== ============ ============== ============ ============
slow_cold_lowres   0.852        59.4           0.008        2.62
slow_hot_lowres    0.641        61.5           0.012        2.68
fast_hot_lowsupply 0.594        62.0           0.011        2.91
fast_cold_highres  0.566        62.9           0.009        2.17
fast_hot_highres   0.429        65.0           0.013        2.20
limit              0.45 to 0.8  59 or more     1.5 or less
================== ============ ============== ============ ============

fast_hot_highres falls 4.6 % under the window's lower end and slow_cold_lowres lies 6.5 % over its upper end. The two are 1.98 times apart, against the window's 1.78, so no one capacitor holds both, and the five locked corners already fill the window to within 2.6 % at each end. signoff/pending lists the case, and doc/failures.rst records the sizing trials. A trimmed capacitor would be the repair. The transimpedance holds at every crossing, with 0.4 dB to spare at slow_cold_lowres.

The modes' benches ocl_dc and pd run at every crossing too. ocl_dc has the loop on at 0, 50 and 100 uA of mean photocurrent, and pd powers down at zero photocurrent, wakes, and powers down again with OCEN high and 50 uA. Their figures below are from the make targets build/crossings/CROSSING/ocl_dc.log and pd.log at commit e584bc2, run again after the offset loop's converter was moved onto VSS.

.. list-table::
   :header-rows: 1

   * - Crossing
     - residual offset (mV)
     - sink margin (mV)
     - idd with the loop on (mA)
     - idd_pd (uA)
     - idd_pd_ocen (uA)
     - wake (us)
     - ocl_recover (us)
   * - slow_cold_lowres
     - 0.23
     - 129.6
     - 2.74
     - 0.013
     - 0.033
     - 0.41
     - 1.15
   * - slow_hot_lowres
     - 0.18
     - 57.6
     - 2.80
     - 0.222
     - 0.231
     - 0.36
     - 1.31
   * - fast_hot_lowsupply
     - 0.22
     - 134.4
     - 3.04
     - 2.652
     - 2.645
     - 0.25
     - 1.07
   * - fast_cold_highres
     - 0.11
     - 224.9
     - 2.28
     - 0.091
     - 0.109
     - 0.30
     - 1.50
   * - fast_hot_highres
     - 0.29
     - 159.3
     - 2.30
     - 2.651
     - 2.647
     - 0.31
     - 1.71
   * - limit at the locked corners
     - 5 or less
     - 50 or more
     - 3.3 or less at tt
     - 10 or less
     - 10 or less
     - 2 or less
     - 10 or less

No mismatch is drawn at the crossings, and the rows of signoff/modes.toml hold these figures at the five locked corners only. The sinks' margin of 57.6 mV at slow_hot_lowres is the least of any run without mismatch. On the locked corners the least sample is 68.4 mV at slow_hot, and 10 mismatch samples there spread the margin by about 11 mV sigma, so a mismatch draw at slow_hot_lowres could fall under 50 mV. No row holds it there.

