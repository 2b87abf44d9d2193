# pad_leakage, attempt 2: the dantenna itself, in small parts

Only the dantenna follows its own breakdown branch, so this attempt puts it back and keeps the
transient clear of the step at 3 n Vt by making each diode small. In ngspice 45 the breakdown
current of the level-1 diode takes ibv as given, not scaled by area, which is why the cell's
dantennas leak about the same whatever their size. It does scale with m, and so does the step. One
dantenna of 35 um2 at m=0.1 leaked 7.40 pA at tt and 0.6 V against 57.8 pA at m=1, of which 1.8 pA
is gmin in both (operating point, 07:24 UTC).

The charge test below decided the size of a part. On the equivalent in use with one dantenna added
on the pad, at ff_hot (85 C), m=0.1 ran, and m=0.12, 0.15, 0.2, 0.3, 0.5 and 1 stalled. Three parts
of m=0.1 stalled as well, while 10 parts of 0.05, 60 of 0.05 and 100 of 0.03 ran (07:20 to
07:31 UTC). The three diodes of the cell went back as 60 parts of m=0.05, in place of both n+ ESD
diodes:

| Place | Parts | Each part | Stands in for |
|---|---|---|---|
| pad | 40 | dantenna l=1.26um w=32.3um m=0.05 | the DCN diodes, and the 10 fF the merged NMOS clamp lacks |
| padres | 20 | dantenna l=3.1um w=0.64um m=0.05 | the secondary protection's diode |

The capacitance scales with m too, so the pad's parts together are the DCN diodes' 70 um2 drawn 16%
wider.

## Charge test

The test is a deck of our own, kept outside the project. It charges the pin as the oscillator does
after its reset lets go: the equivalent's padres is held at 0 V by a kit NMOS until 50 ns and is
then charged at 2 uA, with the sensor model (13 pF behind 100 ohm) on the pad, the io supply as in
the benches, the [spice] options of signoff/tapir.toml (trtol=1) and the corner's models, up to
about 0.97 V. Its lines after the corner's header and the included subcircuits are

```
vio iovdd 0 {vio}
vdda vdda 0 {vdd}
icharge 0 sense pwl(0 0 50n 0 51n 2u)
vreset reset 0 pwl(0 {vdd} 50n {vdd} 51n 0)
xreset sense reset 0 0 sg13_lv_nmos w=2u l=0.13u
xpad 0 vdda 0 iovdd sense_pad sense 0 tapir_pad_equivalent
xsensor sense_pad 0 tapir_sensor c=13p
.control
set num_threads=1
save v(sense)
tran 20n 6.5u
rusage time
.endc
```

A second form joins the pin at the pad and leaves padres open, as the copy on Cr's net is joined.
CPU of the transient (ngspice's rusage time) in seconds:

| Equivalent | Pin on | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| in use | padres | 0.017 | 0.017 | 0.016 |
| this attempt | padres | 0.047 | 0.041 | 0.037 |
| in use | pad, padres open | 0.014 | | 0.016 |
| this attempt | pad, padres open | 0.035 | | 0.039 |

Runs on 2026-12-26, 07:31 UTC (padres) and 08:01 UTC (pad), each charge reaching 0.97 V.

## Pad bench

Run on 2026-12-26, 07:31 UTC: `signoff sim signoff/tapir.toml pad --corner tt,ss_cold,ff_hot`
(benches/pad.sp), with this equivalent in benches/pad_equivalent.spice, both as netlists of kit
devices (no layout). Leakage is counted positive into the pad.

| Corner | Pad | C cell | C attempt (difference) | Leakage cell | Leakage attempt (difference) |
|---|---|---|---|---|---|
| tt | 0.3 V | 263.94 fF | 263.82 fF (0.05%) | 81.20 pA | 132.6 pA (63.3%) |
| tt | 0.6 V | 259.39 fF | 258.53 fF (0.33%) | 134.9 pA | 237.6 pA (76.1%) |
| tt | 0.9 V | 256.81 fF | 255.41 fF (0.54%) | 190.5 pA | 344.5 pA (80.8%) |
| ss_cold | 0.3 V | 267.24 fF | 266.80 fF (0.17%) | 2.274 pA | 53.67 pA (2261%) |
| ss_cold | 0.6 V | 263.55 fF | 262.44 fF (0.42%) | 15.49 pA | 118.2 pA (663%) |
| ss_cold | 0.9 V | 261.67 fF | 260.06 fF (0.61%) | 31.23 pA | 185.2 pA (493%) |
| ff_hot | 0.3 V | 261.30 fF | 261.55 fF (0.09%) | -2644 pA | -2592 pA (1.94%) |
| ff_hot | 0.6 V | 255.71 fF | 255.10 fF (0.24%) | -1752 pA | -1649 pA (5.86%) |
| ff_hot | 0.9 V | 252.40 fF | 251.19 fF (0.48%) | -1070 pA | -916.4 pA (14.4%) |

Every diode element carries ngspice's gmin of 1 pS across it. The cell has 9 elements from the pin
to iovss (three per dantenna), and the 60 parts bring 180, so the equivalent leaks 171 pS more,
51 pA at 0.3 V at every corner. No passive device takes conductance away, so the surplus can't be
cancelled.

## Mismatch deck

With the parts in both pads, the mismatch deck at tt (`signoff sim signoff/tapir.toml mismatch
--corner tt --samples 2`, extracted core) ran its first sample for 12.75 CPU minutes without
finishing and was stopped (07:48 to 08:01 UTC). Beside it, the same deck without the pads took 45.7
and 40.7 s for its two samples. The deck of the first sample, cut to its first 3 us, did not get
there in two runs stopped after 120 and 100 s. With one group of parts put back to its n+ ESD diode
it got there in 4.5 s (padres parts kept) and 4.8 s (pad parts kept), and with the equivalent in use
in 6.1 s (08:00 to 08:06 UTC). So the parts get through a smooth charge on a 13 pF node at every
corner, but not the reference channel's start in the whole IP.

Verdict: missed. The leakage is 63 to 2261% off at tt and ss_cold and 1.9 to 14.4% at ff_hot, and
the mismatch deck stalls at tt. The capacitance rows stay met (0.61% at worst).
