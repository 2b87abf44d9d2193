tapir startup: wake from en with the supply settled or ramping, then a second wake
.include ../spice/tapir_top.spice
.include sensor.spice
.include pad_equivalent.spice

.param vdd=1.2 vddd=1.2 cs=13p ramp=0 logic_ramp=0
.param t_wake=1u t_sleep=37u t_rewake=39u
.param t_rise={max(ramp, 1n)}
.param vdda_start={vdd*(1-sgn(ramp))} vddd_start={vddd*(1-logic_ramp)}

* vdda ramps from 0 V from the en edge; vddd is settled or ramps with it
vdda vdda 0 pwl(0 {vdda_start} {t_wake} {vdda_start} {t_wake+t_rise} {vdd})
vddd vddd 0 pwl(0 {vddd_start} {t_wake} {vddd_start} {t_wake+t_rise} {vddd})
* io supply of the pad cells at 3.3 V (3.0 V at ss_cold, 3.6 V at ff_hot), where the kit's io
* libraries are characterised. The corners set only the core supplies, so it follows vdda.
.param vio={3.3 + 2.5*(vdd - 1.2)}
vio iovdd 0 {vio}

* en and run_ref from the logic supply through kit buffers, as the sequencer drives them
* With the logic supply ramping, the buffer input rises with it.
.param t_logic={max(logic_ramp*t_rise, 1n)}
vwake wake 0 pwl(0 0 {t_wake} 0 {t_wake+t_logic} {vddd} {t_sleep} {vddd} {t_sleep+1n} 0 {t_rewake} 0 {t_rewake+1n} {vddd})
xen en wake vddd 0 sg13g2_buf_1
xrun_ref run_ref wake vddd 0 sg13g2_buf_1
xrun_sense run_sense 0 vddd 0 sg13g2_buf_1

xdut vdda 0 en run_ref run_sense sense refpad osc_ref osc_sense tapir_top
* sense pin on padres of the bonded pad, the sensor on its pad, an unbonded copy on refpad
xpad_sense 0 vdda 0 iovdd sense_pad sense 0 tapir_pad_equivalent
xsensor sense_pad 0 tapir_sensor c={cs}
xpad_ref 0 vdda 0 iovdd refpad refpad_res 0 tapir_pad_equivalent
* oscillator outputs into the logic's input buffers, each with a flip-flop input after it
xin_ref osc_ref_in osc_ref vddd 0 sg13g2_buf_1
cload_ref osc_ref_in 0 3f
xin_sense osc_sense_in osc_sense vddd 0 sg13g2_buf_1
cload_sense osc_sense_in 0 3f

.control
set num_threads=1
save v(vdda) v(wake) v(en) v(osc_ref) v(xdut.xbias.x)
* The ramps are straight lines, which backward Euler integrates exactly, so 20 ns is step
* enough between trips; each trip and the bias's start set their own steps.
tran 20n 75u
write startup.raw
rusage time
.endc
.end
