# PATRA

PATRA is a pseudo-differential regulated-cascode (RGC) transimpedance amplifier on IHP SG13G2 for the optical receiver of a 1.25 Gb/s chip-to-chip link. It converts the current of an 850 nm photodiode (0.24 pF) into a differential voltage of at least 56 dBOhm for the limiting stage that follows, from a 1.14 to 1.26 V rail shared with serializer logic, at 0 to 85 C. A dummy RGC loaded by a cap_cmim equal to the photodiode turns supply ripple into common mode, and a differential common-source pair with capacitive source degeneration places a zero on the dominant pole. Source followers drive the outputs, and a weak-inversion beta multiplier with a start-up biases the whole.

```
 IN --> signal RGC (M1A, M2A, R1A) --+
                                     +--> pair M3A/B, RS || CS --> DP, DN --> followers M6A/B --> OUTP, OUTN
        dummy RGC (M1B, M2B, R1B) ---+
        CD = 0.24 pF
                 ^ VBN (sinks, tails), VBB (boosters)             ^ VBL (buffer sinks)
        patra_bias (weak-inversion beta multiplier, start-up)
```

The three leaf cells are xschem schematics, and spice/patra.spice joins them.

| Cell | Contents | Ports |
|---|---|---|
| patra_core | both RGCs with AC-coupled boosters (M1, M2, R1, R2, RG, M5, CC, RB), CD, the pair M3A/B with tails M4A/B, loads R3A/B, RS and CS | IN DP DN VBN VBB VDD VSS |
| patra_buffer | source followers M6A/B with sinks M7A/B | DP DN OUTP OUTN VBL VDD VSS |
| patra_bias | beta multiplier on rsil (RREF) in weak inversion, start-up, VBN, VBL and VBB with decoupling | VBN VBL VBB VDD VSS |

## Results

Every figure below is the worst over the five corners of signoff/patra.limits.toml (tt, slow_cold, slow_hot, fast_cold, fast_hot), and over the mismatch samples where a row has them. All come from the schematic with the kit's wire-load estimates, made by `signoff sim signoff/patra.toml BENCH --corner CORNER` on each bench and corner at commit 7836b43. The core is not drawn yet, so the rows that the specification states on the extracted core (bandwidth, peaking, supply gain) have only schematic figures, and the behavioural model does not exist yet. Both stand in signoff/pending.

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| Differential transimpedance at 10 MHz | 56 dBOhm or more | 57.1 dBOhm | fast_cold | schematic |
| -3 dB bandwidth | 0.9 GHz or more | 1.10 GHz | slow_hot | schematic, extraction pending |
| Peaking | 1.5 dB or less | 0.35 dB | slow_cold | schematic, extraction pending |
| Input-referred noise, 1 MHz to 1 GHz | 1.2 uA rms or less | 0.55 uA | fast_hot | schematic .noise |
| VDD to differential output gain, 1 MHz to 1 GHz | -20 dB or less | -26.5 dB | slow_hot, sample 4 of 10 | schematic, extraction pending |
| Output offset at zero photocurrent | 15 mV or less | 6.8 mV | fast_hot, sample 27 of 30 | schematic |
| Supply current at 1.2 V | 3.3 mA or less | 2.68 mA | tt | schematic |
| Vertical eye opening | 15 mV or more | 36.0 mV at tt, 28.6 mV worst | fast_cold | schematic |
| Booster headroom over the eye run | 50 mV or more | 140 mV | slow_hot | schematic |
| Supply ripple during the eye run | 50 mV or more | 54.7 mV | slow_hot | schematic |
| Booster phase margin, signal and dummy | 45 degrees or more | 80.7 degrees | slow_cold | schematic |
| Start-up settling after the supply reaches 95 % | 1000 ns or less | 166 ns | slow_cold | schematic |
| Supply current after start-up | 1.0 mA or more | 2.12 mA | slow_cold | schematic |
| Model bandwidth error | 10 % or less | not built | | model |

The stretch goals are printed and gate nothing: the supply gain at tt is -74.6 dB (goal -34 dB), and the bandwidth at tt is 1.41 GHz (goal 1.5 GHz, missed).

Two crossings beyond the locked corners are held by signoff/crossings.toml on the eye run, with slow transistors, 1.14 V and low (bcs) rsil and cmim. At 0 C (slow_cold_lowres) the headroom is 164 mV and the ripple 55.1 mV, and at 85 C (slow_hot_lowres) they are 115 mV and 54.5 mV.

Other figures of the same runs:

| Figure | Value |
|---|---|
| Booster loop gain at 30 MHz | 2.37 to 2.40 |
| Output common mode | 0.48 V (slow_hot) to 0.63 V (fast_cold) |
| Least saturation margin of M1 to M7 at zero photocurrent | 172 mV (slow_hot) |
| Supply current at fast_cold, 1.26 V | 3.33 mA |
| Eye run, one corner | 25 s of CPU, 18,000 time points at a 20 ps step limit |

A 5 ps step limit moved the eye, headroom and ripple by 0.06 mV at most, at tt and at slow_hot_lowres.

## Use

| Command | What it does |
|---|---|
| `make` | builds every view from source (xschem netlists into build/, the PRBS7 stimulus) and runs `signoff run` on every configuration in signoff/ |
| `make check` | runs the tests (pytest) and the whole sign-off |

## Ports

| Port | Direction | Function |
|---|---|---|
| IN | input | photodiode cathode, 0 to 100 uA out of the pin |
| OUTP, OUTN | output | differential output, common mode 0.48 to 0.63 V over the corners, load 50 fF each |
| VDD | supply | 1.14 to 1.26 V, shared with logic |
| VSS | ground | photodiode anode |

## Tools

PATRA needs the IHP SG13G2 kit under $PDK_ROOT, xschem, ngspice 45, OpenVAF, Magic, netgen, KLayout, GNU make, and Python 3 with numpy, scipy and pytest. It also needs `signoff`, the sign-off tool that judges every configuration in signoff/. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
