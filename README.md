# PATRA

PATRA is a pseudo-differential regulated-cascode (RGC) transimpedance amplifier on IHP SG13G2 for the optical receiver of a 1.25 Gb/s chip-to-chip link. It converts the current of an 850 nm photodiode (0.24 pF) into a differential voltage of at least 56 dBOhm for the limiting stage that follows, from a 1.14 to 1.26 V rail shared with serializer logic, at 0 to 85 C. A dummy RGC loaded by a cap_cmim equal to the photodiode turns supply ripple into common mode, and a differential common-source pair with capacitive source degeneration places a zero on the dominant pole. Source followers drive the outputs, and a weak-inversion beta multiplier with a start-up biases the whole. Three static pins set its modes: OCEN turns on an offset-cancellation loop that takes the mean photocurrent off the output, BWLO selects a low bandwidth range for the link's half rate (625 Mb/s), and PD powers PATRA down.

```
 IN --> signal RGC (M1A, M2A + cascode M8A, R1A) --+
                                                   +--> pair M3A/B, RS || CS --> DP, DN --> followers M6A/B --> OUTP, OUTN
        dummy RGC (M1B, M2B + cascode M8B, R1B) ---+
        CD = 0.24 pF          with BWLO high: CLA, CLB on ro_s, ro_d and MRSA/B across RS
                 ^ VBN (sinks), VBT (tails), VBB, VBC (boosters)             ^ VBL (buffer sinks)
        patra_bias (weak-inversion beta multiplier, start-up, power-down, booster-gate hold)

 OUTP - OUTN --> patra_offset (low-pass, integrator, converter) --> correction sinks on IN and IND, with OCEN high
```

The four leaf cells are xschem schematics, and spice/patra.spice joins them. The core is also drawn, by layout/patra_core.tcl in Magic, and every bench simulates its extracted netlist with the buffer, the bias and the offset loop as schematics. Every mirror copy is set by its width ratio to a diode of the same finger width in patra_bias, and each diode's drain is held near its copies' (a cascode on the boosters, a lifted drain on the other diodes), so the currents follow their ratios and not the drain voltages.

| Cell | Contents | Ports |
|---|---|---|
| patra_core | both RGCs with AC-coupled boosters and their cascodes (M1, M2, M8, R1, R2, RG, M5, CC, RB), CD, the pair M3A/B with tails M4A/B, loads R3A/B, RS and CS, the hold switches MHA/B across RB, the footers MFA/B under each side's M5 and M4, and the low range's capacitors CLA/B with their switches MLA/B and the bypass MRSA/B of RS, drawn and extracted | IN IND DP DN VBN VBB VBT VBC HOLD EN BWLO VDD VSS |
| patra_buffer | source followers M6A/B with sinks M7A/B | DP DN OUTP OUTN VBL VDD VSS |
| patra_bias | beta multiplier on rsil (RREF) in weak inversion, start-up, VBN, VBT, VBL, VBB and VBC with decoupling, power-down, the hold timer that drives HOLD, and the footer enable EN | VBN VBL VBB VBT VBC HOLD EN PD VDD VSS |
| patra_offset | offset-cancellation loop: sense low-pass, Miller integrator, voltage-to-current converter, correction sinks MCA on IN and MCB on IND | OUTP OUTN OCEN PD VBN IN IND VDD VSS |

## Results

Every figure below is the worst over the five corners of signoff/patra.limits.toml (tt, slow_cold, slow_hot, fast_cold, fast_hot), and over the mismatch samples where a row has them. They come from `signoff run signoff/patra.toml --only spec` at commit c3e19b2, with the extracted core, the buffer, the bias and the offset loop as schematics, and OCEN, BWLO and PD low, in which all 21 items of the specification and the project's rows passed. The specification states the transimpedance, the noise and the offset on the schematic, and they are judged here on the extracted core, which is the stricter case. doc/datasheet.rst holds the same table with the typical values, and the curves. The behavioural model and its fit are in doc/model.rst, and its long PRBS7 records, with the input noise estimated from .noise, in doc/long_prbs.rst.

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| Differential transimpedance at 10 MHz | 56 dBOhm or more | 57.8 dBOhm | fast_cold | extracted core |
| -3 dB bandwidth | 0.9 GHz or more | 1.01 GHz | slow_hot | extracted core |
| Peaking | 1.5 dB or less | 0.65 dB | slow_cold | extracted core |
| Input-referred noise, 1 MHz to 1 GHz | 1.2 uA rms or less | 0.567 uA | fast_hot | extracted core, .noise |
| VDD to differential output gain, 1 MHz to 1 GHz, at zero photocurrent | -20 dB or less | -24.0 dB | fast_hot, sample 8 of 10 | extracted core |
| Output offset at zero photocurrent | 15 mV or less | 8.03 mV | tt, sample 3 of 30 | extracted core |
| Supply current at 1.2 V | 3.3 mA or less | 2.45 mA | tt | extracted core |
| Vertical eye opening | 15 mV or more | 38.3 mV at tt, 30.7 mV worst | fast_cold | extracted core |
| Booster and input headroom over the eye run | 50 mV or more | 104 mV | fast_hot | extracted core |
| Supply ripple during the eye run | 50 mV or more | 54.5 mV | slow_hot | extracted core |
| Booster phase margin, signal and dummy | 45 degrees or more | 71.6 degrees | slow_cold | extracted core |
| Start-up settling after the supply reaches 95 % | 1000 ns or less | 240 ns | slow_cold | extracted core |
| Supply current after start-up | 1.0 mA or more | 1.98 mA | slow_cold | extracted core |
| Largest mirror error against the ratio (the project's row mirror_error) | 10 % or less | 6.1 % | fast_hot | extracted core |
| Model bandwidth error against the transistors | 10 % or less | 3.8 % | fast_hot | model against the extracted core |
| Model bandwidth (the project's row model_bandwidth) | 0.9 GHz or more | 1.04 GHz | slow_hot | model |
| Model noise error against .noise (the project's row noise_error) | 10 % or less | 1.7 % | fast_cold | model against the extracted core |
| Supply gain at tt without mismatch (the project's row supply_gain_matched) | -50 dB or less | -52.2 dB | tt | extracted core |
| Ready after start-up, reference within 5 % and booster gates within 5 mV, both ramps (the project's row ready) | 2000 ns or less | 391 ns | slow_cold | extracted core |

The stretch goals are printed and gate nothing: the supply gain at tt is -52.2 dB (goal -34 dB, met), and the bandwidth at tt is 1.30 GHz (goal 1.5 GHz, missed). Before the mirror repair and the redraw they were -35.4 dB and 1.26 GHz. The cascoded boosters raised the bandwidth at tt to 1.47 GHz, the redrawn core, whose matched tracks now lie between VSS tracks, gave back 0.1 GHz of it, and the low range's switches and the wiring on ro another 0.05 GHz (1.35 GHz at commit f2b2684). At tt without mismatch the schematic gives -71.8 dB, and the extracted core -52.2 dB with CD equal to the photodiode.

The supply gain is the largest sampled value from 1 MHz to 1 GHz at 10 points a decade. Before the mirror repair, runs of the same deck at 20 points a decade outside the sign-off gave the same figure to 0.001 dB for the worst sample at tt and at slow_hot on the extracted core (commit be3eb3b), because the largest value lay at the 1 GHz end of the band, and on the schematic densities from 10 to 320 points a decade moved no sample by more than 0.03 dB. This was not repeated on the present design.

The crossings beyond the locked corners are in doc/crossings.rst, and signoff/crossings.toml holds headroom and ripple on the eye run at all five of them.

Other figures, each with its run:

| Figure | Value | Run |
|---|---|---|
| Booster loop gain at 30 MHz | 2.12 to 2.24 at the five corners | the spec run above, loop bench |
| Output common mode | 0.490 V (slow_hot) to 0.646 V (fast_cold) | the spec run above, dc bench |
| Least saturation margin of M1 to M8 at zero photocurrent | 111 mV (fast_hot) | the spec run above, dc bench |
| Supply current at fast_cold, 1.26 V | 3.02 mA, against 3.30 mA before the mirror repair (`signoff sim signoff/patra.toml dc` at commit be3eb3b) | the spec run above, dc bench |
| Ready after start-up, before the hold switches | 0.13 to 5.2 us after the supply reaches 95 % | `signoff run signoff/patra.toml --only spec` at commit d1c10ee, startup bench |
| Largest supply gain up to 2 GHz at tt without mismatch | -44.0 dB | the spec run above, psrr bench |
| Eye run, one corner | about 2 minutes of CPU on the extracted core | `signoff sim signoff/patra.toml eye` at each corner, commit be3eb3b |

## Modes

Three static pins set PATRA's modes. With all three low it is the circuit that the specification's rows judge. OCEN and BWLO may be high together. With OCEN low the supply gain rises with the mean photocurrent, because the signal RGC then carries less current than the dummy and the two supply paths no longer match. At 100 uA it fails the specification's -20 dB on mismatch samples at three of the five corners (-18.7 dB worst, slow_hot, then -19.3 dB at fast_hot and -19.7 dB at fast_cold), while at 0 and 25 uA it holds at every corner (-22.9 dB worst at 25 uA, fast_hot). With OCEN high the loop gives both RGCs the same current, and the supply gain holds at 25 and 100 uA (row psrr_ocl below). The figures with OCEN low come from benches/ocl_psrr.sp with OCEN left low, run with ``signoff sim`` at 0, 25 and 100 uA and 10 mismatch samples at each corner at commit e584bc2, on the extracted core.

| OCEN | BWLO | PD | Mode | Supply current |
|---|---|---|---|---|
| low | low | low | normal operation, the mean photocurrent left as a differential offset for the limiting stage's loop | 2.45 mA at tt |
| high | low | low | offset-cancellation loop on, the output centred within 5 mV at any mean photocurrent | 2.56 mA at tt, zero photocurrent |
| low | high | low | low bandwidth range for 625 Mb/s | 2.45 mA at tt |
| either | either | high | power-down | 2.78 uA or less at zero photocurrent, plus the photocurrent with light |

The supply currents are those of the dc, ocl_dc, low_ac and pd benches on the extracted core, in the runs of signoff/patra.toml at commit c3e19b2 and of signoff/modes.toml at commit e584bc2 named below, and for the low range `signoff sim signoff/modes.toml low_ac --corner tt` at commit bd8532d.

With OCEN high, patra_offset senses OUTP - OUTN through a 100 kohm and 0.15 pF low-pass and integrates it in a PMOS-input Miller integrator. The NMOS converter MV, degenerated by RV to VSS, turns the integrator's output into a current, and the PMOS mirror MPD and MPC passes it to MDB, the diode of the correction sink MCB on IND. MCA draws a fixed current of about 30 to 47 uA from IN through its diode MDA, which MPA feeds from the bias. The integrator holds its output against VSS, so the converter's current carries little of the supply ripple, and both diodes are fed from VDD through PMOS copies, so the ripple reaches both sinks alike. Each sink's gate is filtered at about 3 MHz, so the integrator's own noise stays off the inputs. The correction, IND less IN, spans -25 to +125 uA, so both RGCs carry the same current at any mean photocurrent. With -25 and +125 uA of mean photocurrent the operating point put the output within 0.33 mV of zero at the five corners, in a scratch deck at commit e584bc2 that is not part of the sign-off. The loop is first order, and its closed-loop high-pass corner lies between 196 and 582 kHz. The row psrr_ocl holds the supply gain with the loop on at 25 and 100 uA of mean photocurrent, where its worst sample is -24.3 dB (fast_hot at 25 uA, sample 8, near 1 GHz, where the core's own mismatch sets it as with OCEN low). At tt without mismatch the loop's own path peaks at -41.7 dB near 1.3 MHz with 25 uA and -33.4 dB near 1.4 MHz with 100 uA (``signoff sim signoff/modes.toml ocl_psrr --corner tt --samples 0 --at iph=25e-6,100e-6`` at commit e584bc2). With OCEN low the integrator and the converter are parked, the sinks' gates are held at VSS and the cell draws no current.

With PD high, every bias line goes to its off rail, the start-up and the loop are disabled, and the footers MFA and MFB under each side's input sink and tail open, so their leakage stops. With light on the photodiode in power-down, M2 is off, R2 pulls M1A's gate to VDD, and the photocurrent is drawn from VDD through R1A and M1A, so the supply current is the photocurrent plus leakage (50.1 uA at tt and 52.8 uA at fast_hot with 50 uA of light). After PD falls or the supply ramps up, the switches MHA and MHB short each RB for about 1 us from the moment the bias is live, and longer while the supply still rises, so the booster gates recharge in well under 1 us instead of 5 to 7 us.

With BWLO high, the switches MLA and MLB (10/0.13 um) ground the bottom plates of the range capacitors CLA and CLB (7.55 x 7.55 um, 86 fF), which sit on the RGC outputs ro_s and ro_d, and MRSA and MRSB (16/1.0 um each, drain and source swapped between the two) bypass RS, for about 2.2 dB more pair gain. Each switch sits where it sees no signal swing, and both sides switch the same devices, so the supply ripple stays common mode. The bypass is long, so its resistance rises at the slow, hot end more than RS does, which gives less extra gain there and narrows the bandwidth's spread over the corners. The capacitor narrows the band of the input-side noise but not that of the pair and the followers. With BWLO low the switches' drain junctions and the wiring on ro take about 4 % off the full range's bandwidth (1.051 GHz at slow_hot before them, 1.011 GHz after). The low range's pole is set by R1 against a cap_cmim, so the window of 0.45 to 0.8 GHz holds at the five corners with about 2.6 % to spare at each end, but not at the crossings of the passives against the transistors, where the spread is nearly twice (signoff/pending, doc/crossings.rst).

The rows of the modes are the project's own and stand in signoff/modes.toml, with the five corners of the specification. The figures below are the worst over those corners, and over 10 mismatch samples a corner where a row has them, from `signoff run signoff/modes.toml -j 4` at commit e584bc2 on the extracted core, in which the 23 rows of the circuit and the three faults passed. Its model row gave no value, because that run was started outside make, without the project's Python environment (build/venv) first on PATH, so the model bench found no scipy. model_bw_low is therefore taken from `signoff sim signoff/modes.toml model --corner CORNER --samples 0 -j 1` at each corner at commit ed31c38, which changed only the model.

| Row | Limit | Worst | Corner | Bench |
|---|---|---|---|---|
| residual_offset, output with the loop on at 0, 50 and 100 uA | 5 mV or less | 1.92 mV | fast_hot, sample 3 | ocl_dc |
| ocl_sink_margin, saturation margin of the correction sinks | 50 mV or more | 68.4 mV | slow_hot, sample 5 | ocl_dc |
| ocl_corner_min, closed-loop high-pass corner at 0 and 100 uA | 100 kHz or more | 196 kHz | slow_hot | ocl_ac |
| ocl_corner_max | 1 MHz or less | 582 kHz | fast_cold | ocl_ac |
| ocl_pm, loop phase margin | 45 degrees or more | 77.4 degrees | fast_hot | ocl_ac |
| ocl_settle, within 5 mV after OCEN rises and after a 0 to 100 uA step | 10 us or less | 1.86 us | slow_hot | ocl_step |
| eye_ocl, eye at zero threshold, PRBS7 from 5 to 45 uA beside the logic | 15 mV or more | 30.0 mV | fast_cold | ocl_eye |
| eye_ocl_high, the same from 80 to 120 uA | 15 mV or more | 29.6 mV | fast_cold | ocl_eye |
| psrr_ocl, VDD to differential output gain with the loop on, at 25 and 100 uA of mean photocurrent | -20 dB or less | -24.3 dB | fast_hot at 25 uA, sample 8 | ocl_psrr |
| noise_ocl, input-referred noise from 1 MHz to 1 GHz with the loop on | 0.65 uA or less | 0.584 uA | fast_hot | ocl_noise |
| idd_ocl, supply current with the loop on | 3.3 mA or less | 2.56 mA | tt | ocl_dc |
| idd_pd, supply current in power-down at zero photocurrent | 10 uA or less | 2.78 uA | fast_hot | pd |
| idd_pd_ocen, the same after a run with OCEN high, less the photocurrent | 10 uA or less | 2.78 uA | fast_hot | pd |
| wake, PD falling to ready | 2 us or less | 0.506 us | slow_cold | pd |
| ocl_recover, PD falling to within 5 mV with OCEN high and 50 uA | 10 us or less | 2.07 us | slow_hot | pd |
| bw_low, -3 dB bandwidth with BWLO high | 0.45 GHz or more | 0.462 GHz | slow_hot | low_ac |
| bw_low_max | 0.8 GHz or less | 0.779 GHz | fast_cold | low_ac |
| peaking_low | 1.5 dB or less | 0.013 dB | slow_hot | low_ac |
| zt_low, transimpedance at 10 MHz with BWLO high | 59 dBOhm or more | 60.2 dBOhm | fast_cold | low_ac |
| noise_low, output noise from 1 MHz to 1 GHz over the transimpedance at 10 MHz | 0.47 uA or less | 0.431 uA | fast_cold | low_noise |
| eye_low, PRBS7 at 625 Mb/s from 10 to 30 uA beside the logic, best threshold | 15 mV or more | 20.3 mV | fast_cold | low_eye |
| psrr_low, VDD to differential output gain with BWLO high, at zero photocurrent | -20 dB or less | -25.4 dB | fast_cold, sample 8 | low_psrr |
| low_settle, within 5 mV of the new level after BWLO rises and falls at 20 uA | 1 us or less | 0.001 us | slow_hot | low_switch |
| model_bw_low, the model's bandwidth error in the low range | 10 % or less | 1.8 % | slow_cold | model, commit ed31c38 |

The low range's figures at every corner, from the same run:

| Corner | Bandwidth | Transimpedance at 10 MHz | Noise | Eye at 625 Mb/s |
|---|---|---|---|---|
| tt | 0.619 GHz | 62.2 dBOhm | 0.389 uA | 25.3 mV |
| slow_cold | 0.612 GHz | 62.4 dBOhm | 0.363 uA | 25.8 mV |
| slow_hot | 0.462 GHz | 64.5 dBOhm | 0.352 uA | 32.3 mV |
| fast_cold | 0.779 GHz | 60.2 dBOhm | 0.431 uA | 20.3 mV |
| fast_hot | 0.590 GHz | 62.3 dBOhm | 0.418 uA | 25.5 mV |

The noise in the same terms, the output noise from 1 MHz to 1 GHz over the transimpedance at 10 MHz, is 0.482 to 0.533 uA in the full range (noise and ac benches of the spec run of signoff/patra.toml above, worst at fast_cold). With a photodiode of 0.5 A/W at 850 nm (a typical GaAs figure, since the specification names no responsivity), a bit error rate of 1e-12 (Q = 7.03) needs an optical modulation amplitude of 2 Q times the input noise over the responsivity, which gives a sensitivity of -18.5 dBm at tt and -18.2 dBm at the worst corner in the full range, and -19.6 dBm at tt and -19.2 dBm at the worst corner in the low range. These take the noise as Gaussian and leave out intersymbol interference and the limiting stage's own noise. doc/figures/zt_ranges.png shows the transimpedance of both ranges at tt and slow_hot.

The behavioural model carries both modes, fitted in each at the corner (doc/model.rst). Its bandwidth in the low range is within 0.3 to 1.8 % of the transistors', its high-pass corner with the loop on within 0.6 to 1.7 %, and its supply gain with the loop on, fitted at 100 uA of mean photocurrent, within 0.58 to 0.99 dB from 1 MHz to 1 GHz, in the model runs at commit ed31c38 named above.

The eye at zero threshold is the vertical opening about 0 V at the best phase, twice the smaller of the lowest one and the negated highest zero, because that is where the limiting stage slices once the loop has removed the offset. doc/figures/ocl_step.png shows the output as the loop acquires a 100 uA step.

## Layout

layout/patra_core.tcl draws patra_core with the kit's device generators in Magic, so that its two sides are electrical mirror images. The core measures 79.9 x 89.0 um (7,132 um2 by signoff's figure in `signoff run signoff/patra_core.toml` at commit 24b8f6a), inside its 80 x 90 um budget, with the low range's capacitors and switches in the band at the top. doc/patra_core_layout.png, which `make layout` writes with layout/plot.py, shows it with the groups named.

| Group | Arrangement |
|---|---|
| CLA, CLB, MLA, MLB, MRSA, MRSB | the range capacitors side by side in the top band, 2 um apart, mirror images about one axis, each over its own switch, with the two halves of the bypass of RS under the facing halves of the plates; ro_s and ro_d, and sp and sn, each step over by the same 2.7 um from their columns, so each pair keeps one length and one set of layers, and BWLO enters on the right edge |
| MFA, MFB | one row of footers under the sink rows, halves A B B A, each half under its own side's sink halves; the sources of M5 and M4 reach them on metal3 plates and metal4 columns, and the two halves of ft_s and of ft_d are joined by metal4 runs of one length |
| M5, M4 | one row each, halves A B B A with dummies at both ends, VSS tracks on both outer sides of the matched drain tracks, sources on ft_s and ft_d |
| M3, M1, M2 | one row each, halves A B B A with dummies, A gates on the top track and B gates on the bottom one, VSS on both outer sides of the matched tracks |
| M8 | one row beyond RG, halves A B B A, gates on VBC below; from the top the tracks are VSS, bc_s, bo_s, bo_d, bc_d, VSS, so each side has the same neighbours |
| RG | RGA and RGB between two dummy segments tied to VSS at both ends, centred on the gap between the left and right CC units |
| R1, R2, RS, R3 | one row of rsil segments under CCA1 and CCB1, each resistor in two halves mirrored about the row's centre, RS in the middle of the pair's group; every matched track pair lies between two VSS tracks, the inner and outer halves' joints are equally long, and the VDD ends are taken at the top pads to a VDD track above the row |
| RB | rhigh segments, halves mirrored about the group's centre |
| MHA, MHB | the hold switches beside the RB group, mirror images about the line between the cg_s and cg_d tracks, each source on its own side's booster-gate track, their drains fed by one VBB riser and their gates by HOLD from the right edge |
| CC | four 27 um units on metal5 and TopMetal1, A and B on the diagonals; IN's TopMetal1 strap and in_d's TopMetal2 crossing in the gaps end at the same height, and each side's bottom plates (bg_s, bg_d) are joined by a metal4 run across the gap between the rows, the two runs mirror images |
| Gate tracks | cg and bg of both sides in one stack under the resistor row (VSS, bg_d, cg_d, cg_s, bg_s), under a metal4 VSS shield across both top plates' full width |
| CS, CD | CS in two mirrored halves in the right-hand zone with CD between them, joined to CCB1 by a TopMetal1 tab; the zone's columns in mirror order about CS's centre (sp, dp, cg_s, ro_s, ro_d, cg_d, dn, sn), each pair over one span |

Metal3 runs across and metal4 up. No VDD shape lies under a CC unit. A substrate ring (p+ diffusion with contacts and metal1 all round the core) and three rows of ties hold every transistor within 20 um of a tie. Every port and the inner nets that the benches probe are labelled in the top cell. Magic leaves out the nSD and EXTBlock layers of rhigh resistors, so layout/rhigh_layers.py adds them to the GDS.

The kit's antenna rule applies to CC's bottom plates, which carry about 1460 um2 of metal5 on the 18 um2 of each booster's gates. signoff's DRC does not run antenna rules, so the kit's KLayout deck was run on the GDS of the drawing of commit 24b8f6a (`klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc -rd input=patra_core.gds -rd topcell=patra_core -rd threads=1`), and it reported no item in any of its rules. The cumulative ratio is about 81 against the limit of 200 without a diode. The same deck reported 36 violations on a copy with a large metal5 area added to bg_s. This check is not part of CI.

signoff/patra_core.toml judges the drawn core alone: DRC in the kit's KLayout deck, LVS by Magic and netgen, extraction, and one row, the bandwidth from IN to DP and DN with the buffer as load. That bandwidth is 1.04 GHz at slow_hot, against 0.9 GHz (`signoff run signoff/patra_core.toml` on the drawing of commit 24b8f6a, which judges it at slow_hot only).

## Faults

| Fault | Slip | Caught by |
|---|---|---|
| dummy_cap_to_vdd | CD's bottom plate on VDD, in the schematic and the layout | row psrr, +1.7 dB at tt |
| no_startup | the start-up device M13 left out | row startup at slow_cold, where the bias stays dead after both ramps |
| halved_cd_layout | CD drawn at half its area in the layout only | row psrr on the extracted core, -13.9 dB at slow_hot |
| no_degeneration_cap | CS left out of the schematic and the layout | row bw, 0.650 GHz at slow_hot, and the project's row model_bandwidth, where the model fitted to the faulty circuit gives 0.699 GHz at slow_hot and its fitted zero moves from 0.30 to 1.53 GHz |
| sense_swapped | the offset loop's sense inputs swapped, so its feedback is positive | row residual_offset of signoff/modes.toml, 238 mV at tt |
| startup_ungated | the start-up left ungated by PD (M11 back on VSS, MDX left out) | row idd_pd of signoff/modes.toml, 112 uA at tt and 116 uA at fast_hot |
| range_cap_signal_only | the range capacitor drawn on the signal side only, CLB left out of the schematic and the layout | row psrr_low of signoff/modes.toml, -11.8 dB at tt without mismatch |

Each fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project, and no_degeneration_cap has two entries, one for each row. The figures in the table come from `signoff sim signoff/patra.toml BENCH --corner CORNER` on a patched copy, at commit 8ca148e for the two supply faults, at commit 54670ec for no_startup and at commit 10840c9 for no_degeneration_cap, and from `signoff sim signoff/modes.toml` on a patched copy for the two faults of the modes, sense_swapped at commit 1885d7c on the extracted core, startup_ungated at commit 72cc9ef on the schematic core and range_cap_signal_only with the patch of commit 586b424 on the extracted core. The three faults of the modes are entries of signoff/modes.toml.

## Use

| Command | What it does |
|---|---|
| `make` | builds every view from source (xschem netlists, the core's GDS and its picture, the PRBS7 stimulus) and runs `signoff run` on every configuration in signoff/ |
| `make check` | runs the tests (pytest) and the whole sign-off |
| `make layout` | draws the core into build/layout/patra_core.gds and doc/patra_core_layout.png |
| `make model` | compiles the behavioural model model/patra.va with OpenVAF into build/model/patra.osdi |
| `make crossings` | runs the ac, dc, loop, startup, ocl_dc, pd, low_ac and eye benches once at each crossing of signoff/crossings.toml, outside CI |
| `make plots` | runs the benches behind the datasheet's curves and draws them into doc/figures/ with doc/figures/figures.py, outside CI |
| `make long-prbs` | fits the model at each corner and runs it for 2,000 PRBS7 periods in the full range on a quiet supply and with the eye bench's ripple, in the low range at 625 Mb/s and with the offset loop on, the last three with the ripple, each with the input noise estimated from .noise in its mode, outside CI (doc/long_prbs.rst) |

Every target runs its Python scripts, and signoff's posts and command benches, in the virtual environment build/venv. make creates it with the first python3 on PATH and installs the packages pinned in requirements.txt the first time a target needs it, and again whenever requirements.txt is newer than the installed copy build/venv/requirements.txt. Nothing has to be installed with pip by hand. matplotlib keeps its settings in build/matplotlib.

## Ports

| Port | Direction | Function |
|---|---|---|
| IN | input | photodiode cathode, 0 to 100 uA out of the pin |
| OUTP, OUTN | output | differential output, common mode 0.48 to 0.63 V over the corners, load 50 fF each |
| OCEN | input | offset-cancellation loop on when high, 1.2 V CMOS level |
| BWLO | input | low bandwidth range (625 Mb/s) when high, 1.2 V CMOS level |
| PD | input | power-down when high, 1.2 V CMOS level |
| VDD | supply | 1.14 to 1.26 V, shared with logic |
| VSS | ground | photodiode anode |

OCEN, BWLO and PD are static levels from the link die's configuration registers. Every bench drives them from a kit inverter (sg13g2_inv_1), so a pin sees a real driver and a change of mode has a real edge.

## Tools

PATRA needs the IHP SG13G2 kit under $PDK_ROOT, xschem, ngspice 45, OpenVAF (openvaf-r), Magic, netgen, KLayout, GNU make, and Python 3.11 or later with its venv module (the package python3-venv on Debian). The Python packages (numpy, scipy, pytest, matplotlib, pillow and the klayout module) are pinned in requirements.txt, and make installs them into build/venv itself. It also needs `signoff`, the sign-off tool that judges every configuration in signoff/. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
