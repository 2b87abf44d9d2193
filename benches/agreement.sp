tapir agreement: periods and loop delays of the reference channel on Cr and of the sense channel on the sensor
.include ../spice/tapir_top.spice
.include sensor.spice
.include pad_equivalent.spice

.param vdd=1.2 vddd=1.2 cs=12p

* Two copies of the IP, each on its own bias, as in the offset deck, so both channels run at once
* and the run is as long as the slower one's periods.
vdda vdda 0 {vdd}
* io supply of the pad cells at 3.3 V (3.0 V at ss_cold, 3.6 V at ff_hot), where the kit's io
* libraries are characterised. The corners set only the core supplies, so it follows vdda.
.param vio={3.3 + 2.5*(vdd - 1.2)}
vio iovdd 0 {vio}
ven en 0 pwl(0 0 0.1u 0 0.11u {vdd})
vrun run 0 pwl(0 0 5u 0 5.01u {vdd})
xdut_cr vdda 0 en run 0 idle_sense refpad_cr osc_cr idle_cr tapir_top
xdut_cs vdda 0 en 0 run sense refpad_cs idle_cs osc_cs tapir_top
* The running channels carry the pads: the sensor behind the bonded pad on the sense pin's padres,
* and the unbonded copy on Cr. The idle pins are held at vssa and carry none.
xpad_sense 0 vdda 0 iovdd sense_pad sense 0 tapir_pad_equivalent
xsensor sense_pad 0 tapir_sensor c={cs}
xpad_ref 0 vdda 0 iovdd refpad_cr refpad_cr_res 0 tapir_pad_equivalent

* Edge counter as in the offset deck: each rising edge adds vdd to a 1 pF counter, and the run
* stops during each channel's third rising edge, two whole periods after the charge from 0 V.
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

.control
set num_threads=1
* Gates by their schematic and their extracted (flat) names: ngspice saves the ones that exist
save v(vdda) v(osc_cr) v(osc_cs) v(done) v(count_cr) v(count_cs) v(xdut_cr.cref) v(sense)
+ v(xdut_cr.xcore.x_ref.chg_p) v(xdut_cr.xcore.x_ref.chg_n) v(xdut_cr.xcore.x_ref.dis_p) v(xdut_cr.xcore.x_ref.dis_n)
+ v(xdut_cs.xcore.x_sense.chg_p) v(xdut_cs.xcore.x_sense.chg_n) v(xdut_cs.xcore.x_sense.dis_p) v(xdut_cs.xcore.x_sense.dis_n)
+ v(xdut_cr.xcore.x_ref_chg_p) v(xdut_cr.xcore.x_ref_chg_n) v(xdut_cr.xcore.x_ref_dis_p) v(xdut_cr.xcore.x_ref_dis_n)
+ v(xdut_cs.xcore.x_sense_chg_p) v(xdut_cs.xcore.x_sense_chg_n) v(xdut_cs.xcore.x_sense_dis_p) v(xdut_cs.xcore.x_sense_dis_n)
stop when v(done) > 2.9
tran 20n 60u
write agreement.raw
rusage time
.endc
.end
