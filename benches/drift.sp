tapir drift: the ratio under a drifting or a stepped vdda, counted in the sequencer's order at n = 4
.include ../spice/tapir_top.spice
.include sensor.spice
.include pad_equivalent.spice

.param vdd=1.2 vddd=1.2 cs=13p
* stepped=0 drifts the moving copy's vdda down 10 mV from the first counted edge to the last one,
* stepped=1 steps it down 5 mV as the sense window starts
.param stepped=0

* Windows at tt and 13 pF, from the period with the pads (5.15 us) and the first charge from 0 V
* (about 5 us). Each window skips the edge that ends its first charge and counts from the next:
* the reference over two periods, the sense channel over four and the reference again over two.
* Each run falls half a period after its window's last counted edge, so a period a few percent off
* still leaves every counted edge inside its window and the next one outside.
.param period=5.15u charge=5u t_en=1u
.param t_sense={t_en + charge + 3.5*period}
.param t_ref_again={t_sense + charge + 5.5*period}
.param t_end={t_ref_again + charge + 3.5*period}
.param t_first={t_en + charge + period} t_last={t_end - 0.5*period}
.param drift=10m step=5m
.param t_move={stepped ? t_sense : t_first} t_moved={stepped ? t_sense+10n : t_last}
.param moved={stepped ? step : drift}

* Both the drift and the step pull vdda down, so every edge of the moving copy comes earlier than
* the steady copy's and the fixed switch times stay behind each window's last counted edge.
vsteady vdda_steady 0 {vdd}
vmoving vdda_moving 0 pwl(0 {vdd} {t_move} {vdd} {t_moved} {vdd-moved})
vddd vddd 0 {vddd}
* io supply of the pad cells at 3.3 V (3.0 V at ss_cold, 3.6 V at ff_hot), where the kit's io
* libraries are characterised. The corners set only the core supplies, so it follows vdda.
.param vio={3.3 + 2.5*(vdd - 1.2)}
vio iovdd 0 {vio}

* fixed enable sequence
ven en_logic 0 pwl(0 0 {t_en} 0 {t_en+1n} {vddd})
vref ref_logic 0 pwl(0 0 {t_en} 0 {t_en+1n} {vddd} {t_sense} {vddd} {t_sense+1n} 0
+ {t_ref_again} 0 {t_ref_again+1n} {vddd} {t_end} {vddd} {t_end+1n} 0)
vsense sense_logic 0 pwl(0 0 {t_sense} 0 {t_sense+1n} {vddd} {t_ref_again} {vddd} {t_ref_again+1n} 0)

* steady copy, each copy through its own kit buffers
xen_steady en_steady en_logic vddd 0 sg13g2_buf_1
xrun_ref_steady run_ref_steady ref_logic vddd 0 sg13g2_buf_1
xrun_sense_steady run_sense_steady sense_logic vddd 0 sg13g2_buf_1
xsteady vdda_steady 0 en_steady run_ref_steady run_sense_steady sense_steady refpad_steady osc_ref_steady
+ osc_sense_steady tapir_top
xpad_sense_steady 0 vdda_steady 0 iovdd sense_pad_steady sense_steady 0 tapir_pad_equivalent
xsensor_steady sense_pad_steady 0 tapir_sensor c={cs}
xpad_ref_steady 0 vdda_steady 0 iovdd refpad_steady refpad_res_steady 0 tapir_pad_equivalent
xin_ref_steady osc_ref_steady_in osc_ref_steady vddd 0 sg13g2_buf_1
cload_ref_steady osc_ref_steady_in 0 3f
xin_sense_steady osc_sense_steady_in osc_sense_steady vddd 0 sg13g2_buf_1
cload_sense_steady osc_sense_steady_in 0 3f

* moving copy
xen_moving en_moving en_logic vddd 0 sg13g2_buf_1
xrun_ref_moving run_ref_moving ref_logic vddd 0 sg13g2_buf_1
xrun_sense_moving run_sense_moving sense_logic vddd 0 sg13g2_buf_1
xmoving vdda_moving 0 en_moving run_ref_moving run_sense_moving sense_moving refpad_moving osc_ref_moving
+ osc_sense_moving tapir_top
xpad_sense_moving 0 vdda_moving 0 iovdd sense_pad_moving sense_moving 0 tapir_pad_equivalent
xsensor_moving sense_pad_moving 0 tapir_sensor c={cs}
xpad_ref_moving 0 vdda_moving 0 iovdd refpad_moving refpad_res_moving 0 tapir_pad_equivalent
xin_ref_moving osc_ref_moving_in osc_ref_moving vddd 0 sg13g2_buf_1
cload_ref_moving osc_ref_moving_in 0 3f
xin_sense_moving osc_sense_moving_in osc_sense_moving vddd 0 sg13g2_buf_1
cload_sense_moving osc_sense_moving_in 0 3f

* The transient tolerance is twice that of the other benches (trtol=2 against [spice]'s 1), as in
* the mismatch deck. At n = 8 the drift run's ratio change went from 0.0036% to 0.0022% and its
* CPU time from 817 to 577 seconds.
.options trtol=2

.csparam t_stop={t_end + 0.1u}

.control
set num_threads=1
save v(vdda_steady) v(vdda_moving)
+ v(osc_ref_steady) v(osc_sense_steady) v(run_ref_steady) v(run_sense_steady)
+ v(osc_ref_moving) v(osc_sense_moving) v(run_ref_moving) v(run_sense_moving)
tran 20n $&t_stop
write drift.raw
rusage time
.endc
.end
