* tapir_pad_equivalent: the analog pad cell for the long benches, of kit devices, with the ports of tapir_pad_cell

* The clamps' fingers are merged into one device each. The drain areas and perimeters are the
* fingers' sums, because the kit's MOS subcircuit gives a merged device smaller junctions of its own.
* The n+ diodes of the cell (dantenna) are replaced by the kit's n+ ESD diode, whose reverse
* characteristic is smooth. The dantenna model switches to its breakdown branch at 3 n Vt of
* reverse bias, and that step stalls a transient each time the pin passes about 80 mV.
.subckt tapir_pad_equivalent vss vdd iovss iovdd pad padres sub
xclamp_n pad iovss iovss iovss sg13_hv_nmos w=88u l=0.6u ng=20 ad=29.92p pd=189.6u as=29.92p ps=189.6u
xclamp_p pad iovdd iovdd iovdd sg13_hv_pmos w=266.4u l=0.6u ng=40 ad=90.576p pd=560u as=90.576p ps=560u
xdiode_n iovdd pad iovss diodevss_2kv DEV_A=85.5
xdiode_p0 pad iovdd dpantenna l=1.26um w=27.78um
xdiode_p1 pad iovdd dpantenna l=1.26um w=27.78um

* secondary protection
xr pad padres sub rppd l=2.0um w=1.0um
xsecondary_n iovdd padres iovss diodevss_2kv DEV_A=2
xsecondary_p padres iovdd dpantenna l=0.64um w=4.98um
.ends tapir_pad_equivalent
