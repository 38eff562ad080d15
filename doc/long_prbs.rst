Long PRBS7 records
==================

The eye bench runs two PRBS7 periods on the transistor circuit, which is all that CI can afford. Long records run on the behavioural model instead (doc/model.rst), fitted at the same corner, with the input noise of the transistor circuit added as a seeded random current. ``make long-prbs`` makes four records at each of the five corners, two in the full range (one on a quiet supply and one with the eye bench's supply ripple on the model's VDD), one in the low range and one with the offset loop on, and reports the eye opening and a Q-factor estimate of the bit error ratio of each. It is not part of CI.

Records
-------

For each corner the flow runs the model bench (``signoff sim signoff/patra.toml model --corner CORNER --out build/long_prbs/CORNER/fit``) and reads the fitted card patra_fitted.inc and the transistor circuit's input-referred noise (in_rms_ua of fit.json) from its run folder. model/long_prbs.py then writes the deck build/long_prbs/CORNER/long_prbs.sp, in which the model drives the 50 fF loads from the corner's supply (1.2 V at tt, 1.14 V at the slow corners, 1.26 V at the fast ones) with the photodiode (0.24 pF) on IN, and long_prbs_ripple.sp, the same deck with the rail of ripple.inc in place of the quiet supply.

The photocurrent is the PRBS7 pattern of the eye bench (5 to 45 uA at 1.25 Gb/s with 100 ps edges). Its PWL holds the 25 settling bits (20 ns) and one period, and ngspice repeats the period with ``r=``, so every record is 2,000 periods (254,000 measured bits) from a deck of a few kilobytes. ngspice 45 accepts ``r=`` only on a voltage source, so the PWL is a voltage that drives a 1 S transconductance from IN to ground. A test runs the repeated source over three periods and finds it within 1 pA of the PWL of the whole pattern at every point, the period boundaries included.

The transient uses ``method=gear`` and ``reltol=1e-4`` on one thread, runs 4 unit intervals past the last bit and saves v(outp) and v(outn) alone, interpolated onto a 25 ps grid (1/32 UI).

Supply ripple
-------------

The second record of each corner puts the rail of the eye bench on the model's VDD. The flow simulates the eye bench's logic (benches/logic.sp) on its rail (benches/supply.sp, 3.5 ohm and 90 pF) alone, with the kit's standard cells and the corner header that the model bench was given (header.spice of its run folder), for four clock periods of 3.2 ns in steps of 10 ps. One clock period of the rail is taken from the third period, on a 25 ps grid, and fails unless it lies within 2 % of its swing of the period before. The clock period is read from the logic's pulse source. The period is written as a PWL voltage source, repeated with ``r=0``, that replaces the record's quiet supply. It is played with a delay of 6.25 ps and sampled as much later, so the record sees the rail itself, while its points stay a quarter step clear of the noise's and the photocurrent's breakpoints. The clock starts at time 0 in both decks, so the ripple keeps the eye bench's phase to the data.

The ripple deck leaves out the core's own supply current (about 2.6 mA, or 9 mV of drop across 3.5 ohm), which moves only the common mode of the model. The model's supply coupling matches the transistors' magnitude and not its phase (doc/model.rst), so the ripple record shows the size of the coupled ripple rather than its exact timing against the data.

Noise
-----

ngspice's devices, the model's white_noise sources included, are silent in a transient. The input noise in the records is therefore an estimate from .noise. The model bench integrates the transistor circuit's input-referred noise from 1 MHz to 1 GHz, and the records carry a white current of the same total over that band, whose one-sided density is in_rms / sqrt(1 GHz - 1 MHz) (15.95 pA/sqrt(Hz) at tt for 0.504 uA). Above 1 GHz the density stays white, where the transistor circuit's input-referred density rises with its voltage noise across the input capacitance, so the estimate is low there.

Both the report and the summary state that the noise is such an estimate. The current is a trrandom source across the photodiode: Gaussian values, each held for 25 ps, with seed 1 set by ``setseed`` before the transient. A value of standard deviation sigma held for a step T has the one-sided density 2 sigma^2 T sinc^2(f T), so sigma is the density divided by sqrt(2 T), and the density is 0.2 % low at 1 GHz. As with the photocurrent, the trrandom voltage drives a 1 S transconductance, because ngspice 45's current source never starts a delayed trrandom and steps only on exact breakpoints. The steps are delayed by half a step, which keeps their breakpoints clear of the PWL's.

Before the records the flow runs the noise source alone into 1 ohm for 8 us and fails unless its density over 1 MHz to 1 GHz lies within 5 % of the target. The tests run the same source and find the density within 0.1 % and the integral over the band at 0.551 uA for 0.55 uA. The same seed gives identical records, and another seed gives different ones. A test also runs the record's own deck, as written by the flow, with the photocurrent held at 25 uA and a card of known sections, and finds the standard deviation of the differential output within 12 % of the input noise's density taken through the card's transimpedance and the sinc^2 of the held values (it gave 1.005 times), and the mean within 2 % of 25 uA times the card's transimpedance at low frequency. Every ngspice run of the flow and of its tests fails on an error, an abort, or a "Model issue" or "unrecognized parameter" line. The model bench and the records share one runner for this (model/ngspice.py), which also refuses a deck that does not set ``num_threads=1``, and one path to the compiled model, build/model/patra.osdi.

Measurement
-----------

model/long_eye.py samples the differential output of every bit after the settling bits at delays of 0 to 4 UI from the bit's start, in steps of 1/64 UI. The eye opening is the largest, over the delays, of the lowest one less the highest zero, so it is taken at the best phase and threshold. A best delay at either end of the span fails the measurement. At that delay the means (mu1, mu0) and standard deviations (sigma1, sigma0) of the ones and zeros give::

    Q = (mu1 - mu0) / (sigma1 + sigma0),    BER = 0.5 erfc(Q / sqrt(2))

The standard deviations hold the intersymbol interference as well as the noise, and both are taken as Gaussian. The estimate is printed from its logarithm, because it falls far below what a double can hold. Below about 1e-12 it only says that the eye has margin, since neither the Gaussian tails nor the white estimate of the noise is known that far out.

Records in the modes
--------------------

Each mode has one record a corner, with the eye bench's ripple on the model's supply, and the mode set on the model's instance (doc/model.rst). Its noise is estimated as above from the transistor circuit's .noise in that mode, which the model bench prints as low_in_rms_ua and ocl_in_rms_ua.

======== ==================================== ============ ============ ==========
Record   Instance                             Bit rate     Photocurrent Threshold
======== ==================================== ============ ============ ==========
low      ``bwlo=1``                           625 Mb/s     10 to 30 uA  best
ocl      ``ocen=1``                           1.25 Gb/s    80 to 120 uA zero
======== ==================================== ============ ============ ==========

The low range's record has 13 settling bits (20.8 ns) and runs twice as long as the full range's for the same 2,000 periods. The loop's stimulus starts at its mean of 100 uA and ramps to the first bit over one edge, so the operating point holds the loop at its settled correction, as in the ocl_eye bench. Its eye is taken at zero threshold over the whole record, so baseline wander over the pattern's runs shows. At zero threshold the opening is twice the smaller of the lowest one and the negated highest zero, as measure/eye.py takes it for the short runs, Q is the smaller of mu1/sigma1 and -mu0/sigma0, and the error ratio estimate is 0.25 erfc(mu1/(sigma1 sqrt 2)) + 0.25 erfc(-mu0/(sigma0 sqrt 2)).

Each mode's report is build/long_prbs/CORNER/low/report.txt or build/long_prbs/CORNER/ocl/report.txt. It names the mode, the bit rate, the photocurrent and the threshold, states that the noise is an estimate from .noise in that mode, and gives the same figures as a ripple record without the prefix. ``python3 -m model.long_prbs run ... --record low`` or ``--record ocl`` makes one of them.

A short run at tt, ``python3 -m model.long_prbs run --corner tt --fit FIT --folder FOLDER --periods 50 --record RECORD`` with FIT the run folder of ``signoff sim signoff/patra.toml model --corner tt --schematic --samples 0 -j 1`` on the working tree of commit 5f2e835 before its tests were written (schematic with the range switches), gave:

======== ============= ========= ======== =================== =================== =========
Record   Eye opening   Phase     Q        BER estimate        Noise density       CPU time
======== ============= ========= ======== =================== =================== =========
full     32.84 mV      0.531 UI  27.55    2.4e-167            15.70 pA/sqrt(Hz)   26 s
ripple   32.84 mV      0.531 UI  27.46    2.4e-166            15.70 pA/sqrt(Hz)
low      20.45 mV      0.891 UI  20.50    1.1e-93             16.00 pA/sqrt(Hz)   34 s
ocl      32.68 mV      0.531 UI  26.60    2.7e-156            16.23 pA/sqrt(Hz)   19 s
======== ============= ========= ======== =================== =================== =========

The rail's ripple was 64.18 mV and the noise check 1.0009 in every run.

Report
------

Each corner's build/long_prbs/CORNER/report.txt holds the noise statement, the noise figures and the noise check, then for the quiet record the eye opening (eye_mv), the sampling phase, the threshold, the level statistics, Q and the bit error ratio estimate, then the rail's peak-to-peak ripple (ripple_mv) and the same figures of the ripple record with the prefix ripple\_, and the CPU time of all three ngspice runs. build/long_prbs/summary.txt begins with the noise statement and tabulates periods, eye_mv, q, ber, ripple_mv, ripple_eye_mv, ripple_q, ripple_ber, noise_density_pa and cpu_s for every corner, then each mode's periods, eye_mv, q, ber, ripple_mv, noise_density_pa and cpu_s, under a line that names the mode, its stimulus and its threshold. A corner or mode without a report is listed as failed, and the target fails.

A short run at tt, ``python3 -m measure.long_prbs run --corner tt --fit FIT --folder FOLDER --periods 300`` (the module now lives at model/long_prbs.py) with FIT the run folder of ``signoff sim signoff/patra.toml model --corner tt --samples 0 -j 1`` on the working tree at commit bb754c3 with the files of this page and of doc/model.rst in place, gave:

============ ============= ========= ======== ===================
Record       Eye opening   Phase     Q        BER estimate
============ ============= ========= ======== ===================
quiet        34.83 mV      0.766 UI  11.85    1.1e-32
ripple       34.79 mV      1.063 UI  21.03    1.9e-98
============ ============= ========= ======== ===================

The rail's ripple was 64.18 mV peak to peak, the noise density 16.07 pA/sqrt(Hz) (0.508 uA), the noise check 1.0009, and the three runs took 165 s of CPU time. The ripple costs 0.04 mV of eye, because the model's differential supply gain at tt peaks at -32 dB near 2.1 GHz. The two records are sampled at different phases, since each is sampled where its eye is widest, and the quiet record's level spread there is 1.81 mV against 0.97 mV, which is why its Q is the lower.

Results
-------

The figures below were made by ``make long-prbs`` on the circuit and model of commit b0e6643, with the core drawn with the range switches, and come from the behavioural model with the input noise estimated from .noise in each mode. Every record is 2,000 periods. The loop-on records were made again at commit 4b69155, after the offset loop's converter was moved onto VSS and the model took a supply coupling of its own with the loop on, by the make targets build/long_prbs/CORNER/fit.log and build/long_prbs/CORNER/ocl/report.txt, which ``make long-prbs`` runs. The full-range and low-range records were not run again, because neither the circuit nor the model changed for them. The specification's 15 mV eye limit binds the transistor circuit, not these records. Five of the ten records in the modes stopped with a timestep too small (Failed runs, below), so their corners have no figures.

=========== ============ ======= ============ ============ ============ ======= ============
Full range  Eye, quiet   Q       BER estimate Ripple       Eye, ripple  Q       BER estimate
=========== ============ ======= ============ ============ ============ ======= ============
tt          34.29 mV     15.03   2e-51        64.2 mV      34.28 mV     15.71   6e-56
slow_cold   35.63 mV     12.20   2e-34        56.3 mV      35.59 mV     11.73   5e-32
slow_hot    45.61 mV     12.66   5e-37        55.4 mV      45.48 mV     12.69   3e-37
fast_cold   26.91 mV     22.41   2e-111       72.8 mV      26.64 mV     13.62   1e-42
fast_hot    34.64 mV     19.85   5e-88        71.7 mV      34.20 mV     21.53   4e-103
=========== ============ ======= ============ ============ ============ ======= ============

=========== =============================== ===============================================
Corner      Low range, 625 Mb/s, ripple     Offset loop on, 80 to 120 uA, zero threshold
=========== =============================== ===============================================
tt          20.71 mV, Q 21.09, 5e-99        failed at 31.5 us
slow_cold   failed at 31.6 us               35.27 mV, Q 13.24, 2e-40
slow_hot    26.60 mV, Q 20.07, 7e-90        failed at 31.3 us
fast_cold   15.94 mV, Q 19.02, 6e-81        26.35 mV, Q 13.36, 3e-41
fast_hot    failed at 32.5 us               failed at 32.5 us
=========== =============================== ===============================================

The full range's records took about 1,000 s of CPU time each and the low range's about 1,300 s, three at a time, and the loop's about 1,030 s, two at a time. The low range's eye on the model is smaller than the transistors' two-period eye at the same corner (20.7 against 25.3 mV at tt), because the records carry the input noise estimate and the transistor run does not.

Failed runs
-----------

The run of commit b0e6643 above finished every full-range record, but four records in the modes stopped with a timestep too small on the model's output branches (ndut#flow(outp,vss) or ndut#flow(outn,vss)): the low range at slow_cold at 31.6 us and at fast_hot at 32.5 us, and the loop's at slow_cold at 32.8 us and at fast_cold at 49.4 us, of 406 and 203 us. The flow failed on each, as it must, and ``make long-prbs`` ended with an error. The stops fall at about the same time as those of commit 003b442, which suggests the breakpoints of the repeated sources (the photocurrent, the ripple and the noise steps) drifting together over the record rather than the model itself. It has not been mended, and signoff/pending lists it.

The loop-on records of commit 4b69155 stopped the same way at tt at 31.5 us, at slow_hot at 31.3 us and at fast_hot at 32.5 us, while slow_cold and fast_cold, which had stopped at commit b0e6643, finished. Every stop of commits 003b442, b0e6643 and 4b69155 lies between 30.5 and 61 us, the range in which the spacing of double-precision times is 6.8e-21 s, far above the least step of 3.1e-23 s that ngspice reports, so a step that rounding can't represent is a likely cause. This has not been shown. A copy of the tt deck with ``minbreak=1e-15`` added to its options stopped at the same time.

A run on the mirror-image core (``make long-prbs`` at commit 003b442, whose model was fitted anew at each corner) completed three corners and failed, as the flow must when a record does not finish. The ripple records at tt and slow_hot stopped with a timestep too small at 31.6 and 31.9 us of about 255 us, at the model's output branches (node ndut#flow(outp,vss) and ndut#flow(outn,vss)), and their quiet records had finished. The corners that finished gave, quiet and with ripple: slow_cold 35.76 and 35.69 mV (Q 11.95 and 11.45), fast_cold 27.00 and 26.75 mV (Q 23.09 and 12.63), fast_hot 34.80 and 34.35 mV (Q 19.49 and 18.85). The cause has not been traced.


The first run, with the noise as an undelayed trrandom current source, stopped at every corner between 15.4 and 22.4 us with a timestep too small. The noise breakpoints fell on the PWL's edges, and over the run the two drifted apart by rounding. The second run delayed the current source by half a step and reached the end, but that source never stepped, so its records carried no noise (Q of 40 to 138, and at tt the eye of the noise-free model, 38.20 mV). The noise tests caught it, and the source was moved to a voltage source driving a transconductance, with the noise check added before each record. Both runs were made by ``make long-prbs`` on commit 8db860b, with the flow's first files added.
