tapir core: both channels on equal 13 pF loads behind equal routes
.include ../spice/tapir_core.spice
.include ../netlist/tapir_bias.spice

.param vdd=1.2 vddd=1.2
.param t_ref=1u t_sense=27u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* enable sequence through kit buffers
ven en_logic 0 pwl(0 0 {t_ref} 0 {t_ref+1n} {vddd})
vref ref_logic 0 pwl(0 0 {t_ref} 0 {t_ref+1n} {vddd} {t_sense} {vddd} {t_sense+1n} 0)
vsense sense_logic 0 pwl(0 0 {t_sense} 0 {t_sense+1n} {vddd})
xen en en_logic vddd 0 sg13g2_buf_1
xrun_ref run_ref ref_logic vddd 0 sg13g2_buf_1
xrun_sense run_sense sense_logic vddd 0 sg13g2_buf_1

xbias vdda 0 en vbp vbpc vbn vbnc tapir_bias
xdut vdda 0 vbp vbpc vbn vbnc run_ref run_sense cref sense osc_ref osc_sense tapir_core

* bias lines, as in tapir_top
cw_vbp vbp 0 25f
cw_vbpc vbpc 0 25f
cw_vbn vbn 0 25f
cw_vbnc vbnc 0 25f

* equal loads: 13 pF of cap_cmim behind 400 um of route each
cw_cref cref 0 40f
xcr1 cref 0 cap_cmim w=65.8u l=65.8u
xcr2 cref 0 cap_cmim w=65.8u l=65.8u
cw_sense sense 0 40f
xcs1 sense 0 cap_cmim w=65.8u l=65.8u
xcs2 sense 0 cap_cmim w=65.8u l=65.8u

* oscillator outputs into the logic's input buffers
xin_ref osc_ref_in osc_ref vddd 0 sg13g2_buf_1
cload_ref osc_ref_in 0 3f
xin_sense osc_sense_in osc_sense vddd 0 sg13g2_buf_1
cload_sense osc_sense_in 0 3f

.control
set num_threads=1
save v(vdda) v(osc_ref) v(osc_sense) v(run_ref) v(run_sense)
* The ramps are straight lines, which backward Euler integrates exactly, so 20 ns is step
* enough between trips.
tran 20n 50u
write core.raw
rusage time
.endc
.end
