# pad_leakage, attempt 3: the dantenna at the cell's count

Attempt 2 showed that the leakage needs the pin's diode elements counted exactly, since each one
adds 1 pS of gmin. So this attempt puts the cell's three dantennas back whole, m=1 each, where the
cell has them, and drops both n+ ESD diodes. The pin then carries the cell's 9 elements to iovss and
9 to iovdd, and the breakdown current is the cell's own. The two diodes on the pad are drawn 16%
wider than the DCN diodes (l=1.26um w=32.3um) to make up the 10 fF that the merged NMOS clamp lacks.
The diode at padres is the secondary protection's (l=3.1um w=0.64um).

A first run with only that change (2026-12-26, 07:31 UTC) met every row but one. At ss_cold and
0.3 V the equivalent leaked 2.373 pA against the cell's 2.274 pA, 4.4% high. The rest is in the
clamps. The kit's MOS carries a conductance of 1 fS from each instance's pad terminal, the same at
every corner, so the merged clamps miss 19 fS to iovss and 39 fS to iovdd that the cell's separate
fingers have. We found this by adding one small instance of each type and by merging the clamps with
m instead of ng, which gave the merged device's leakage to the last digit (operating point,
07:29 UTC). At ss_cold and 0.3 V the 39 fS is 0.105 pA, against a tolerance of 0.068 pA.

A chain of 26 diode elements in series from the pin to iovdd, for 38 fS, left nodes with nothing but
gmin on them. The bench's operating point then needed gmin and source stepping, both of which
failed, and moved the cell's own leakage at tt from 81.2 to 84.8 pA, so that result was thrown away
(07:31 UTC). What went in is a single element of 1 pS from a fixed tap to the pin. The tap sits at
0.134 of iovdd (0.40 V at ss_cold, 0.44 V at tt, 0.48 V at ff_hot), between two rhigh of 65 and
10 um, which draw 14 uA from iovdd at tt. The element adds (V - Vtap) x 1 pS, about -0.1 pA at 0.3 V
and ss_cold and at most 0.5 pA at 0.9 V, so its slope costs margin at 0.6 and 0.9 V. The lines that
changed in tapir_pad_equivalent:

```
xdiode_n0 iovss pad dantenna l=1.26um w=32.3um
xdiode_n1 iovss pad dantenna l=1.26um w=32.3um
xtap_top iovdd tap iovss rhigh w=0.5u l=65u
xtap_bottom tap iovss iovss rhigh w=0.5u l=10u
xtap_diode tap pad tap diodevss_2kv DEV_A=0.1
xsecondary_n iovss padres dantenna l=3.1um w=0.64um
```

## Pad bench

Run on 2026-12-26, 07:38 UTC: `signoff sim signoff/tapir.toml pad --corner tt,ss_cold,ff_hot`
(benches/pad.sp), with this equivalent in benches/pad_equivalent.spice, both as netlists of kit
devices (no layout). No operating point needed stepping. Leakage is counted positive into the pad.

| Corner | Pad | C cell | C attempt (difference) | Leakage cell | Leakage attempt (difference) |
|---|---|---|---|---|---|
| tt | 0.3 V | 263.94 fF | 263.84 fF (0.04%) | 81.20 pA | 81.16 pA (0.05%) |
| tt | 0.6 V | 259.39 fF | 258.54 fF (0.33%) | 134.9 pA | 135.2 pA (0.19%) |
| tt | 0.9 V | 256.81 fF | 255.41 fF (0.54%) | 190.5 pA | 191.0 pA (0.28%) |
| ss_cold | 0.3 V | 267.24 fF | 266.81 fF (0.16%) | 2.274 pA | 2.271 pA (0.12%) |
| ss_cold | 0.6 V | 263.55 fF | 262.44 fF (0.42%) | 15.49 pA | 15.77 pA (1.81%) |
| ss_cold | 0.9 V | 261.67 fF | 260.06 fF (0.62%) | 31.23 pA | 31.79 pA (1.80%) |
| ff_hot | 0.3 V | 261.30 fF | 261.58 fF (0.11%) | -2644 pA | -2644 pA (0.02%) |
| ff_hot | 0.6 V | 255.71 fF | 255.12 fF (0.23%) | -1752 pA | -1752 pA (0.01%) |
| ff_hot | 0.9 V | 252.40 fF | 251.19 fF (0.48%) | -1070 pA | -1070 pA (0.05%) |

All six pad rows are met, the leakage within 1.81% and the capacitance within 0.62%.

## Transient

The charge test of attempt 2 (13 pF charged at 2 uA from 0 V through padres, 2026-12-26, 07:38 to
07:48 UTC) did not reach its end in 300 s at ff_hot or at tt. At ss_cold it ran in 0.017 s, as the
equivalent in use does. The mismatch deck's first sample at tt (extracted core), cut to its first
3 us, did not get there in 100 s, while with the equivalent in use it got there in 6.1 s beside it
(08:05 UTC). Each dantenna steps by its whole breakdown current at 3 n Vt, which attempt 2 found
stalls the transient above about m=0.1 for a single diode.

Verdict: the pad rows are met and the transient stalls at 27 C and 85 C, so this equivalent was not
adopted.

With passive kit devices the two needs exclude each other. Leakage within 3% at ss_cold and 0.3 V
(0.068 pA of 2.27 pA) needs exactly 9 diode elements from the pin to iovss, because each element
adds 1 pS of gmin and no passive device takes conductance away. Those 9 elements must then carry
three dantennas' breakdown current, which takes at least one part of m=1 or more, and a part that
large stalls at its step. Not tried: holding the dantennas' cathode above 3 n Vt with a switched MOS
while the pin is low. Once released, such a switch would have to add less than a few hundredths of a
picoampere at ss_cold and 0.3 V.
