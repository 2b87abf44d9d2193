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

* Estimated wire loads, dropped once the core is drawn
cw_node node vssa 10f $ 100 um of Metal2, switches to Schmitt input and capacitor pin
cw_src src vssa 2f $ 20 um
cw_snk snk vssa 2f $ 20 um
cw_phase phase vssa 2f $ 20 um
cw_chg_p chg_p vssa 2f $ 20 um
cw_chg_n chg_n vssa 2f $ 20 um
cw_dis_p dis_p vssa 2f $ 20 um
cw_dis_n dis_n vssa 2f $ 20 um
cw_rst rst vssa 2f $ 20 um
cw_out out vssa 5f $ 50 um to the core edge
cw_vbp vbp vssa 20f $ 200 um across the core
cw_vbpc vbpc vssa 20f $ 200 um across the core
cw_vbn vbn vssa 20f $ 200 um across the core
cw_vbnc vbnc vssa 20f $ 200 um across the core
.ends tapir_channel
