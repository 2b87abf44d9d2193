tapir offset: loop delay, turn step and ramps of the sense channel on two sensor loads
.include ../spice/tapir_top.spice
.include sensor.spice
.include pad_equivalent.spice

.param vdd=1.2 vddd=1.2
.param c_low=10p c_high=16p

* Two copies of the IP, each on its own bias because a shared bias line would carry one channel's
* edges into the other. Each runs its sense channel on a sensor, at two loads that lie at least
* 1.5 pF from 12 and 14 pF and from Cr at every corner, so the model is checked at loads it was
* not fitted at.
vdda vdda 0 {vdd}
* io supply of the pad cells at 3.3 V (3.0 V at ss_cold, 3.6 V at ff_hot), where the kit's io
* libraries are characterised. The corners set only the core supplies, so it follows vdda.
.param vio={3.3 + 2.5*(vdd - 1.2)}
vio iovdd 0 {vio}
ven en 0 pwl(0 0 0.1u 0 0.11u {vdd})
* The high load's run waits 7 us for the bias, which settles to 1 mV within 5.3 us at every
* corner and crossing, and its first charge takes 6 us more before the first ramp that is fitted.
* The low load starts 8.3 us later, because each picofarad adds 1.2 to 1.5 us to the first charge
* and the two and a half periods after it. Both channels then end their last turn within about a
* microsecond of each other.
vrun_high run_high 0 pwl(0 0 7u 0 7.01u {vdd})
vrun_low run_low 0 pwl(0 0 15.3u 0 15.31u {vdd})
* Each sense pin joins its bonded pad at padres, with the sensor on the pad. The reference pins
* are idle, held at vssa, and carry no pad.
xdut_low vdda 0 en 0 run_low sense_low refpad_low idle_low osc_low tapir_top
xpad_low 0 vdda 0 iovdd sense_low_pad sense_low 0 tapir_pad_equivalent
xsensor_low sense_low_pad 0 tapir_sensor c={c_low}
xdut_high vdda 0 en 0 run_high sense_high refpad_high idle_high osc_high tapir_top
xpad_high 0 vdda 0 iovdd sense_high_pad sense_high 0 tapir_pad_equivalent
xsensor_high sense_high_pad 0 tapir_sensor c={c_high}

* Pad capacitance at mid-window, read by the AC analysis below on a copy of the sense pin's pad
* alone on net pad_probe. A deck without a pad on the sense pins leaves the net empty and reads 0.
vpad pad_probe 0 dc 0 ac 1
xpad_probe 0 vdda 0 iovdd pad_probe pad_probe_res 0 tapir_pad_equivalent

* The turn at VL after each channel's third rising edge is the last that the figures use, so the
* run stops once both channels have made it. The turns, not the ramps, take most of the time
* points. Each oscillator output drives 1 fF into a 0 V source, and the negative part of that
* current, scaled by 1000, charges a 1 pF counter, so every falling edge adds its swing (vdd) to
* the count. done is the smaller count in units of vdd, 50 ns late, so it passes 2.9 about 0.1 us
* after the later channel's third falling edge, once the charge path is back on. An XSPICE
* counter in its place made ngspice 45 crash in the DC sweeps below at one crossing (ss, -20 C,
* 1.32 V).
cedge_low osc_low edge_low 1f
vedge_low edge_low 0 0
bcount_low 0 count_low i=1000*max(-i(vedge_low), 0)
ccount_low count_low 0 1p
rcount_low count_low 0 1e12
cedge_high osc_high edge_high 1f
vedge_high edge_high 0 0
bcount_high 0 count_high i=1000*max(-i(vedge_high), 0)
ccount_high count_high 0 1p
rcount_high count_high 0 1e12
bcounted counted 0 v=min(v(count_low), v(count_high))/{vdd}
rdone counted done 50k
cdone done 0 1p

* Schmitt trigger with its real load, swept slowly for VH and VL
v_sweep sweep 0 0
x_schmitt vdda 0 sweep phase_test tapir_schmitt
x_load vdda 0 phase_test vdda load1 load2 load3 load4 load5 load6 tapir_splitpath

.control
set num_threads=1
option itl2=500
* Gates by their schematic and their extracted (flat) names: ngspice saves the ones that exist
save v(vdda) v(sweep) v(phase_test) v(done) v(osc_low) v(osc_high) v(en) v(run_high)
+ v(xdut_high.vbp) v(xdut_high.vbn) i(vpad)
+ v(sense_low) v(xsensor_low.plate) v(xdut_low.xcore.x_sense.chg_p) v(xdut_low.xcore.x_sense.chg_n)
+ v(xdut_low.xcore.x_sense.dis_p) v(xdut_low.xcore.x_sense.dis_n)
+ v(sense_high) v(xsensor_high.plate) v(xdut_high.xcore.x_sense.chg_p) v(xdut_high.xcore.x_sense.chg_n)
+ v(xdut_high.xcore.x_sense.dis_p) v(xdut_high.xcore.x_sense.dis_n)
+ v(xdut_low.xcore.x_sense_chg_p) v(xdut_low.xcore.x_sense_chg_n) v(xdut_low.xcore.x_sense_dis_p) v(xdut_low.xcore.x_sense_dis_n)
+ v(xdut_high.xcore.x_sense_chg_p) v(xdut_high.xcore.x_sense_chg_n) v(xdut_high.xcore.x_sense_dis_p) v(xdut_high.xcore.x_sense_dis_n)

* Thresholds from slow sweeps both ways
* The loop delay counts from the threshold crossing, and 0.25 mV is 2 ns at the 16 pF slope, so the
* steps stay at 0.5 mV. A sweep from 0.2 V in place of 0.1 V fell back on source stepping at tt
* and cost twice the iterations.
dc v_sweep 0.1 1.1 0.5m
let half = v(vdda)[0]/2
meas dc vh_sweep find v(sweep) when v(phase_test)=$&half fall=1
set vh_text = $&vh_sweep
dc v_sweep 1.1 0.1 -0.5m
let half = v(vdda)[0]/2
meas dc vl_sweep find v(sweep) when v(phase_test)=$&half rise=1
echo "vh = $vh_text" > offset.txt
echo "vl = $&vl_sweep" >> offset.txt

* Pad at 1 MHz, where its leakage conductance is negligible beside its susceptance
let mid = ($vh_text + vl_sweep) / 2
alter vpad dc = mid
ac lin 1 1meg 1meg
let c_pad_value = -imag(i(vpad)) / (2 * pi * 1meg)
echo "c_pad = $&c_pad_value" >> offset.txt

* The bound is far beyond the slowest crossing's last turn.
stop when v(done) > 2.9
tran 10n 70u
write offset.raw

* Loads as simulated
let cr_value = @c.xdut_low.xcr1.c1[capacitance] + @c.xdut_low.xcr2.c1[capacitance]
let c_low_value = @c.xsensor_low.csensor[capacitance]
let c_high_value = @c.xsensor_high.csensor[capacitance]
echo "cr = $&cr_value" >> offset.txt
echo "c_low = $&c_low_value" >> offset.txt
echo "c_high = $&c_high_value" >> offset.txt
rusage time
.endc
.end
