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
2. A third bias line VBB for the boosters, from its own PMOS leg (20 uA) and a diode of 10/0.3 um at 2 uA/um, with M2 at 60/0.3 um and CC at 38 x 38 um (ten times the 0.19 pF gate load of M2 with its Miller capacitance, measured in AC because the kit's cgg leaves out the overlap). M2 carries 0.2 mA at a gm/ID of 17, and its drain sits 0.65 V above the diode's, which the diode's width allows for. The loop gain is 2.37 to 2.40 with 80 to 83 degrees at the five corners, the bandwidth at slow_hot rose from 1.08 to 1.10 GHz, and the headroom at slow_hot_lowres from 96 to 115 mV (commit 7836b43). This was the design until the boosters were cascoded ("Mirror currents set by drain-induced barrier lowering" below). VBL now feeds only the buffer sinks.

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

Mirror currents set by drain-induced barrier lowering
------------------------------------------------------

In the operating point at tt the booster M2A carried 200 uA against 121 uA by its ratio, the buffer sink M7A 388 against 290 uA, the input sink M5A 348 against 304 uA and the tail M4A 337 against 285 uA. Each diode sat at 0.32 to 0.41 V of drain voltage, the input sinks at V(IN) (0.34 to 0.50 V over the corners), the tails at 0.45 to 0.61 V, the buffer sinks at the outputs (0.48 to 0.64 V) and the boosters near VDD less 0.2 V. A sweep of the kit's sg13_lv_nmos at 1 to 10 uA/um gave 0.4 to 1.3 /V of relative output conductance at L = 0.3 um and still 0.3 to 0.6 /V at L = 1 um, so lengthening alone can't reach 10 %. The diodes also had other finger widths than their copies (8 against 10 um for the input sinks), which cost 8 % more. The supply current reached 3.30 mA at fast_cold on the extracted core (``signoff sim signoff/patra.toml dc`` at commit be3eb3b).

Attempts, each on scratch netlists at the five corners with ``signoff sim`` of a deck that read every device's current at the operating point:

1. Each booster M2 got a cascode M8 (30/0.13 um) whose gate VBC comes from a diode M16 stacked on the booster's diode M15, so M2 sits at the drain voltage of M15. The tails got their own line VBT, so that their diode can be set apart from the input sinks'. Each remaining diode got the finger width of its copies and a drain lifted above its gate by a resistor, through which a small second diode at the gate draws its current (RN and M17, RT and M19, RL and M20). The boosters came within 1.8 %, but the input sinks spread from -4.7 to +7.1 %, the tails from -1.8 to +7.2 % and the buffer sinks at L = 0.3 um from -4.0 to +9.3 %, and the PMOS leg M14 that feeds VBC lost 5.7 % at slow_cold, where its drain sits 0.15 V under VDD.
2. Buffer sinks at 44/0.5 um in ten 4.4 um fingers, with RT lengthened. Every copy came within 6.1 %, but the supply current was 3.32 mA at fast_cold.
3. The buffer sinks' diode current was cut from 40 to 30 uA (M6 at 1.5 times M4), and RL and RT were re-centred on the spread of their copies' drain voltages. The largest error is 4.0 to 6.1 % over the five corners (M5A, -6.1 % at slow_cold), and the supply current is 2.48 mA at tt and 3.06 mA at fast_cold (``signoff sim signoff/patra.toml dc --corner C --samples 0`` at commit 09a2c50). This is the design, with the VBC diode M16 later widened to half the cascodes' density for M14's headroom at slow_cold_lowres (commit bb754c3, doc/crossings.rst). The input sinks' spread is that of V(IN) itself, which follows VDD and M1's threshold, and is left.

Supply gain after the booster cascodes
--------------------------------------

With the cascodes drawn as a row beside RG, row psrr failed at the slow corners, -17.5 dB at slow_hot sample 8 and -17.9 dB at slow_cold sample 8 against -20 dB, and the nominal gain at slow_hot was -21.3 dB against -26.1 dB before the change (``signoff sim signoff/patra.toml psrr --corner slow_hot``, extracted). Without mismatch the schematic's supply gain is set wholly by the difference between CD and the photodiode: with the photodiode replaced by a cap_cmim equal to CD it falls under -200 dB, and with CD 10 % high at the wcs cap corner it is -26.4 dB at slow_hot, 2.5 dB above the design before the cascodes, because M2 no longer loads R2 with its output resistance and more ripple reaches IN. The drawing added about 13 fF more to in_d than to IN, which moved the balance point, so tt gave -31.5 dB instead of -71.8 dB on the schematic.

1. The bo_d column was moved from beside bo_s under CCA1 to the same depth under CCB1, so each booster gate sees its own side's drain. The gain at slow_hot moved only from -21.3 to -21.5 dB.
2. CD was trimmed from 12.6 to 12.25 um square (0.225 pF) to cancel the excess wiring of in_d. The nominal gain is -49.1 dB at tt, -25.5 dB at slow_hot and -29.6 dB at fast_cold, and the worst sample is -22.3 dB at slow_hot (``signoff sim signoff/patra.toml psrr --corner C`` with 10 samples, at commit 09a2c50). The trim balanced that drawing only, and the mirror-image core below balances IN and in_d by its wiring with CD back at the photodiode's value.

On the mirror-image core, ``make long-prbs`` at commit 003b442 failed at tt and slow_hot, where the ripple records stopped with a timestep too small at 31.6 and 31.9 us, at the model's output branches. The three other corners finished. This is not mended yet (doc/long_prbs.rst).

Ready time of the start-up bench
--------------------------------

The first cut of ready_fast_ns and ready_slow_ns stopped at every corner with "patra_core can't be extracted: the port VBT has no label on a drawn shape of the top cell", because the new ports had reached the schematic before the drawing. It ran once the layout labelled VBT and VBC. A missing vector in the operating point would have given a ready time of zero, because ngspice in batch mode goes on after a failed ``let`` and keeps the vector's old value, so each operating-point value is set to -1 first and the bench stops when one is still -1. tests/test_startup.py runs the bench's control block on a stand-in circuit with known waveforms.

Tests on a fresh machine
------------------------

A clean clone with an empty HOME and a Python environment that held none of the project's packages failed in pytest, because tests/test_figures.py imports matplotlib and no install step named it (1 failed, 139 passed, and no sign-off verdict was printed). The Python packages are now pinned in requirements.txt, and make installs them into build/venv, which it puts first on PATH, so signoff's posts and command benches run in the same environment. With a clone in an empty HOME and a fresh virtual environment first on PATH, ``make test`` passed 140 tests (commit 5892ffb).

Model sections unjudged
-----------------------

The fit reported each section's error but never judged it. The supply coupling (one zero and one pole, with the pole at the peak and a sweep from 1 MHz) was 9.6 dB optimistic at 1 GHz at tt and flat above its pole, because the sweep missed the zero at DC, a resonance near 80 kHz and a notch at 0.7 to 2.3 MHz. A card parameter that the model did not know ran at its default with only a warning from ngspice, and a model with a third less noise passed every row. Each section is now held to a bound stated in model/fit.py, the supply is swept from 1 kHz and written as the difference of the two halves, the card must set exactly the parameters of model/patra.va, the project's own ngspice runs fail on "Model issue" and "unrecognized parameter" lines, and row noise_error compares the model's noise with .noise. On the circuit before the booster cascodes the supply error was 0.54 to 1.14 dB at the five corners (``signoff sim signoff/patra.toml model --corner C`` at commit 5892ffb with the new fit).

The booster cascodes then failed the model bench at four corners (commit b845786). The RGC output gained a resonance between 1.5 and 2.5 GHz that a one-pole booster could not follow (1.03 to 1.50 dB against 1 dB), and the supply gain a notch at 0.95 GHz at tt (9.93 dB against 3 dB). A second notch and a third pole reached only 2.83 dB at tt. The booster now has the pole of the cascode node besides its own, the common gate's Cgs is boosted by (1 + A), a feedthrough capacitance carries the response above 5 GHz, and the buffer has a zero over its pole, which brought the bandwidth error from up to 9.2 % down to 5.8 %. Every section meets its bound at the five corners (commit bb754c3 with the new model, doc/model.rst).

A ripple record first stopped with "timestep too small", because ripple points on a 10 ps grid fell next to the breakpoints of the data and noise sources. The ripple is now on a 25 ps grid delayed by a quarter step.

Supply rejection of the drawn core
----------------------------------

At tt without mismatch the supply gain was -74.1 dB on the schematic and -35.4 dB on the extracted core, and the CD trim above brought it to -49.1 dB only by balancing the drawing's excess on in_d at one corner. With every parasitic capacitance removed from the extracted netlist the gain was -71.7 dB (CD at 12.6 um), and with every named net pair set to the mean of itself and its mirror image -50.3 dB, so the devices were sound and the wiring was not. No single pair explained it. Each of the largest, left alone in an otherwise symmetric netlist, gave -40 to -46 dB (the cross coupling of bg_s to ro_d, bg to bc, cg to bg, ro to VSS, bg to VDD, IN to VSS, DP to VSS), and the residues add as phasors, so removing one that partly cancelled another could make the total worse.

The core was redrawn in steps, each traced with ``signoff sim signoff/patra.toml psrr --corner tt --samples 0`` on the extracted core with CD back at 12.6 um square, and each kept DRC and LVS clean. The steps were drawn in scratch copies of layout/patra_core.tcl and not committed one by one.

1. CD set back to 12.6 um: -32.2 dB.
2. The resistor row redrawn with every matched track pair between VSS tracks at a 0.95 um pitch, the inner halves' joints as long as the outer ones, equal lengths for the ro, DP and DN, sp and sn and bo pairs, and a metal4 VSS shield of equal area under CCA1 and CCB1: -36.6 dB.
3. The booster row's tracks ordered from the top as bg_s, VSS, bc_s, bo_s, bo_d, bc_d, VSS, bg_d: -38.7 dB. A further order of the bg and cg tracks (bg_s, cg_s, cg_d, bg_d) gave -37.1 dB and was reverted.
4. The right-hand columns in mirror order about the centre of CS (sp, dp, cg_s, ro_s, ro_d, cg_d, dn, sn), each pair over one span: -40.7 dB.
5. The gate tracks as one stack under the resistor row and its shield, the booster gates landing on their own plates, and bo_s and bo_d rising equally far inside CCA1 and CCB1: -45.0 dB.
6. A second VSS track below the matched tracks of the M5, M4, M3 and M1 rows: -43.5 dB, kept for the outer VSS on both sides of each pair.
7. CD at the bottom of the right-hand zone, with in_d's TopMetal2 over no IN plate: -36.8 dB. Every column over the full height of CS1 and CS2: -37.9 dB. CD between CS1 and CS2, joined to CCB1 by a TopMetal1 tab: -40.2 dB. Metal4 VSS strips between the columns added about 9 fF to each column and were reverted (-40.9 dB).
8. The tails' tracks taken to the pair's sources through two short columns beside M3 instead of across the right-hand zone: -47.2 dB, and with those columns 1.3 um from in_d's column -50.5 dB. Swapping the two columns gave -49.4 dB and was reverted.
9. In_d's landing column moved clear of CS1 and 2 um from the sp column: -53.9 dB. The core was then grown to 79.9 x 86 um, which leaves a band of about 80 x 18 um for the range capacitors and switches, with the same figure (commit ac5e677).

10. The VDD ends of the resistors were moved to their top pads and a VDD track above the row, clear of every CC unit: -53.9 dB. RG got a dummy segment on each outer side, tied to VSS at both ends, with the M8 row moved to make room: -53.1 dB.
11. Until then bg_d joined CCB2 to CCB1 through a metal4 run and bg_s used a metal5 strap under IN's TopMetal1 strap, so IN to bg_s was 8.65 fF against 5.57 fF for in_d to bg_d. Each side's plates were joined instead by a metal4 run across the gap between the rows of CC, the two runs mirror images, and the gain rose to -44.9 dB. With every extracted capacitance set to the mean of its mirror pair it is -58.7 dB, so the earlier figure had rested on the unequal routes cancelling other differences. Centring the sink, tail and RG rows on the gaps did not help (-44.9 and -45.2 dB), and a metal5 strip of in_d under IN's strap overshot (-43.9 dB).
12. The VSS shield was carried across both top plates' full width, so that the pair's tracks at the right edge of the resistor row no longer face CCB1 alone (-46.7 dB), and IN's strap was shortened to end at the height of in_d's TopMetal2 crossing, with tabs as tall as in_d's, because what it covers in the gap couples to IN and not to in_d: -50.6 dB with 6 um tabs and -51.9 dB with 2.4 um tabs. IN to bg_s is now 6.7 fF against 5.5 fF for in_d to bg_d. This is the design (commit d1c10ee).

With every named pair set to its mirror mean the extraction of step 9 gave -63.0 dB, so the residue is no longer the named pairs' alone. The largest named mismatches left in the final drawing are sp against sn to VSS (4.7 fF, because CS2's bottom plate lies over the resistor row's VSS tracks and CS1's over the M3 and M1 rows), bc_s against bc_d to VSS (2.0 fF, although their drawn overlaps with VSS are the same) and bg_s against bg_d to sp and sn (1.3 fF). Without mismatch the gain at slow_hot and fast_cold (-26 and -29 dB) is set by CD's cap corner against the fixed photodiode, not by the drawing.

Power-down current
------------------

The first power-down took every bias line to its off rail, turned the PMOS mirror off and gated the start-up, and the supply current with PD high at zero photocurrent was 0.03 to 1.3 uA at four corners but 14.1 uA at fast_hot (pd bench on the schematic core with the placeholder offset cell), and 14.9 uA with the offset loop in place (``signoff sim signoff/modes.toml pd --corner fast_hot`` at commit 9c8b6a4). The operating point showed where it went: the input sinks M5A/B leaked 3.19 uA each and the tails M4A/B 3.03 uA each with their gates at VSS, because M1 and M3 stay on in power-down (R2 and R1 pull their gates to VDD) and hold 0.7 V across the sinks. The kit's ff NMOS at 85 C leaks about 17 nA per um at VGS = 0 and L = 1 um, 8 nA at VDS = 0.05 V, and about 1.3 nA at VGS = -0.1 V, so neither a longer sink nor a lower drain voltage would have sufficed, while a source raised above the gate would.

Attempts, at fast_hot:

1. The bias alone. Besides the off rails, the reference branch (M10 and M2) leaked 2.1 uA with pg at VDD, which a pull-down on vc and a series switch MS between M10 and M2 removed, leaving 0.02 uA in the bias. The core's sinks still gave 14.1 uA.
2. A footer switch under the sinks, tried in a scratch copy of the netlist (one NMOS at L = 0.13 um from the sinks' sources to VSS, off with PD): 2.6 uA with 100 um and 3.1 uA with 400 um.
3. The design: each side's M5 and M4 on a footer of its own (MFA, MFB, 120/0.13 um, about 2 mV at 0.4 mA), gated by EN from the bias cell, and the VBN and VBT diodes M7 and M18 on a footer of the same density (MFN, 1/8 of a core footer), so that the copies keep their ratios. Without that footer the M5 copy missed row mirror_error at slow_cold (10.3 %). The power-down current is 2.80 uA at fast_hot and 0.08 uA at tt on the schematic core (commit 72cc9ef).

Hold after a slow supply ramp
-----------------------------

The booster-gate hold was first released by a timer that starts once the bias is live. On the startup bench's 10 us ramp the bias comes up at about 4.5 us, so the hold ended near 5 us while the supply was still rising, and the booster gates were 32 mV off their operating points when the ramp ended, with 2.6 to 5.2 us to the ready band. A capacitor from VDD into a small diode (CR, MR1) and its copy MR2 now keep the timer cleared while the supply rises, so the hold ends 1 to 2.5 us after the ramp, and ready_slow_ns is 0 at every corner (the gates are in their band when the supply reaches 95 %).

Offset loop margin and noise
----------------------------

The first cut of patra_offset met its loop figures at the five corners on the schematic core (corner 224 to 573 kHz, phase margin 62.7 to 74.0 degrees), but on the extracted core the correction sinks' saturation margin was 60.1 mV at slow_hot and 44.5 mV on the worst of 10 mismatch samples, against the 50 mV budget, and the loop added 0.156 uA of input noise at fast_cold, against 0.15 uA (``signoff sim signoff/modes.toml ocl_dc`` and the two noise benches, at commit 319878e). The margin's spread came from V(IN) and V(IND), about 10 mV sigma from the core's own mismatch, and not from the sinks (1.4 mV). The noise was the sinks' channel noise, about 2.2 pA/sqrt(Hz) each, the 50 kohm resistors of the sinks' gate filters below their 10 MHz pole, and the integrator's output stage. MCB was shortened to 1.5 um for a lower saturation voltage at its 127 uA, MCA lengthened to 3 um, the gate filters moved to 20 kohm and 1.5 pF (3 MHz), CI enlarged to 0.73 pF and the output stage strengthened. The worst sample's margin is now 70.7 mV at slow_hot (row ocl_sink_margin) and the added noise 0.147 uA at fast_cold, from ``signoff run`` of signoff/modes.toml and signoff/patra.toml with ``--only spec`` at commit f2b2684. MCA's fixed current still moves from 30 to 47 uA between the slow and fast corners, as every copy of VBN does, and it sets the noise at the fast corners.

Offset loop in power-down
-------------------------

With OCEN high, PD raised after the loop had run drew 118 uA beyond the photocurrent at tt (pd bench, second power-down with 50 uA of light, at commit 1885d7c), decaying only slowly. The park switch MYU pulls the integrator output int_y to VDD when the loop is disabled, and CI coupled that rise onto int_x, the gate of the output device M3, which then sank the park current. A first power-down with OCEN low never showed it, because int_x was already low. MXD now holds int_x at VSS while the loop is parked, the pd bench prints idd_pd_ocen_ua, the supply current in that second power-down less the photocurrent, and the project row idd_pd_ocen holds it at 10 uA or less (0.10 uA at tt and 2.92 uA at fast_hot after the fix). The loop now starts from its parked state after PD falls, so ocl_recover rose from 0.74 to 2.84 us at tt.

Low range corner spread
-----------------------

The low range's bandwidth window, 0.45 to 0.8 GHz, is 1.78 times wide, and a range capacitor on ro alone spreads the bandwidth about as much between slow_hot and fast_cold, because the pole is set by R1 (rsil, 6.02 to 7.98 ohm/sq and 3100 ppm/K) against the capacitor (cap_cmim, 10 % at its corners). Every figure below is from ``signoff sim`` of benches/low_ac.sp on the schematic core, in scratch netlists made while the range devices were sized (the tree of commit f023102 with other sizes), at slow_hot and fast_cold.

1. An rsil bypass of RS in series with a 10/0.13 um switch (2 x 12 um of rsil) and 11 x 11 um capacitors: 0.470 to 0.839 GHz (1.79 times) with zt 58.45 dBOhm at fast_cold. With 2 x 6 um of rsil and a 20/0.13 um switch the zt rose to 59.14 dBOhm and the spread widened to 1.80 times (0.419 to 0.754 GHz), since each step of pair gain takes away some of the boost of CS's zero at every corner alike.
2. A short MOS bypass alone (L = 0.13 um, 2 to 40 um wide): 1.75 to 1.82 times. The narrow ones spread least but gave only 0.4 dB of pair gain at fast_cold (57.5 dBOhm), and the wide ones gave the zt with the full spread.
3. A long MOS bypass alone, whose resistance rises more than RS's at the slow, hot end because its overdrive is smallest there, so the step of pair gain is smaller at slow_hot and larger at fast_cold: 1.72 to 1.76 times at L = 0.5 to 2 um for 59.2 to 59.4 dBOhm at fast_cold, and with 9.6 x 9.6 um capacitors, where the fixed load on ro is a larger share, 1.72 times. This is the design (MRSA and MRSB, 16/1.0 um each, and CLA and CLB), at 0.469 to 0.807 GHz on the schematic (commit 4d4f8f6), so the extracted wiring had to take 1 to 6 % off both ends. It took 17 % (0.391 to 0.676 GHz with 9.6 x 9.6 um capacitors on the drawn core), because the wiring on ro and the pair's gate load make a larger share of the pole than the estimate held, and the capacitors were retuned on the extracted core, through 8.4 and 7.52 um, to 7.55 x 7.55 um, which gives 0.462 GHz at slow_hot and 0.779 GHz at fast_cold (``signoff run signoff/modes.toml`` at commits c3e19b2 and 1b95419).

The switch at the capacitor's bottom plate made no difference to the spread (10/0.13 to 80/0.13 um), and a narrower one only lowered the band a little at every corner, so MLA and MLB are 10/0.13 um, whose off-state drain junctions take 2.8 % off the full range's bandwidth at slow_hot on the schematic, against 5.3 % for 20/0.13 um.

The crossings of the passives against the transistors spread wider still, because the transistors then move against the passives that set the pole. On the same schematic, ``signoff sim signoff/crossings.toml low_ac`` gave 0.438 GHz at fast_hot_highres and 0.872 GHz with 58.6 dBOhm at slow_cold_lowres, 1.99 times. On the extracted core, with the capacitors at 7.55 x 7.55 um, which put slow_hot at 0.462 GHz and fast_cold at 0.779 GHz, ``make -j2 crossings`` at commit bd8532d gave 0.429 GHz at fast_hot_highres and 0.852 GHz with 59.4 dBOhm at slow_cold_lowres, 1.98 times. No one capacitor holds the window at every crossing, so the case stays in signoff/pending.

Model of the low range
----------------------

The first fit of the low range held model_bw_low on the schematic core (4.6 to 8.1 %), but on the extracted core ``signoff run signoff/modes.toml`` at commit c3e19b2 gave 11.3 to 13.3 % at the five corners, the model's band wider every time (0.698 against 0.619 GHz at tt). Replacing one fitted section at a time with the transistors' own response showed that the range section alone was off, 0.5 dB high near 0.6 GHz, while the input impedance moved the bandwidth by under 1 %. In the full range RS bootstraps part of the pair's gate capacitance, so ro does not see it below the degeneration pole. With RS bypassed that part loads R1 too, as a capacitance in series with a resistance whose corner lies at the full range's degeneration pole, and a fixed capacitor behind a switch can't follow it. The model now switches that load onto the RGC output beside the range capacitor, with its corner tied to the degeneration pole, and the error is 0.3 to 1.8 % at the five corners in ``signoff run signoff/modes.toml`` at commit 1b95419 (doc/model.rst).

Supply gain with the offset loop on
-----------------------------------

With OCEN high the supply gain peaked between 1.0 and 1.6 MHz and missed the specification's -20 dB at every corner. No bench had measured it, because the psrr bench runs with every mode pin low and the ocl_eye bench sees only the 312.5 MHz logic ripple. The row psrr_ocl and its bench ocl_psrr were added first, and on the circuit of commit 8a150c0 ``signoff sim signoff/modes.toml ocl_psrr --corner tt --at iph=25e-6,100e-6`` gave -10.7 to -10.2 dB at 25 uA and -9.3 to -8.8 dB at 100 uA over the 10 mismatch samples.

The converter MV was a PMOS degenerated by RV to VDD, with its gate on int_y through RY. Above the loop's corner the Miller integrator holds int_y against VSS, so the ripple stood across MV's source and gate and became current in MDB and in the sink MCB on IND alone, while MCA's gate, fed through MPA from the VDD-referred line pb, carried little. The pair amplified that one-sided current as signal. The loop removed it below its corner and the 3 MHz gate filters above a few MHz, which left the peak near 1 MHz. The ocl_eye run showed it as a lower zero-threshold eye, because the logic's mean load pulls the rail down when it starts and the one-sided current then moves the output centre: at tt the eye at zero threshold was 32.8 mV in ``signoff run signoff/modes.toml`` at commit 1b95419, and with the repair it is 37.9 mV against 38.1 mV at the best threshold (``signoff sim signoff/modes.toml ocl_eye --corner tt`` at commit e584bc2).

The converter is now an NMOS MV (4/1 um) degenerated by RV to VSS, whose current reaches MDB through the PMOS mirror MPD and MPC (16/2 um each, at the density of the pb diode), so MDB is fed from VDD as MDA is fed by MPA and both sinks see the ripple alike. The integrator's inputs are swapped for the converter's sign, MYD parks int_y at VSS and MPW holds the new mirror off while the loop is off. This was the first attempt. At commit e584bc2, with ``signoff sim signoff/modes.toml ocl_psrr`` at each corner, the worst sample is -24.3 dB at fast_hot and 25 uA, near 1 GHz, where the core's own mismatch sets the gain as it does with OCEN low. At tt without mismatch the loop's remaining peak is -41.7 dB at 1.3 MHz with 25 uA and -33.4 dB at 1.4 MHz with 100 uA. The loop now starts from int_y at VSS, where the converter is off as before, and acquires faster (ocl_settle 1.86 us worst, against 5.50 us).
