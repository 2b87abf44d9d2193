* tapir_channel: one relaxation oscillator channel
.include ../netlist/tapir_mirror.spice
.include ../netlist/tapir_switch.spice
.include ../netlist/tapir_schmitt.spice
.include ../netlist/tapir_splitpath.spice

.subckt tapir_channel vdda vssa vbp vbpc vbn vbnc run node out
x_mirror vdda vssa vbp vbpc vbn vbnc src snk tapir_mirror
x_switch vdda vssa src snk node chg_p chg_n dis_p dis_n rst tapir_switch
x_schmitt vdda vssa node phase tapir_schmitt
x_splitpath vdda vssa phase run chg_p chg_n dis_p dis_n rst out tapir_splitpath
.ends tapir_channel
