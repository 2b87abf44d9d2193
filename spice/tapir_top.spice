* tapir_top: bias, both channels, the reference capacitor and the two pad pins
.include tapir_core.spice
.include ../netlist/tapir_bias.spice

.subckt tapir_top vdda vssa en run_ref run_sense sense refpad osc_ref osc_sense
xbias vdda vssa en vbp vbpc vbn vbnc tapir_bias
xcore vdda vssa vbp vbpc vbn vbnc run_ref run_sense cref sense osc_ref osc_sense tapir_core

* Cr, 13.0 pF at cap_typ, on refpad
* Two devices, because one MIM device may be at most 5625 um2 (MIM.g).
xcr1 refpad vssa cap_cmim w=65.8u l=65.8u
xcr2 refpad vssa cap_cmim w=65.8u l=65.8u

* The sense pin joins its pad cell at padres, behind the cell's 2 x 1 um rppd. The same rppd in
* front of Cr puts that resistance in series with both capacitors, so it cancels in the ratio.
xrpad cref refpad vssa rppd w=1.0u l=2.0u

* bias lines, about 300 um each to the core
cw_vbp vbp vssa 25f
cw_vbpc vbpc vssa 25f
cw_vbn vbn vssa 25f
cw_vbnc vbnc vssa 25f

* logic lines between the IP's pins and the blocks, about 120 um each
cw_en en vssa 10f
cw_run_ref run_ref vssa 10f
cw_run_sense run_sense vssa 10f
cw_osc_ref osc_ref vssa 10f
cw_osc_sense osc_sense vssa 10f

* routes from the core to Cr and to the sense pin
* Both are about 400 um and kept alike, because any difference adds straight to the ratio error.
cw_cref cref vssa 40f
cw_sense sense vssa 40f
.ends tapir_top
