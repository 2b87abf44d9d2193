# pad_leakage, attempt 1: off MOS leaker

Most of the analog pad cell's leakage at 27 C is the breakdown-branch current of its three dantenna
diodes, which the equivalent leaves out (doc/pad.md, The equivalent). An off MOS from the pin to
iovss, with its gate on its source, leaks a subthreshold current that rises with the drain voltage
through DIBL and with temperature, so we tried one as a stand-in for the missing current, sized at
tt and 0.6 V.

An hv device is far too weak for it. sg13_hv_nmos at L 0.45 um leaks 0.2 pA per 10 um of width at tt
and 0.6 V, and a device of 8.4 mm in 100 fingers leaked 119 pA there while it added 3.4 pF at 1 MHz,
13 times the whole pad (operating point and ac, tt, 2026-12-26, 07:27 and 08:07 UTC). The leaker is
therefore an lv NMOS, since the pin never sees more than 1 V in the benches. At L 0.5 um its current
grows 1.66 times from 0.3 to 0.9 V at tt, against the dantenna's 1.63. A width scaled down from a
10 um device (0.37 um) leaked only 58.5 pA at tt and 0.6 V, since a narrow device leaks less per
micron, so the width was set to 1.02 um, which supplies the missing 172 pA there. The one line added
to tapir_pad_equivalent was

```
xleak pad iovss iovss iovss sg13_lv_nmos w=1.02u l=0.5u
```

Run on 2026-12-26, 07:31 UTC: `signoff sim signoff/tapir.toml pad --corner tt,ss_cold,ff_hot`
(benches/pad.sp), with the leaker in benches/pad_equivalent.spice, both as netlists of kit devices
(no layout). Leakage is counted positive into the pad, and the differences are those of the rows.

| Corner | Pad | C cell | C attempt (difference) | Leakage cell | Leakage attempt (difference) |
|---|---|---|---|---|---|
| tt | 0.3 V | 263.94 fF | 265.71 fF (0.67%) | 81.20 pA | 74.04 pA (8.81%) |
| tt | 0.6 V | 259.39 fF | 260.00 fF (0.23%) | 134.9 pA | 135.7 pA (0.60%) |
| tt | 0.9 V | 256.81 fF | 256.57 fF (0.09%) | 190.5 pA | 184.3 pA (3.25%) |
| ss_cold | 0.3 V | 267.24 fF | 268.48 fF (0.46%) | 2.274 pA | -22.90 pA (1107%) |
| ss_cold | 0.6 V | 263.55 fF | 263.79 fF (0.09%) | 15.49 pA | -19.28 pA (224%) |
| ss_cold | 0.9 V | 261.67 fF | 261.17 fF (0.19%) | 31.23 pA | -15.66 pA (150%) |
| ff_hot | 0.3 V | 261.30 fF | 263.48 fF (0.83%) | -2644 pA | 3530 pA (234%) |
| ff_hot | 0.6 V | 255.71 fF | 256.45 fF (0.29%) | -1752 pA | 6558 pA (474%) |
| ff_hot | 0.9 V | 252.40 fF | 252.12 fF (0.11%) | -1070 pA | 9054 pA (946%) |

The leaker tracks the dantenna at tt only. From tt to ss_cold the dantenna's current at 0.6 V falls
to 0.21 of its value, and the leaker's to 0.010. From tt to ff_hot the dantenna's rises 4.2 times
and the leaker's 37 times (one device of 10 um each, operating point, 07:27 UTC). Subthreshold
leakage follows the threshold voltage and with it the process corner, while the dantenna model has
no corner and follows temperature alone, so no size fits more than one corner.

Verdict: missed. The leakage is within 3% at tt and 0.6 V only, and off by 150 to 1107% at ss_cold
and 234 to 946% at ff_hot. The capacitance rows stay met (0.83% at worst). No transient was run.
