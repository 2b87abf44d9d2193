tapir offset: loop delay, turn step and ramps of one channel on the sensor and one on Cr
.include ../spice/tapir_top.spice
.include sensor.spice
.include pad_equivalent.spice

.param vdd=1.2 vddd=1.2 cs=12p

* Two copies of the IP, each on its own bias because a shared bias line would carry one channel's
* edges into the other. One runs its reference channel on Cr, the other its sense channel on the
* sensor (12 pF unless the agreement bench sets cs), so both loads see the same current.
vdda vdda 0 {vdd}
* io supply of the pad cells at 3.3 V (3.0 V at ss_cold, 3.6 V at ff_hot), where the kit's io
* libraries are characterised. The corners set only the core supplies, so it follows vdda.
.param vio={3.3 + 2.5*(vdd - 1.2)}
vio iovdd 0 {vio}
* run waits 10 us for the bias to settle, because Cp comes from a small difference of two slopes.
ven en 0 pwl(0 0 0.1u 0 0.11u {vdd})
vrun run 0 pwl(0 0 10u 0 10.01u {vdd})
xdut_cr vdda 0 en run 0 idle_sense refpad_cr osc_cr idle_cr tapir_top
xdut_cs vdda 0 en 0 run sense refpad_cs idle_cs osc_cs tapir_top
* The running channels carry the pads: the sensor behind the bonded pad on the sense pin's padres,
* and the unbonded copy on Cr. The idle pins are held at vssa and carry none.
xpad_sense 0 vdda 0 iovdd sense_pad sense 0 tapir_pad_equivalent
xsensor sense_pad 0 tapir_sensor c={cs}
xpad_ref 0 vdda 0 iovdd refpad_cr refpad_cr_res 0 tapir_pad_equivalent

* Each channel's fourth rising edge ends the run, which leaves two whole turns of each kind after
* the first charge from 0 V. The turns, not the ramps, take most of the time points. Each
* oscillator output drives 1 fF into a 0 V source, and the positive part of that current, scaled
* by 1000, charges a 1 pF counter, so every rising edge adds its swing (vdd) to the count. The
* power-up adds about 0.4 before the first edge (tt, ff_hot and ss at -20 C and 1.32 V), so done,
* the smaller count in units of vdd, passes 3.75 during the later channel's fourth edge. An
* XSPICE counter in its place made ngspice 45 crash in the DC sweeps below at one crossing (ss,
* -20 C, 1.32 V).
cedge_cr osc_cr edge_cr 1f
vedge_cr edge_cr 0 0
bcount_cr 0 count_cr i=1000*max(i(vedge_cr), 0)
ccount_cr count_cr 0 1p
rcount_cr count_cr 0 1e12
cedge_cs osc_cs edge_cs 1f
vedge_cs edge_cs 0 0
bcount_cs 0 count_cs i=1000*max(i(vedge_cs), 0)
ccount_cs count_cs 0 1p
rcount_cs count_cs 0 1e12
bdone done 0 v=min(v(count_cr), v(count_cs))/{vdd}

* Schmitt trigger with its real load, swept slowly for VH and VL
v_sweep sweep 0 0
x_schmitt vdda 0 sweep phase_test tapir_schmitt
x_load vdda 0 phase_test vdda load1 load2 load3 load4 load5 load6 tapir_splitpath

.control
set num_threads=1
option itl2=500
* Gates by their schematic and their extracted (flat) names: ngspice saves the ones that exist
save v(vdda) v(sweep) v(phase_test) v(done) v(osc_cr) v(osc_cs) v(en) v(run) v(xdut_cr.vbp) v(xdut_cr.vbn)
+ v(xdut_cr.cref) v(refpad_cr) v(xdut_cr.xcore.x_ref.chg_p) v(xdut_cr.xcore.x_ref.chg_n)
+ v(xdut_cr.xcore.x_ref.dis_p) v(xdut_cr.xcore.x_ref.dis_n)
+ v(sense) v(xsensor.plate) v(xdut_cs.xcore.x_sense.chg_p) v(xdut_cs.xcore.x_sense.chg_n)
+ v(xdut_cs.xcore.x_sense.dis_p) v(xdut_cs.xcore.x_sense.dis_n)
+ v(xdut_cr.xcore.x_ref_chg_p) v(xdut_cr.xcore.x_ref_chg_n) v(xdut_cr.xcore.x_ref_dis_p) v(xdut_cr.xcore.x_ref_dis_n)
+ v(xdut_cs.xcore.x_sense_chg_p) v(xdut_cs.xcore.x_sense_chg_n) v(xdut_cs.xcore.x_sense_dis_p) v(xdut_cs.xcore.x_sense_dis_n)

* Thresholds from slow sweeps both ways
dc v_sweep 0.1 1.1 0.5m
let half = v(vdda)[0]/2
meas dc vh_sweep find v(sweep) when v(phase_test)=$&half fall=1
set vh_text = $&vh_sweep
dc v_sweep 1.1 0.1 -0.5m
let half = v(vdda)[0]/2
meas dc vl_sweep find v(sweep) when v(phase_test)=$&half rise=1
echo "vh = $vh_text" > offset.txt
echo "vl = $&vl_sweep" >> offset.txt

* The bound is far beyond the slowest crossing's fourth edge, near 41 us.
stop when v(done) > 3.75
tran 10n 60u
write offset.raw

* Loads as simulated
let cr_value = @c.xdut_cr.xcr1.c1[capacitance] + @c.xdut_cr.xcr2.c1[capacitance]
let cs_value = @c.xsensor.csensor[capacitance]
echo "cr = $&cr_value" >> offset.txt
echo "cs = $&cs_value" >> offset.txt
rusage time
.endc
.end
