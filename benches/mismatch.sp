tapir mismatch: one sample of the ratio at 13 pF
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.include ../spice/tapir_top.spice
.include sensor.spice
.include pad_equivalent.spice

.param vdd=1.2 vddd=1.2 cs=13p lead=100
* run_sense rises after the reference's third rising edge
.param t_ref=1u t_sense=17u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* io supply of the pad cells at 3.3 V (3.0 V at ss_cold, 3.6 V at ff_hot), where the kit's io
* libraries are characterised. The corners set only the core supplies, so it follows vdda.
.param vio={3.3 + 2.5*(vdd - 1.2)}
vio iovdd 0 {vio}

* fixed enable sequence through kit buffers
ven en_logic 0 pwl(0 0 {t_ref} 0 {t_ref+1n} {vddd})
vref ref_logic 0 pwl(0 0 {t_ref} 0 {t_ref+1n} {vddd} {t_sense} {vddd} {t_sense+1n} 0)
vsense sense_logic 0 pwl(0 0 {t_sense} 0 {t_sense+1n} {vddd})
xen en en_logic vddd 0 sg13g2_buf_1
xrun_ref run_ref ref_logic vddd 0 sg13g2_buf_1
xrun_sense run_sense sense_logic vddd 0 sg13g2_buf_1

xdut vdda 0 en run_ref run_sense sense refpad osc_ref osc_sense tapir_top
* sense pin on padres of the bonded pad, the sensor on its pad, an unbonded copy on refpad
xpad_sense 0 vdda 0 iovdd sense_pad sense 0 tapir_pad_equivalent
xsensor sense_pad 0 tapir_sensor c={cs} lead={lead}
xpad_ref 0 vdda 0 iovdd refpad refpad_res 0 tapir_pad_equivalent
* oscillator outputs into the logic's input buffers, each with a flip-flop input after it
xin_ref osc_ref_in osc_ref vddd 0 sg13g2_buf_1
cload_ref osc_ref_in 0 3f
xin_sense osc_sense_in osc_sense vddd 0 sg13g2_buf_1
cload_sense osc_sense_in 0 3f

* The transient tolerance is twice that of the other benches (trtol=2 against [spice]'s 1), which
* makes each Schmitt trip about a third cheaper. On seeds 1 and 2 at tt, on the extracted core,
* the ratio moved by 0.005% and 0.004% of Cs/Cr (-0.8604 to -0.8655%, -0.7080 to -0.7041%), under
* 1% of the row's sigma, and a sample took 43 instead of 64 CPU seconds.
.options trtol=2

.control
set num_threads=1
save v(vdda) v(osc_ref) v(osc_sense) v(run_ref) v(run_sense)
* The ramps are straight lines, which backward Euler integrates exactly, so 20 ns is step enough
* between trips.
tran 20n 28.5u
write mismatch.raw
let cr_value = @c.xdut.xcr1.c1[capacitance] + @c.xdut.xcr2.c1[capacitance]
let cs_value = @c.xsensor.csensor[capacitance]
echo "cr = $&cr_value" > capacitors.txt
echo "cs = $&cs_value" >> capacitors.txt
* CPU seconds of the transient, for the bench's budget
rusage time
.endc
.end
