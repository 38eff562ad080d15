Behavioural model
=================

model/patra.va is a Verilog-A model of the whole IP, compiled by OpenVAF into build/model/patra.osdi with ``make model``. It is linear and small-signal, and carries the transimpedance with its poles and the degeneration zero, the input impedance that the photodiode sees, the supply coupling to the differential output, the input-referred noise and the output common mode. Its parameters are fitted at each corner from block responses of the transistor circuit, with the core extracted, and the model bench compares its bandwidth with that of the whole transistor circuit.

Equations
---------

Each section is an internal node written in current form with a 1 ohm conductance, so the node's voltage is the section's output. OpenVAF is continuous-time only, so the model uses ``ddt`` and no event or delay function.

The input is the RGC's common gate, whose gate the booster drives with the input voltage amplified by A(s) = A0 / (1 + s/wb). The current into the common gate is therefore gm1 (1 + A(s)) (V(in) - Vin0), where gm1 (1 + A0) = 1 / Rin. Below the booster's pole the input resistance is Rin, and above it the resistance rises towards 1/gm1 = Rin (1 + A0), which gives the input impedance its inductive rise near 1 GHz. The input capacitance Cin shunts the input beside the photodiode.

The signal current I flows through R1, and the rest of the chain is

    V(out) = I R1 / (1 + s/w_ro) * (-Ap) (1 + s/w_z) / ((1 + s/w_p)(1 + s/w_o)(1 + s/w_h)) * Ab / (1 + s/w_b)

where w_ro is the RGC output pole, w_z and w_p the degeneration zero and pole, w_o the pair's output pole, w_h one higher pole that lumps the pair's remaining parasitics, and w_b the buffer's pole. The supply adds k (1 + s/w_sz) / (1 + s/w_sp) times the ripple on VDD to the differential output, and each output sits at the common-mode voltage plus a common-mode supply gain times the ripple.

The noise is referred to the input as a white current i_n across the input and a white voltage e_n in series with the common gate's source. Against the photodiode's capacitance Cpd, the input-referred density is sqrt(i_n^2 + (e_n w (Cpd + Cin))^2).

Parameters
----------

The values are those fitted at tt by ``signoff sim signoff/patra.toml model --corner tt`` at commit 0e64f04.

=========================== ======================================================== ==========
Parameter                   Meaning                                                  tt
=========================== ======================================================== ==========
input_voltage               DC voltage of IN                                         0.412 V
input_resistance            input resistance below the booster pole, 1/(gm1 (1+A0))  67.0 ohm
booster_gain                booster loop gain A0                                     2.48
booster_pole_hz             booster pole wb                                          1.07 GHz
input_capacitance           input capacitance beside the photodiode                  0.336 pF
rgc_transresistance         R1 as seen at ro_s less ro_d                             716 ohm
rgc_pole_hz                 RGC output pole                                          0.766 GHz
pair_gain                   pair gain at low frequency                               1.60
degeneration_zero_hz        zero of RS and CS                                        0.438 GHz
degeneration_pole_hz        pole of the degenerated pair                             0.631 GHz
pair_pole_hz                pair output pole                                         2.70 GHz
pair_high_pole_hz           higher pole lumping the pair's parasitics                4.95 GHz
buffer_gain                 follower gain                                            0.835
buffer_pole_hz              follower pole with 50 fF of load                         13.9 GHz
supply_nominal              supply about which the ripple is taken                   1.2 V
supply_gain                 differential supply gain below the zero                  2.4e-5
supply_zero_hz              supply coupling zero                                     3.43 MHz
supply_pole_hz              supply coupling pole                                     1.59 GHz
common_mode                 output common mode                                       0.552 V
common_mode_supply_gain     output common mode per volt of supply                    0.791
noise_current               white input current noise i_n                            15.7 pA/rtHz
noise_voltage               white series voltage noise e_n                           1.54 nV/rtHz
=========================== ======================================================== ==========

Fit
---

The model bench is the command bench ``model`` of signoff/patra.toml (model/bench.py). At each corner it runs benches/model/blocks.sp on the transistor netlist that signoff supplies, with the photodiode model and the 50 fF loads, from one operating point:

- AC current into IN through a 0 V source, giving the input impedance, the RGC response at ro_s less ro_d and the whole transimpedance;
- AC currents of opposite sign into ro_s and ro_d, giving the pair's gain from its gates to DP less DN;
- AC currents into DP and DN, giving the buffer's gain to the outputs;
- AC on VDD, giving the differential and common-mode supply gains;
- .noise on OUTP less OUTN against the photodiode source.

model/fit.py fits each section with scipy's least squares on the logarithms of the parameters, matching the logarithm of the magnitude and the phase from 10 MHz to 6 GHz. The input network and the RGC pole are fitted together, because they share the input. The photodiode's capacitance is read back from the current that bypasses the core. The supply coupling is fitted to the magnitude alone, with its pole at the peak of the measured gain, because without mismatch the differential supply gain is the small residue of two nearly equal paths whose phase turns over within a decade. The noise is fitted to the input-referred density from 1 MHz to 1 GHz.

The bench writes the fitted card (patra_fitted.inc) and fit.json into its run folder, runs the model in benches/model/behaviour.sp with the same photodiode and loads, and prints the model's bandwidth error against the transistor circuit, its own bandwidth and zero, and both input-referred noise figures. The bandwidth is taken as the ac bench takes it, at the last fall through 3 dB under the gain at 10 MHz.

Results
-------

All figures come from ``signoff sim signoff/patra.toml model --corner CORNER`` at commit 0e64f04, with the core extracted.

=========== ============= ========= ========= ========= ============== ===========
Corner      Transistors   Model     Error     Zero      Noise, trans.  Noise, model
=========== ============= ========= ========= ========= ============== ===========
tt          1.256 GHz     1.288 GHz 2.5 %     0.438 GHz 0.504 uA       0.512 uA
slow_cold   1.249 GHz     1.289 GHz 3.2 %     0.397 GHz 0.470 uA       0.477 uA
slow_hot    0.974 GHz     1.013 GHz 4.0 %     0.303 GHz 0.501 uA       0.505 uA
fast_cold   1.513 GHz     1.539 GHz 1.7 %     0.610 GHz 0.530 uA       0.542 uA
fast_hot    1.170 GHz     1.193 GHz 1.9 %     0.445 GHz 0.550 uA       0.559 uA
=========== ============= ========= ========= ========= ============== ===========

The row model_bw holds the error to 10 % at every corner, and the project's row model_bandwidth holds the model's own bandwidth to the specification's 0.9 GHz, so that a slip in the circuit moves a figure of the model. The fitted booster gain (2.34 to 2.58) agrees with the loop bench's 2.35 to 2.39 at 30 MHz.

Limits of the model
-------------------

The model's peaking is 0.04 to 0.39 dB against 0.24 to 0.68 dB on the transistors, although the pair's fit is within 0.25 dB up to 3 GHz. Its error grows to 2.5 dB at 6 GHz, where the pair's response falls faster than the fitted poles. The supply coupling matches the magnitude within 1.3 to 9.6 dB below its peak and is taken without mismatch, so it is no substitute for the psrr bench. The noise has no flicker term, and the model has no large-signal behaviour, so it does not clip or slew. Like every device in ngspice, it is silent in a transient, so long records add the input noise as a seeded random current (doc/long_prbs.rst).
