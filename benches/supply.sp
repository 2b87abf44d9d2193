tapir supply: the ratio at 1.08 V and at 1.32 V
.include ../spice/tapir_top.spice
.include sensor.spice
.include pad_equivalent.spice

.param vdd=1.2 cs=13p
.param t_ref=1u t_sense=19u

* one IP at each end of the supply range, logic on the same supply
vlow vdda_low 0 {0.9*vdd}
vhigh vdda_high 0 {1.1*vdd}

* io supply of the pad cells at 3.3 V (3.0 V at ss_cold, 3.6 V at ff_hot), where the kit's io
* libraries are characterised. The corners set only the core supplies, so it follows vdda.
.param vio={3.3 + 2.5*(vdd - 1.2)}
vio iovdd 0 {vio}

* fixed enable sequence through kit buffers on each IP's own supply
ven_low en_low_in 0 pwl(0 0 {t_ref} 0 {t_ref+1n} {0.9*vdd})
vref_low ref_low 0 pwl(0 0 {t_ref} 0 {t_ref+1n} {0.9*vdd} {t_sense} {0.9*vdd} {t_sense+1n} 0)
vsense_low sense_low 0 pwl(0 0 {t_sense} 0 {t_sense+1n} {0.9*vdd})
xen_low en_low en_low_in vdda_low 0 sg13g2_buf_1
xrun_ref_low run_ref_low ref_low vdda_low 0 sg13g2_buf_1
xrun_sense_low run_sense_low sense_low vdda_low 0 sg13g2_buf_1
xlow vdda_low 0 en_low run_ref_low run_sense_low sense_low_pin refpad_low osc_ref_low osc_sense_low tapir_top
* each IP with its bonded sense pad (sense pin on padres) and an unbonded copy on refpad
xpad_sense_low 0 vdda_low 0 iovdd sensor_low_pad sense_low_pin 0 tapir_pad_equivalent
xsensor_low sensor_low_pad 0 tapir_sensor c={cs}
xpad_ref_low 0 vdda_low 0 iovdd refpad_low refpad_low_res 0 tapir_pad_equivalent
* oscillator outputs into the logic's input buffers, each with a flip-flop input after it
xin_ref_low osc_ref_low_in osc_ref_low vdda_low 0 sg13g2_buf_1
cload_ref_low osc_ref_low_in 0 3f
xin_sense_low osc_sense_low_in osc_sense_low vdda_low 0 sg13g2_buf_1
cload_sense_low osc_sense_low_in 0 3f

ven_high en_high_in 0 pwl(0 0 {t_ref} 0 {t_ref+1n} {1.1*vdd})
vref_high ref_high 0 pwl(0 0 {t_ref} 0 {t_ref+1n} {1.1*vdd} {t_sense} {1.1*vdd} {t_sense+1n} 0)
vsense_high sense_high 0 pwl(0 0 {t_sense} 0 {t_sense+1n} {1.1*vdd})
xen_high en_high en_high_in vdda_high 0 sg13g2_buf_1
xrun_ref_high run_ref_high ref_high vdda_high 0 sg13g2_buf_1
xrun_sense_high run_sense_high sense_high vdda_high 0 sg13g2_buf_1
xhigh vdda_high 0 en_high run_ref_high run_sense_high sense_high_pin refpad_high osc_ref_high osc_sense_high tapir_top
xpad_sense_high 0 vdda_high 0 iovdd sensor_high_pad sense_high_pin 0 tapir_pad_equivalent
xsensor_high sensor_high_pad 0 tapir_sensor c={cs}
xpad_ref_high 0 vdda_high 0 iovdd refpad_high refpad_high_res 0 tapir_pad_equivalent
xin_ref_high osc_ref_high_in osc_ref_high vdda_high 0 sg13g2_buf_1
cload_ref_high osc_ref_high_in 0 3f
xin_sense_high osc_sense_high_in osc_sense_high vdda_high 0 sg13g2_buf_1
cload_sense_high osc_sense_high_in 0 3f

.control
set num_threads=1
save v(vdda_low) v(vdda_high) v(osc_ref_low) v(osc_sense_low) v(osc_ref_high) v(osc_sense_high)
+ v(run_ref_low) v(run_sense_low) v(run_ref_high) v(run_sense_high)
* One settled period of each channel, as in the mismatch bench: the ramps are straight lines,
* which backward Euler integrates exactly, so 20 ns is step enough between trips.
tran 20n 32u
write supply.raw
rusage time
.endc
.end
