# PATRA

PATRA is a pseudo-differential regulated-cascode (RGC) transimpedance amplifier on IHP SG13G2 for the optical receiver of a 1.25 Gb/s chip-to-chip link. It converts the current of an 850 nm photodiode (0.24 pF) into a differential voltage of at least 56 dBOhm for the limiting stage that follows, from a 1.14 to 1.26 V rail shared with serializer logic, at 0 to 85 C. A dummy RGC loaded by a cap_cmim equal to the photodiode turns supply ripple into common mode, and a differential common-source pair with capacitive source degeneration places a zero on the dominant pole. Source followers drive the outputs, and a weak-inversion beta multiplier with a start-up biases the whole.

```
 IN --> signal RGC (M1A, M2A, R1A) --+
                                     +--> pair M3A/B, RS || CS --> DP, DN --> followers M6A/B --> OUTP, OUTN
        dummy RGC (M1B, M2B, R1B) ---+
        CD = 0.24 pF
                 ^ VBN, VBL
        patra_bias (weak-inversion beta multiplier, start-up)
```

## Results

No figure has been measured yet. The cells, benches and model are not built, so every row of the specification stands in signoff/pending, which CI prints. The table below will name, for each figure, its limit, value, corner, the run that made it, and whether it comes from the schematic, an extracted layout or the model.

| Figure | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| Differential transimpedance at 10 MHz | 56 dBOhm or more | not measured | every corner | schematic | none yet |
| -3 dB bandwidth | 0.9 GHz or more | not measured | worst corner | extracted | none yet |
| Peaking | 1.5 dB or less | not measured | worst corner | extracted | none yet |
| Input-referred noise, 1 MHz to 1 GHz | 1.2 uA rms or less | not measured | worst corner | schematic .noise | none yet |
| VDD to differential output gain | -20 dB or less | not measured | worst corner and mismatch sample | extracted | none yet |
| Output offset at zero photocurrent | 15 mV or less | not measured | every mismatch sample | schematic | none yet |
| Supply current at 1.2 V | 3.3 mA or less | not measured | tt | schematic | none yet |
| Vertical eye opening | 15 mV or more | not measured | tt, then every corner | schematic | none yet |

## Use

| Command | What it does |
|---|---|
| `make` | builds every view from source (xschem netlists into build/, the PRBS7 stimulus) and runs `signoff run` on every configuration in signoff/ |
| `make check` | runs the tests (pytest) and the whole sign-off |

## Ports

| Port | Direction | Function |
|---|---|---|
| IN | input | photodiode cathode, 0 to 100 uA out of the pin |
| OUTP, OUTN | output | differential output, load 50 fF each |
| VDD | supply | 1.14 to 1.26 V, shared with logic |
| VSS | ground | photodiode anode |

## Tools

PATRA needs the IHP SG13G2 kit under $PDK_ROOT, xschem, ngspice 45, OpenVAF, Magic, netgen, KLayout, GNU make, and Python 3 with numpy, scipy and pytest. It also needs `signoff`, the sign-off tool that judges every configuration in signoff/. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
