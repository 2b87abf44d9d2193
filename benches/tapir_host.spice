* tapir_host: conversion sequencer in d_cosim behind kit standard cells

* Pass vlogic equal to vddd at every corner, because the bridges take their levels from it.
.subckt tapir_host vddd vssd clk rst_n start osc_ref osc_sense en run_ref run_sense busy done error
+ vlogic=1.2 periods=8

* Oscillator input buffers
xbuf_osc_ref osc_ref_buf osc_ref vddd vssd sg13g2_buf_1
xbuf_osc_sense osc_sense_buf osc_sense vddd vssd sg13g2_buf_1

* synchroniser inputs and their wires, which the bridges do not load
cw_osc_ref_buf osc_ref_buf vssd 3f
cw_osc_sense_buf osc_sense_buf vssd 3f

* Into the logic
* The clock, reset and start come straight from bench sources. A transistor clock buffer
* toggling at 16 MHz would cost more CPU time than the whole host.
aread [clk rst_n start osc_ref_buf osc_sense_buf] [d_clk d_rst_n d_start d_osc_ref d_osc_sense]
+ host_read
* n from the parameter periods, a source for each bit
vn7 n7 vssd {vlogic*(floor(periods/128) - 2*floor(periods/256))}
vn6 n6 vssd {vlogic*(floor(periods/64) - 2*floor(periods/128))}
vn5 n5 vssd {vlogic*(floor(periods/32) - 2*floor(periods/64))}
vn4 n4 vssd {vlogic*(floor(periods/16) - 2*floor(periods/32))}
vn3 n3 vssd {vlogic*(floor(periods/8) - 2*floor(periods/16))}
vn2 n2 vssd {vlogic*(floor(periods/4) - 2*floor(periods/8))}
vn1 n1 vssd {vlogic*(floor(periods/2) - 2*floor(periods/4))}
vn0 n0 vssd {vlogic*(floor(periods/1) - 2*floor(periods/2))}
aperiods [n7 n6 n5 n4 n3 n2 n1 n0] [d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0]
+ host_read
.model host_read adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=0.2n fall_delay=0.2n

* Sequencer
* d_cosim takes the module's inputs and then its outputs in declaration order, and every
* vector most significant bit first.
asequencer
+ [d_clk d_rst_n d_start d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_osc_ref d_osc_sense]
+ [d_en d_run_ref d_run_sense d_busy d_done d_error
+  d_cr20 d_cr19 d_cr18 d_cr17 d_cr16 d_cr15 d_cr14 d_cr13 d_cr12 d_cr11 d_cr10
+  d_cr9 d_cr8 d_cr7 d_cr6 d_cr5 d_cr4 d_cr3 d_cr2 d_cr1 d_cr0
+  d_cs20 d_cs19 d_cs18 d_cs17 d_cs16 d_cs15 d_cs14 d_cs13 d_cs12 d_cs11 d_cs10
+  d_cs9 d_cs8 d_cs7 d_cs6 d_cs5 d_cs4 d_cs3 d_cs2 d_cs1 d_cs0]
+ tapir_sequencer_cosim
.model tapir_sequencer_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/tapir_sequencer.vvp"]

* Out of the logic
awrite [d_en d_run_ref d_run_sense d_busy d_done d_error]
+ [en_drive run_ref_drive run_sense_drive busy done error] host_write
.model host_write dac_bridge out_low=0 out_high={vlogic} t_rise=0.2n t_fall=0.2n

* Drivers into the IP
xdrive_en en en_drive vddd vssd sg13g2_buf_1
xdrive_run_ref run_ref run_ref_drive vddd vssd sg13g2_buf_1
xdrive_run_sense run_sense run_sense_drive vddd vssd sg13g2_buf_1

* Count copies, read as v(xhost.cr0) to v(xhost.cs20)
acount_ref [d_cr20 d_cr19 d_cr18 d_cr17 d_cr16 d_cr15 d_cr14 d_cr13 d_cr12 d_cr11 d_cr10
+ d_cr9 d_cr8 d_cr7 d_cr6 d_cr5 d_cr4 d_cr3 d_cr2 d_cr1 d_cr0]
+ [cr20 cr19 cr18 cr17 cr16 cr15 cr14 cr13 cr12 cr11 cr10 cr9 cr8 cr7 cr6 cr5 cr4 cr3 cr2 cr1 cr0]
+ host_write
acount_sense [d_cs20 d_cs19 d_cs18 d_cs17 d_cs16 d_cs15 d_cs14 d_cs13 d_cs12 d_cs11 d_cs10
+ d_cs9 d_cs8 d_cs7 d_cs6 d_cs5 d_cs4 d_cs3 d_cs2 d_cs1 d_cs0]
+ [cs20 cs19 cs18 cs17 cs16 cs15 cs14 cs13 cs12 cs11 cs10 cs9 cs8 cs7 cs6 cs5 cs4 cs3 cs2 cs1 cs0]
+ host_write
.ends tapir_host
