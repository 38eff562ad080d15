Behavioural model
=================

model/patra.va is a Verilog-A model of the whole IP, compiled by OpenVAF into build/model/patra.osdi with ``make model``. It is linear and small-signal, and carries the transimpedance with its poles and the degeneration zero, the input impedance that the photodiode sees, the supply coupling to the differential output, the input-referred noise and the output common mode, in the full range and in the two signal modes (the low range and the offset-cancellation loop). Its parameters are fitted at each corner from block responses of the transistor circuit, with the core extracted, and the model bench compares its bandwidth with that of the whole transistor circuit.

Equations
---------

Each section is an internal node written in current form with a 1 ohm conductance, so the node's voltage is the section's output. OpenVAF is continuous-time only, so the model uses ``ddt`` and no event or delay function.

The input is the RGC's common gate M1, whose gate the booster drives with the input voltage amplified by

    A(s) = A0 / ((1 + s/wb)(1 + s/wc))

where wb is the pole of the booster's output (bo_s, loaded by R2, RG and M1's gate) and wc the pole of the cascode node between M2 and its cascode M8 (bc_s, 1/gm8 against the capacitance of M2's drain and M8's source). Both lie inside the booster loop. The channel current into the common gate is gm1 (1 + A(s)) (V(in) - Vin0), where gm1 (1 + A0) = 1/Rin, and M1's gate-source capacitance Cgs sees the same loop voltage, so the input admittance is

    Y(s) = (gm1 + s Cgs)(1 + A(s)) + s Cin

Below the booster's poles the input resistance is Rin, and above them it rises towards 1/gm1 = Rin (1 + A0), which gives the input impedance its inductive rise near 1 GHz. The second pole turns that rise into the resonance of the input and the RGC output between 1.5 and 2.5 GHz. Cin shunts the input beside the photodiode.

The channel current flows into R1, together with a feedthrough current s Cf (V(in) - Vin0) through the capacitance between the input and the RGC output, so the RGC output per current into IN is

    V(ro) / I = R1 (gm1 (1 + A(s)) + s Cf) / Y(s) / (1 + s/w_ro)

with w_ro the RGC output pole. Cf is what flattens the RGC response above 5 GHz. The rest of the chain is

    V(out) = V(ro) * (-Ap) (1 + s/w_z) / ((1 + s/w_p)(1 + s/w_o)(1 + s/w_h)) * Ab (1 + s/w_bz) / (1 + s/w_bp)

where w_z and w_p are the degeneration zero and pole, w_o the pair's output pole, w_h one higher pole that lumps the pair's remaining parasitics, and the buffer is a source follower with the zero of its gate-source capacitance (w_bz) above the pole of its load (w_bp). Each output sits at the common-mode voltage plus a common-mode supply gain times the ripple on VDD.

The supply adds H(s) times the ripple to the differential output. Without mismatch this gain is the difference between the two halves' supply gains, which share their poles and differ in their input networks (the photodiode on IN, CD on in_d). The zeros of H(s) therefore lie where the two halves cancel. Swept from 1 kHz, the transistor circuit's differential supply gain rises from zero at DC, resonates near 0.1 MHz, falls into a notch near 1 MHz and rises again at 20 dB per decade. At tt the halves cross again near 0.95 GHz, which leaves a sharp notch between peaks at 0.6 and 2.1 GHz, while at the other corners the gain rises to a single peak between 1.3 and 2 GHz. With Q2(s; w, Q) = 1 + s/(Q w) + (s/w)^2, the model carries

    H(s) = k (s/w_l) / Q2(s; w_l, Q_l) * Q2(s; w_n, Q_n) Q2(s; w_un, Q_un) / (Q2(s; w_u, Q_u) Q2(s; w_h, Q_h) (1 + s/w_t))

with the low resonance w_l, the low notch w_n, the upper pair of zeros w_un, two upper resonances w_u and w_h and one real pole w_t, which falls at 40 dB per decade above the resonances. An upper pair of zeros with Q_un over 0.5 is the notch where the halves cross, and one with Q_un under 0.5 is two real zeros, so the same form covers both cases. The two pairs of zeros are interchangeable, as are the two upper resonances, and each is named in rising order of frequency. Each resonance is a pair of internal nodes, y' = w z and z' = w (u - y - z/Q), so that z is the band-pass output and each pair of zeros is taken from the states of the resonance below it without a second derivative.

The noise is referred to the input as a white current i_n across the input and a white voltage e_n in series with the common gate's source. Against the photodiode's capacitance Cpd, the input-referred density is sqrt(i_n^2 + (e_n w (Cpd + Cin))^2). Cgs and Cf are on the far side of e_n and do not enter it.

On the schematic with the range switches in place, the differential supply gain no longer falls to zero at DC. It sits on a floor near -110 dB at tt up to about 30 kHz, so the low resonance carries a real zero at w_0 in place of its zero at DC, k (s + w_0)/w_l / Q2(s; w_l, Q_l). The magnitude cannot tell that zero from one in the right half-plane, so either sign of the floor is covered. It is taken from the resonance's states as z + (w_0/w_l) y, and on the extracted core, whose gain rises from DC, the fit puts w_0 far below the sweep.

Modes
-----

The modes are instance parameters, as a pin strap would be, so one card serves every mode::

    ndut in outp outn vdd 0 patra_fitted bwlo=1
    ndut in outp outn vdd 0 patra_fitted ocen=1

========= ========= ===================================================================
Parameter Default   Effect when 1
========= ========= ===================================================================
bwlo      0         range capacitor and its switch on the RGC output, pair with RS bypassed
ocen      0         offset-cancellation loop, which adds a high-pass to the transimpedance
========= ========= ===================================================================

Both are integers from 0 to 1. ngspice stops with an error on a value outside that range or on an unknown instance parameter, and every run of the model flow fails on that error.

In the low range two loads join R1 beside the output's own capacitance. The first is the range capacitor C with its switch Rsw. The second comes from the pair. In the full range RS bootstraps the pair's gate capacitance Cgs below the degeneration pole, so that the pair's input admittance is s Cgs (1 + s/w_z) / (Ad (1 + s/w_p)) with Ad = 1 + gm RS = w_p/w_z. With RS bypassed it is close to s Cgs, and the difference is

    s Cb / (1 + s/w_p),  Cb = Cgs (Ad - 1) / Ad

a capacitance in series with a resistance that sets the full range's degeneration pole. Scaled to R1, the RGC output becomes

    V(ro) / I = R1 (gm1 (1 + A(s)) + s Cf) / Y(s) / (1 + s/w_ro + (s/w_c) / (1 + s/w_sw) + (s/w_b) / (1 + s/w_p))

with w_c = 1/(R1 C) (range_pole_hz), w_sw = 1/(Rsw C) (range_zero_hz) and w_b = 1/(R1 Cb) (bootstrap_pole_hz). R1 itself, the input network, w_p and the buffer are those of the full range. The pair decks drive ro_s and ro_d with currents, so they also give ro's impedance in each range. On the extracted core at tt (the run of commit c3e19b2 in Results in the modes), the low range adds 114 fF to ro at 10 MHz and 73 fF above 1 GHz, where a conductance of 0.13 to 0.22 mS up to 3 GHz appears beside it, as Cb's branch has above w_p. The bypass of RS raises the pair's gain and moves its degeneration zero and pole, so the pair takes pair_low_gain, degeneration_low_zero_hz and degeneration_low_pole_hz, and keeps its output and higher poles.

With the loop on, the differential output, referred to the input by the transimpedance at DC (Zt0 = R1 Ap Ab in the range in use), passes a sense low-pass at w_s and an integrator of unity-gain frequency w_u into a correction current that IN sinks beside the photocurrent:

    i_c = -(w_u / s) / (1 + s/w_s) * V(out) / Zt0

The closed-loop transimpedance is then Zt(s) / (1 + w_u Zt(s) / (Zt0 s (1 + s/w_s))), a high-pass near w_u inside the band where Zt(s) is flat. The loop holds the mean output at zero, so a transient can start from an operating point at any mean photocurrent. The correction stands for the difference of the two sinks on IN and IND, and the model's input voltage carries no common-mode shift from it.

With the loop on, the converter and the sinks couple the supply into the loop as well, so the model takes its own supply coupling H_ocl(s) in place of H(s). H_ocl(s) has the form of H(s) with the parameters supply_ocl_gain to supply_ocl_zero_hz, and it is added at the output inside the loop, so the differential supply gain with the loop on is

    H_ocl(s) / (1 + w_u Zt(s) / (Zt0 s (1 + s/w_s)))

and it rises at 20 dB per decade under the loop's corner. The transistor circuit's gain at tt rises to -33.5 dB near 1.4 MHz, falls to -40.5 dB near 60 MHz and rises to a second peak near 0.5 GHz, and at the other corners the peak near 0.95 GHz is the highest, at -30 to -26 dB. The fitted coupling inside the loop is flat at low frequency and steps down under the loop's corner. Its Q_l of 0.05 to 0.08 at the five corners splits the low resonance into a real pole at 37 to 88 kHz and one at 7 to 34 MHz, with w_0 at 52 to 147 kHz just above the lower pole, and its lower pair of zeros is real (Q_n of 0.29 to 0.43). These figures are from the runs of commit ed31c38 in Results in the modes. The coupling also takes up any difference between the transistors' loop at 100 uA of mean photocurrent and the model's loop, which is fitted at zero mean photocurrent.

Parameters
----------

The values are those fitted at tt by ``signoff sim signoff/patra.toml model --corner tt --samples 0 -j 1`` on the working tree at commit bb754c3 (the circuit of 09a2c50 with the VBC diode widened), with the model files of this page in place.

=========================== ======================================================== ==========
Parameter                   Meaning                                                  tt
=========================== ======================================================== ==========
input_voltage               DC voltage of IN                                         0.437 V
input_resistance            input resistance below the booster poles, 1/(gm1 (1+A0)) 72.9 ohm
booster_gain                booster loop gain A0                                     4.26
booster_pole_hz             booster output pole wb                                   1.14 GHz
cascode_pole_hz             cascode node pole wc                                     6.30 GHz
gate_capacitance            M1 gate-source capacitance Cgs across the loop           47.9 fF
input_capacitance           input capacitance Cin beside the photodiode              0.319 pF
feedthrough_capacitance     input to RGC output capacitance Cf                       35.8 fF
rgc_transresistance         R1 as seen at ro_s less ro_d                             711 ohm
rgc_pole_hz                 RGC output pole w_ro                                     0.911 GHz
pair_gain                   pair gain at low frequency                               1.61
degeneration_zero_hz        zero of RS and CS                                        0.452 GHz
degeneration_pole_hz        pole of the degenerated pair                             0.669 GHz
pair_pole_hz                pair output pole                                         2.51 GHz
pair_high_pole_hz           higher pole lumping the pair's parasitics                5.30 GHz
buffer_gain                 follower gain                                            0.857
buffer_zero_hz              follower zero w_bz                                       9.04 GHz
buffer_pole_hz              follower pole w_bp with 50 fF of load                    4.66 GHz
supply_nominal              supply about which the ripple is taken                   1.2 V
supply_gain                 differential supply gain k                               1.80e-4
supply_low_hz               low resonance w_l                                        88.2 kHz
supply_low_q                its Q_l                                                  0.506
supply_notch_hz             low notch w_n                                            1.50 MHz
supply_notch_q              its Q_n                                                  0.302
supply_upper_notch_hz       upper pair of zeros w_un                                 0.957 GHz
supply_upper_notch_q        its Q_un                                                 9.39
supply_pole_hz              first upper resonance w_u                                1.03 GHz
supply_pole_q               its Q_u                                                  1.28
supply_high_pole_hz         second upper resonance w_h                               2.13 GHz
supply_high_pole_q          its Q_h                                                  2.35
supply_top_pole_hz          real pole w_t                                            2.22 GHz
supply_zero_hz              real zero w_0 of the low resonance                       204 kHz
range_pole_hz               w_c = 1/(R1 C) of the range capacitor                    3.57 GHz
range_zero_hz               w_sw = 1/(Rsw C) of its switch                           1e16 Hz
bootstrap_pole_hz           w_b = 1/(R1 Cb) of the share that RS bootstraps          4.61 GHz
pair_low_gain               pair gain with RS bypassed                               2.07
degeneration_low_zero_hz    degeneration zero with RS bypassed                       1.16 GHz
degeneration_low_pole_hz    degeneration pole with RS bypassed                       1.40 GHz
loop_unity_hz               integrator unity-gain frequency w_u                      307 kHz
loop_sense_pole_hz          sense low-pass w_s                                       2.52 MHz
common_mode                 output common mode                                       0.566 V
common_mode_supply_gain     output common mode per volt of supply                    0.807
noise_current               white input current noise i_n                            15.7 pA/rtHz
noise_voltage               white series voltage noise e_n                           1.96 nV/rtHz
=========================== ======================================================== ==========

The last nine rows were added with the modes. range_pole_hz, range_zero_hz and bootstrap_pole_hz are from the extracted run at tt in Results in the modes below, and the other six from the schematic run there. On the extracted core the fit leaves range_zero_hz at its bound, 10^6 times its start, at every corner, so the switch's resistance has no effect in the band.

Over the five corners the booster gain is 3.86 to 4.83, the cascode pole 4.9 to 8.5 GHz, Cgs 43 to 50 fF and Cf 33 to 40 fF. Fitted to the block responses of the circuit without M8 (commit 5892ffb), the same form puts the cascode pole above 100 GHz, out of the way. Q_un is 0.14 to 0.22 at the four other corners, where the upper zeros are real.

The loop's supply coupling below was fitted at tt by ``signoff sim signoff/modes.toml model --corner tt --samples 0 -j 1`` at commit ed31c38, on the extracted core.

=========================== ======================================================== ==========
Parameter                   Meaning                                                  tt
=========================== ======================================================== ==========
supply_ocl_gain             coupling k inside the loop                               0.285
supply_ocl_low_hz           low resonance w_l                                        1.03 MHz
supply_ocl_low_q            its Q_l                                                  0.0628
supply_ocl_zero_hz          real zero w_0 of the low resonance                       104 kHz
supply_ocl_notch_hz         lower pair of zeros w_n                                  94.0 MHz
supply_ocl_notch_q          its Q_n                                                  0.309
supply_ocl_upper_notch_hz   upper pair of zeros w_un                                 2.56 GHz
supply_ocl_upper_notch_q    its Q_un                                                 3.68
supply_ocl_pole_hz          first upper resonance w_u                                0.611 GHz
supply_ocl_pole_q           its Q_u                                                  0.599
supply_ocl_high_pole_hz     second upper resonance w_h                               3.06 GHz
supply_ocl_high_pole_q      its Q_h                                                  0.964
supply_ocl_top_pole_hz      real pole w_t                                            6.97 GHz
=========================== ======================================================== ==========

The card sets every parameter that model/patra.va declares and no other. The bench fails before the model runs if a name is missing or unknown, and fails on any ngspice log line with "unrecognized parameter" or "Model issue", because ngspice only warns of an unknown card parameter and runs on with the default.

Fit
---

The model bench is the command bench ``model`` of signoff/patra.toml (model/bench.py). At each corner it runs benches/model/blocks.sp on the transistor netlist that signoff supplies, with the photodiode model and the 50 fF loads, from one operating point:

- AC current into IN through a 0 V source, giving the input impedance, the RGC response at ro_s less ro_d and the whole transimpedance;
- AC currents of opposite sign into ro_s and ro_d, giving the pair's gain from its gates to DP less DN;
- AC currents into DP and DN, giving the buffer's gain to the outputs;
- AC on VDD from 1 kHz, giving the differential and common-mode supply gains;
- .noise on OUTP less OUTN against the photodiode source.

Two short decks then run the same circuit in each mode, with the mode pin set through ``xmodes ... mode_pins``:

- benches/model/blocks_low.sp (``bwlo_level=1``): .noise, the AC current into IN for the RGC output and the whole transimpedance, and the pair driven at its gates;
- benches/model/blocks_ocl.sp (``ocen_level=1``): .noise, the closed-loop transimpedance from 1 kHz to 100 MHz, and AC on VDD from 1 kHz to 20 GHz with 100 uA of DC current on the photodiode source, the mean photocurrent of the long record with the loop on.

Only what a mode changes is fitted in it. The range network is fitted to the low range's RGC output with the full range's input network, R1 and degeneration pole kept (the capacitor's pole starts at 1 and 0.3 GHz with its switch's zero a decade above, and w_b at 3 and 10 GHz, the best of the four kept), the pair's low-range gain, zero and pole with its two upper poles kept, and the loop's w_u and w_s, with a free in-band gain, to the closed-loop transimpedance from 10 kHz to 10 MHz, above the floor that the loop's finite gain at DC leaves and below the transimpedance's own fall. Each of these fits takes a few hundredths of a second.

The loop's supply coupling is fitted to the magnitude of the closed-loop supply gain divided by the model's own closed-loop high-pass, from 1 kHz to 6 GHz. That high-pass is computed from the full range's fitted sections, the photodiode's capacitance and the fitted w_u and w_s, so the fit matches the closed loop of the compiled model. It starts with the low resonance at twice the high-pass's 3 dB corner with a Q_l of 0.15 and 0.4, w_0 at the corner, the lower zeros at 50 MHz with a Q of 0.2, the first upper resonance at the gain's peak between 100 MHz and 3 GHz, and the upper zeros at the dip above that peak, once as real zeros (Q of 0.3) and once as a notch (Q of 2), and keeps the best of the four results. It takes under a second of CPU time.

model/fit.py fits each section with scipy's least squares on the logarithms of the parameters, matching the logarithm of the magnitude and the phase from 10 MHz to 6 GHz. The input network and the RGC output are fitted together, because they share the input, from three starts of the cascode pole (2, 5 and 10 GHz), keeping the best. The photodiode's capacitance is read back from the current that bypasses the core. The supply coupling is fitted to the magnitude alone from 1 kHz to 6 GHz, because without mismatch the differential supply gain is the small residue of two nearly equal paths whose phase turns over within a decade. Its fit starts from the low peak, the notch and the upper peak of the measured gain, with the upper zeros at 0.2, 0.5 and 1 times the upper peak, each once as real zeros (Q of 0.3) and once as a notch (Q of 2), and keeps the best of the six results. The noise is fitted to the input-referred density from 1 MHz to 1 GHz.

Each fit stops after 4000 evaluations and keeps its result, because a zero and a pole that cancel can drift together without changing the response, and its error is then judged like any other. On the supply of the circuit without M8 at fast_cold, every start ran to that limit at 0.55 dB.

Each section's worst magnitude error is judged in its own band, and the fit fails, naming every section over its bound, when any is exceeded. The bounds are stated once, in BOUNDS of model/fit.py.

=========== ================ ======
Section     Band             Bound
=========== ================ ======
input       10 MHz to 3 GHz  1 dB
rgc         10 MHz to 3 GHz  1 dB
pair        10 MHz to 3 GHz  1 dB
buffer      10 MHz to 3 GHz  1 dB
supply      1 MHz to 1 GHz   3 dB
noise       1 MHz to 1 GHz   3 dB
range       10 MHz to 3 GHz  1 dB
pair_low    10 MHz to 3 GHz  1 dB
loop        10 kHz to 10 MHz 1 dB
supply_ocl  1 MHz to 1 GHz   3 dB
=========== ================ ======

The loop's supply coupling is judged on the closed-loop gain, with the supply's bound and band.

The signal sections are judged up to 3 GHz, 2.4 times the bit rate, although they are fitted up to 6 GHz.

The bench writes fit.json and the fitted card (patra_fitted.inc) into its run folder, runs the model in benches/model/behaviour.sp with the same photodiode and loads, and prints the figures below. The bandwidth is taken as the ac bench takes it, at the last fall through 3 dB under the gain at 10 MHz.

===================== ================================================================================
Figure                Meaning
===================== ================================================================================
bw_error_pct          model bandwidth against the transistor circuit's, in percent
bw_ghz                model bandwidth
zero_ghz              fitted degeneration zero
noise_error_pct       model's integrated input noise from 1 MHz to 1 GHz against the transistors' .noise
supply_error_db       worst error of the simulated model's differential supply gain, 1 MHz to 1 GHz
in_rms_ua             transistor circuit's integrated input noise
model_in_rms_ua       model's integrated input noise
bw_low_error_pct      model bandwidth in the low range against the transistor circuit's, in percent
bw_low_ghz            model bandwidth in the low range
hp_corner_error_pct   model's high-pass corner with the loop on against the transistor circuit's, in percent
hp_corner_khz         model's high-pass corner with the loop on
low_in_rms_ua         transistor circuit's integrated input noise in the low range
ocl_in_rms_ua         transistor circuit's integrated input noise with the loop on
supply_ocl_error_db   worst error of the simulated model's differential supply gain with the loop on, 1 MHz to 1 GHz
===================== ================================================================================

The model in each mode runs in benches/model/behaviour_modes.sp, which also sweeps the supply of the instance with ocen=1 over the transistors' points. The model is linear, so its supply gain is taken at zero mean photocurrent. The high-pass corner is taken as ocl_ac takes it, at the first rise through 3 dB under the gain at 10 MHz, at zero mean photocurrent, where the model's corner does not depend on the photocurrent.

The row model_bw holds bw_error_pct to 10 %, the project's row model_bandwidth holds bw_ghz to the specification's 0.9 GHz, and the project's row noise_error holds noise_error_pct to 10 %. The bench itself fails when supply_error_db or supply_ocl_error_db is over the supply's bound of 3 dB, so that the compiled model, and not only the fitted equations, follows the transistors. signoff/modes.toml runs the same command as its bench ``model``, with its own cells, and its project row model_bw_low holds bw_low_error_pct to 10 % at every corner.

Results
-------

All figures come from ``signoff sim signoff/patra.toml model --corner CORNER --samples 0 -j 1`` on the working tree at commit bb754c3 with the model files of this page in place, with the core extracted.

=========== ============= ========= ========= ========= ============== ============ =========== =============
Corner      Transistors   Model     Error     Zero      Noise, trans.  Noise, model Noise error Supply error
=========== ============= ========= ========= ========= ============== ============ =========== =============
tt          1.466 GHz     1.516 GHz 3.4 %     0.452 GHz 0.508 uA       0.515 uA     1.4 %       1.04 dB
slow_cold   1.464 GHz     1.496 GHz 2.2 %     0.409 GHz 0.474 uA       0.480 uA     1.3 %       0.31 dB
slow_hot    1.130 GHz     1.190 GHz 5.3 %     0.312 GHz 0.509 uA       0.513 uA     0.8 %       0.35 dB
fast_cold   1.773 GHz     1.818 GHz 2.6 %     0.615 GHz 0.532 uA       0.542 uA     1.8 %       0.02 dB
fast_hot    1.336 GHz     1.413 GHz 5.8 %     0.463 GHz 0.556 uA       0.563 uA     1.4 %       0.04 dB
=========== ============= ========= ========= ========= ============== ============ =========== =============

The worst section errors in their bands at each corner, in dB, were:

=========== ======= ======= ======= ======= ======= =======
Corner      input   rgc     pair    buffer  supply  noise
=========== ======= ======= ======= ======= ======= =======
tt          0.36    0.39    0.14    0.00    1.04    1.63
slow_cold   0.34    0.39    0.14    0.00    0.31    1.57
slow_hot    0.46    0.45    0.21    0.00    0.35    1.42
fast_cold   0.30    0.34    0.11    0.00    0.02    1.85
fast_hot    0.42    0.40    0.16    0.00    0.04    1.68
=========== ======= ======= ======= ======= ======= =======

The former sections, a one-pole booster without Cgs and Cf, one real zero and two real poles in place of the upper zeros and resonances, and a one-pole buffer, missed on the circuit of commit b845786: the rgc error was 1.03 to 1.50 dB at four corners and the supply error 9.93 dB at tt. On that circuit, with the RGC and supply sections alone replaced, the bandwidth error was 4.8 to 9.2 %, most of it from the one-pole buffer, which was 0.2 dB low at 0.5 GHz and 0.2 dB high at 2 GHz.

The same fit, applied offline to the block responses that the model bench wrote at each corner on an export of commit 5892ffb, met every bound there as well (supply 0.13 to 0.70 dB, rgc 0.34 to 0.42 dB), with the model's bandwidth computed from the fitted equations 3.8 to 4.6 % above the transistors'.

Results in the modes
--------------------

The figures below come from ``signoff sim signoff/modes.toml model --corner CORNER --samples 0 -j 1`` on the working tree of commit bd8532d with the model files of commit ceaf5b0 in place (model/patra.va differed in one comment), on the extracted core.

=========== ============== ========= =========== ============== ========= ============
Corner      Low range,     Model     Error       High-pass,     Model     Error
            transistors                          transistors
=========== ============== ========= =========== ============== ========= ============
tt          0.619 GHz      0.624 GHz 0.8 %       291.2 kHz      293.0 kHz 0.6 %
slow_cold   0.612 GHz      0.623 GHz 1.8 %       209.4 kHz      210.4 kHz 0.5 %
slow_hot    0.462 GHz      0.468 GHz 1.2 %       193.7 kHz      194.0 kHz 0.1 %
fast_cold   0.779 GHz      0.782 GHz 0.3 %       433.4 kHz      437.4 kHz 0.9 %
fast_hot    0.590 GHz      0.585 GHz 0.8 %       382.4 kHz      384.2 kHz 0.5 %
=========== ============== ========= =========== ============== ========= ============

The range fit's worst error was 0.27 to 0.41 dB, with w_c at 2.31 to 5.29 GHz and w_b at 3.53 to 5.54 GHz, the low-range pair's 0.07 to 0.25 dB and the loop's 0.07 to 0.10 dB. At tt the same runs gave bw_error_pct of 1.8 %, bw_ghz of 1.329 GHz and noise_error_pct of 1.3 %, as ``signoff sim signoff/patra.toml model --corner tt --samples 0 -j 1`` did. The former range section, the range capacitor and its switch alone, gave 11.3 to 13.3 % on the extracted core of commit c3e19b2, with the model high at every corner (0.698 against 0.619 GHz at tt). Its fit put w_c at 3.03 GHz at tt with a worst error of 0.55 dB, 0.5 dB high near 0.6 GHz. Composed offline from the fitted sections of that run, with the transistors' own low-range RGC output in place of the model's, the low-range bandwidth at tt came within 0.1 % of the transistors'. Fitted offline to the block responses of the same runs with the corner of Cb's branch free, the fit put that corner within 5 % of the degeneration pole at four corners (0.63 against 0.64 GHz at tt) and 10 % above it at slow_hot.

The schematic figures below come from ``signoff sim signoff/modes.toml model --corner CORNER --schematic --samples 0 -j 1`` on the working tree of commit 5f2e835 before its tests were written (the model files differed only in how fit.judge is called), on the schematic with the range switches and the former range section, while the core's layout was being redrawn. The bench took 12.9 s of CPU time at tt and 6.3 s at slow_hot and fast_cold, most of it in the supply fit.

=========== ============== ========= =========== ============== ========= ============
Corner      Low range,     Model     Error       High-pass,     Model     Error
            transistors                          transistors
=========== ============== ========= =========== ============== ========= ============
tt          0.633 GHz      0.673 GHz 6.2 %       276.2 kHz      277.9 kHz 0.6 %
slow_hot    0.469 GHz      0.507 GHz 8.1 %       185.0 kHz      185.2 kHz 0.1 %
fast_cold   0.807 GHz      0.843 GHz 4.6 %       407.9 kHz      411.5 kHz 0.9 %
=========== ============== ========= =========== ============== ========= ============

The range fit's worst error was 0.38 dB at tt, 0.84 dB at slow_hot and 0.29 dB at fast_cold, the low-range pair's 0.09 to 0.15 dB and the loop's 0.07 to 0.10 dB. The full range on the same schematic gave bw_error_pct of 7.4 % at tt (1.794 against 1.670 GHz), noise_error_pct of 1.7 % and supply_error_db of 2.32 dB. The other corners have not been run.

The figures below come from ``signoff sim signoff/modes.toml model --corner CORNER --samples 0 -j 1`` at commit ed31c38 with a clean working tree, on the extracted core with the buffer, the bias and the offset loop as schematics.

=========== =============== =================== ============ ================ =================== ===============
Corner      supply_error_db supply_ocl_error_db bw_error_pct bw_low_error_pct hp_corner_error_pct noise_error_pct
=========== =============== =================== ============ ================ =================== ===============
tt          0.50            0.61                1.8          0.8              1.3                 1.3
slow_cold   0.25            0.99                1.0          1.8              0.9                 1.2
slow_hot    0.24            0.70                3.0          1.2              0.6                 0.7
fast_cold   0.89            0.58                1.3          0.3              1.7                 1.7
fast_hot    0.95            0.96                3.8          0.8              1.2                 1.2
=========== =============== =================== ============ ================ =================== ===============

``signoff sim signoff/patra.toml model --corner tt --samples 0 -j 1`` at the same commit gave the same six figures at tt. The transistors' largest supply gain with the loop on from 1 MHz to 1 GHz was -33.5 dB at tt and -30 to -26 dB at the other corners, and the model's largest was within 0.6 dB of it at every corner. The worst error of supply_ocl_error_db lies between 1.2 and 4.3 MHz at four corners and near 71 MHz at fast_cold, and it equals the fit's own error to 0.001 dB, so the compiled model follows its equations.

Limits of the model
-------------------

The range capacitor also loads the input through M1, which on the extracted core at tt (the run of commit c3e19b2) lowers the transistors' input impedance from 128 to 120 ohm at 1 GHz in the low range. The model keeps the full range's input network. Composed offline from that run's fitted sections, with the transistors' own low-range input impedance in place of the model's, the low-range bandwidth at tt was 0.8 % lower. The model's noise sources are those of the full range in every mode, and the long records in a mode take their noise from .noise in that mode instead. The loop's finite gain at DC, which leaves a floor about 50 dB under the band at 1 kHz, is not modelled. The loop's supply coupling is fitted at 100 uA of mean photocurrent alone, and the transistors' supply gain with the loop on depends on the photocurrent, so at any other photocurrent the model gives that of 100 uA.

The model's peaking is 0.24 to 0.67 dB against 0.32 to 0.80 dB on the transistors, and its bandwidth is 2 to 6 % high at every corner. Its transimpedance is within 0.6 dB of the transistors' up to 3 GHz, but 1.6 to 3.5 dB low at 6 GHz, where the pair's response falls faster than the fitted poles. The supply coupling matches the magnitude alone and is taken without mismatch, so its phase against the signal is not that of the transistors, and it is no substitute for the psrr bench. Since it is the small difference of the two halves, a change of the core's wiring symmetry moves its notches, or removes them, although the form covers both cases. The noise has no flicker term, and the model has no large-signal behaviour, so it does not clip or slew. Like every device in ngspice, it is silent in a transient, so long records add the input noise as a seeded random current (doc/long_prbs.rst).
