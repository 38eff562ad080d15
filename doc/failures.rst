Design failures
===============

Each failure met on the benches is kept here with its cause and fix, and every attempt at a row that stays unmet is recorded too. A figure names the run that made it. Runs named ``signoff sim`` were made with ``signoff sim signoff/patra.toml BENCH --corner CORNER`` on the schematic with wire loads, at the commit given.

Offset over the mismatch samples
--------------------------------

The first cut (input sinks M5 80/0.5 um, pair M3 50/0.2 um, tails M4 75/0.5 um, followers M6 60/0.3 um) missed row offset at every corner, with 17.2 to 17.9 mV on sample 20 against the 15 mV limit (dc bench, 30 samples, commit 2053d76). In that sample the RGC outputs differed by 6.7 mV, because M5A carried 2.4 % more current than M5B, and the pair added its own threshold difference of 3.6 mV.

The cause was found by running the dc bench at tt with 300 samples, leaving the kit's mismatch on one group of devices at a time (instance parameter mm_ok=0 on the rest, in a scratch copy of the netlists). With M5 at 120/0.75 um and M3 at 75/0.2 um the signed offset had 4.66 mV sigma in total, of which the input sinks gave 2.82 mV, the pair 2.94 mV, the followers and their sinks 1.2 mV each, the resistors 0.88 mV and every other group less than 0.9 mV. The kit draws a length mismatch of 2 nm sigma that does not scale with area, so a pair at L = 0.2 um carries about 1 % of current mismatch however wide it is. The input sinks' share is their gm/ID times the drop across R1, which the transimpedance fixes, so only area lowers it.

Attempts, each at tt unless named:

1. M5 120/0.75 um, M4 112.5/0.75 um (the VBN diode at the same length), M3 100/0.2 um. The worst sample fell to 10.2 mV, but the bandwidth fell from 1.81 to 1.04 GHz, and to 0.82 GHz at slow_hot, because M3's gate capacitance loads the RGC output. Rejected.
2. M3 75/0.2 um with each half of CS at 13 x 13 um. The worst sample stayed at 16.0 mV, because the pair's length mismatch was untouched (2.94 mV sigma alone).
3. M5 160/1.0 um, M4 150/1.0 um, the VBN diode 16/1.0 um, M3 60/0.4 um, M6 90/0.3 um, and each half of CS at 15 x 15 um to put the degeneration zero back on the slower RGC output pole. The signed offset has 2.97 mV sigma over 300 samples, the worst of the 30 locked samples is 6.2 to 6.8 mV over the five corners, and the bandwidth is 1.37 GHz at tt and 1.08 GHz at slow_hot with 0.32 dB of peaking (commit 00e9018). This is the design.

Booster loop gain
-----------------

The loop bench gave a booster loop gain of 1.76 to 1.81 over the five corners (commit 20839e6), under the 2.1 to 2.5 that the budget sets. R2 dropped 0.22 V as planned, but M2 (24/0.3 um at about 9 uA/um, biased from VBL at the density of the buffer sinks) ran at a gm/ID of 12 instead of 16. The phase margin was 92 to 97 degrees, so no row failed, but the input impedance was about 10 % above the plan's.

Attempts:

1. M2 at 48/0.3 um with CC at 30 x 30 um, still on VBL. The loop gain rose to 2.9 to 3.1 with 74 degrees, but M2's current doubled with its width, the supply current rose by 0.31 mA at tt and the least saturation margin of the dc bench fell from 258 to 101 mV. Reverted.
2. A third bias line VBB for the boosters, from its own PMOS leg (20 uA) and a diode of 10/0.3 um at 2 uA/um, with M2 at 60/0.3 um and CC at 38 x 38 um (ten times the 0.19 pF gate load of M2 with its Miller capacitance, measured in AC because the kit's cgg leaves out the overlap). M2 carries 0.2 mA at a gm/ID of 17, and its drain sits 0.65 V above the diode's, which the diode's width allows for. The loop gain is 2.37 to 2.40 with 80 to 83 degrees at the five corners, the bandwidth at slow_hot rose from 1.08 to 1.10 GHz, and the headroom at slow_hot_lowres from 96 to 115 mV (commit 7836b43). This is the design. VBL now feeds only the buffer sinks.

Outside the locked corners the gain follows the density of M2, which goes as 1/RREF. On the extracted core, ``make crossings`` (commit be3eb3b) gave 2.11 to 2.12 at the ss crossings with bcs rsil and 2.49 to 2.52 at the ff crossings with wcs passives, all at 1.14 V, and ``signoff sim signoff/crossings.toml loop --at vdd=1.26`` at commit 8ca148e gave 2.63 to 2.68 at the ff crossings with wcs passives, with 76 to 86 degrees throughout (doc/crossings.rst). The spread is wider than the 2.1 to 2.5 window, so no centre holds every crossing inside it. Damping holds everywhere, and no row gates the gain itself.

Drawn core connectivity
-----------------------

The first drawings of patra_core failed LVS until five slips were found from the nets that netgen could not match, and mended in layout/patra_core.tcl:

1. The second halves of R2, which are entered at their top pads, were joined at the ends meant for a run entered at the bottom, so two of their segments were in parallel. The half procedure now takes the end at which a run is entered.
2. The metal4 column of bg_s landed on the VSS patch of the booster row's right dummy, which shorted the booster gate to ground. It now lands on the gate track inside the row.
3. The columns of DN and sp were 0.4 um apart with 0.4 um widths, so they touched. Columns are now listed in one table and kept 2 um apart.
4. The tails' sn track covered the B halves only, so the column that met it beyond the A half landed on nothing.
5. The tab that joins CS2's top plate to its landing ran upward into CD's top plate, which shorted in_d to sn.

Magic also writes the rhigh resistors without their nSD and EXTBlock layers, so the kit's extraction saw no device (a known trap of the kit). layout/rhigh_layers.py copies each rhigh cell's pSD onto both layers after Magic writes the GDS.

Extracted bandwidth
-------------------

The first LVS-clean drawing, which was not committed, gave 0.898 GHz at slow_hot against the 0.9 GHz limit (``signoff sim signoff/patra.toml ac --corner slow_hot`` on the extracted core, with each half of CS at 15 x 15 um). The schematic with wire-load estimates had given 1.10 GHz there. Magic put 39 to 43 fF on the RGC outputs ro_s and ro_d, 31 fF on DP and DN and 76 to 84 fF on sp and sn, against the 5 to 8 fF that the estimates held. Removing the extracted capacitors of one net pair at a time from the netlist of the core bench raised the bandwidth by 14 % for ro_s and ro_d, 10 % for DP and DN, 4 % for sp and sn and under 1 % for any other pair. Much of the RGC output load was coupling between the two sides (7.6 fF from ro_s to ro_d and 6.6 fF from DP to DN), which counts twice for a differential signal, because the two sides ran on neighbouring tracks and columns 0.8 um apart.

Attempts:

1. The resistor row's tracks were set 1.5 um apart with a joint or supply track between the two sides of each signal, the right-hand columns 2 um apart, and each row's tracks ordered so that the two sides meet only at the pair's sources and the RGC inputs. The bandwidth at slow_hot rose to 0.946 GHz with 0.25 dB of peaking, and at tt to 1.21 GHz (commit 19b36ff).
2. Each half of CS was enlarged from 15 x 15 um to 15 x 19.3 um (0.87 pF in all), to put the degeneration zero back under the heavier RGC output pole. The bandwidth at slow_hot is 0.974 GHz with 0.65 dB of peaking, at tt 1.26 GHz with 0.47 dB, and at the fast, hot, high-resistor crossing 0.944 GHz (commit 8ca148e). This is the design. CS was drawn as a rectangle so that the core stays within 80 um in both directions.

The start-up fault that the bench did not catch
------------------------------------------------

With the start-up device M13 left out (tests/faults/no_startup.patch), the bias still started at four of the five corners, because the supply ramp itself pulls the beta multiplier out of its zero-current state. At slow_cold it stayed dead after both ramps (4.2 nA of reference current), and the start-up bench stopped with an error, which voids the run instead of failing a row, so ``signoff run signoff/patra.toml --only faults`` reported the fault as not caught (commit 8ca148e with the fault entries). The bench now reports a bias that ends more than 5 % from its operating point, or 50 % from nominal, as not settled, with settle_ns over the whole run after the supply reached 95 %. With the fault, slow_cold then gives 2000 to 2500 ns and 0.013 mA, against 1000 ns and 1 mA (commit 54670ec).

Behavioural model fit
---------------------

The first fit modelled the input as Rin + sLin shunted by Cin and the pair as a zero over two poles. On the tt block responses of the extracted core it left 3.1 dB of error on the input and RGC and 1.7 dB on the pair, and the model's bandwidth was 1.128 GHz against 1.256 GHz on the transistors, an error of 10.2 % (fitted from a scratch deck with the same analyses as benches/model/blocks.sp, at commit 5d68a70). The RGC's input resistance rises from 1/(gm1 (1 + A0)) to 1/gm1 above the booster's pole, so its impedance turns resistive where an inductor keeps rising. The input was rewritten as the common gate driven by the booster's gain A0 with one pole, which fits within 0.45 dB, and the pair got a third pole. The error is now 1.7 to 4.0 % at the five corners (doc/model.rst).

The supply coupling was first fitted with a signed gain, one zero and one pole over 1 MHz to 6 GHz, and left 12 to 20 dB of error, with the zero driven to its bound at the slow corners. Without mismatch the differential supply gain rises faster than 20 dB a decade up to its peak near 1.5 GHz and falls above it, which one zero and one pole can't follow. The pole is now placed at the peak and the gain and zero are fitted to the magnitude below it, which leaves 1.3 to 9.6 dB of error. No row uses this coupling.
