tapir drift: the ratio under a drifting or a stepped vdda, counted in the sequencer's order at n = 8
.include ../spice/tapir_top.spice
.include sensor.spice

.param vdd=1.2 vddd=1.2 cs=13p
* stepped=0 drifts the moving copy's vdda down 10 mV from the first counted edge to the last one,
* stepped=1 steps it down 5 mV as the sense window starts
.param stepped=0
* Windows at tt and 13 pF: the reference is counted from its second rising edge after en over four
* periods, the sense channel from its second edge over eight and the reference again from its
* second edge over four. Each run falls 0.25 us after the window's last edge, as the sequencer's.
.param t_en=1u t_sense=31.56u t_ref_again=82.57u t_end=113.35u
.param t_first=10.99u t_last=113.1u
.param drift=10m step=5m
.param t_move={stepped ? t_sense : t_first} t_moved={stepped ? t_sense+10n : t_last}
.param moved={stepped ? step : drift}

* Both the drift and the step pull vdda down, so every edge of the moving copy comes earlier than
* the steady copy's and the fixed switch times stay behind each window's last counted edge.
vsteady vdda_steady 0 {vdd}
vmoving vdda_moving 0 pwl(0 {vdd} {t_move} {vdd} {t_moved} {vdd-moved})
vddd vddd 0 {vddd}

* fixed enable sequence
ven en_logic 0 pwl(0 0 {t_en} 0 {t_en+1n} {vddd})
vref ref_logic 0 pwl(0 0 {t_en} 0 {t_en+1n} {vddd} {t_sense} {vddd} {t_sense+1n} 0
+ {t_ref_again} 0 {t_ref_again+1n} {vddd} {t_end} {vddd} {t_end+1n} 0)
vsense sense_logic 0 pwl(0 0 {t_sense} 0 {t_sense+1n} {vddd} {t_ref_again} {vddd} {t_ref_again+1n} 0)

* steady copy, each copy through its own kit buffers
xen_steady en_steady en_logic vddd 0 sg13g2_buf_1
xrun_ref_steady run_ref_steady ref_logic vddd 0 sg13g2_buf_1
xrun_sense_steady run_sense_steady sense_logic vddd 0 sg13g2_buf_1
xsteady vdda_steady 0 en_steady run_ref_steady run_sense_steady sense_steady osc_ref_steady osc_sense_steady
+ tapir_top
xsensor_steady sense_steady 0 tapir_sensor c={cs}
xin_ref_steady osc_ref_steady_in osc_ref_steady vddd 0 sg13g2_buf_1
cload_ref_steady osc_ref_steady_in 0 3f
xin_sense_steady osc_sense_steady_in osc_sense_steady vddd 0 sg13g2_buf_1
cload_sense_steady osc_sense_steady_in 0 3f

* moving copy
xen_moving en_moving en_logic vddd 0 sg13g2_buf_1
xrun_ref_moving run_ref_moving ref_logic vddd 0 sg13g2_buf_1
xrun_sense_moving run_sense_moving sense_logic vddd 0 sg13g2_buf_1
xmoving vdda_moving 0 en_moving run_ref_moving run_sense_moving sense_moving osc_ref_moving osc_sense_moving
+ tapir_top
xsensor_moving sense_moving 0 tapir_sensor c={cs}
xin_ref_moving osc_ref_moving_in osc_ref_moving vddd 0 sg13g2_buf_1
cload_ref_moving osc_ref_moving_in 0 3f
xin_sense_moving osc_sense_moving_in osc_sense_moving vddd 0 sg13g2_buf_1
cload_sense_moving osc_sense_moving_in 0 3f

* The transient tolerance is twice that of the other benches (trtol=2 against [spice]'s 1), as in
* the mismatch deck. At tt the drift run's ratio change went from 0.0036% to 0.0022% and its CPU
* time from 817 to 577 seconds.
.options trtol=2

.control
set num_threads=1
save v(vdda_steady) v(vdda_moving)
+ v(osc_ref_steady) v(osc_sense_steady) v(run_ref_steady) v(run_sense_steady)
+ v(osc_ref_moving) v(osc_sense_moving) v(run_ref_moving) v(run_sense_moving)
tran 20n 113.45u
write drift.raw
rusage time
.endc
.end
