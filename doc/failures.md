# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## tapir_bias

**No start at tt and ss_cold.** vbpc was derived from vbn, so the cascodes stayed off, and the
start-up kick was cleared by vbnc turning on before the loop carried current. The discharge device of
the start node (MND) now takes its gate from the resistor node x, and the vbpc sink is a replica of
the follower MN2, so vbpc can't stay dead on its own.

**Weak kick, 4.5 us to start at ss_cold.** The start-node clamp was still on while en rose, so the
node reached only 0.4 V. The coupling capacitor is now driven by en through two inverters, so the
clamps let go before the kick arrives.

**Current spread of +16% and -30% at ss_cold and ff_hot.** The large unit NMOS of the mirrors set the
reference VGS, so I / dV fell to 4.1 uA/V at ff_hot. A small sense device (W/L 1/8.75) now sets the
current across the rppd resistor, and vbn has a branch of its own. This costs about 0.5 uA.

**Ip and In differed by 2.6% at ff_hot.** The unit NMOS ran at a VGS of only 0.17 V, too low for the
low-voltage cascode diode, so the reference cascode sat in triode. The unit NMOS is now W/L 0.5 and
the difference is 0.8%.

**83 nA of bias leakage in power-down at ff_hot.** Off NMOS devices leak 25 to 35 nA a square at
1.32 V and 85 C, and gate tunnelling adds about 5 nA/um2 at full VGS. A PMOS switch now opens the
diode link in power-down, one kick device replaces two, the en inverter uses a long stacked NMOS, the
clamp gates are small and x has no clamp. The bias leaks 9.7 nA there now.

**Dead state at ss_cold.** With the PMOS power-down switch in series with MN2, vbp sat at 0.39 V and
the switch stayed off. The switch moved into the diode link, which carries no DC current.

**Singular matrix at the rppd body.** The rppd body on the global sub! node was left floating inside
the subcircuit. The body is tied to vssa.
