tapir window: static thresholds of the Schmitt trigger with its real load
.include ../netlist/tapir_schmitt.spice
.include ../netlist/tapir_splitpath.spice

.param vdd=1.2

vdda vdda 0 {vdd}
v_sweep sweep 0 0
x_schmitt vdda 0 sweep phase tapir_schmitt
x_load vdda 0 phase vdda load1 load2 load3 load4 load5 load6 tapir_splitpath

.control
set num_threads=1
option itl2=500
save v(vdda) v(sweep) v(phase)

dc v_sweep 0.1 1.1 0.5m
let half = v(vdda)[0]/2
meas dc vh_sweep find v(sweep) when v(phase)=$&half fall=1
set vh_text = $&vh_sweep
dc v_sweep 1.1 0.1 -0.5m
let half = v(vdda)[0]/2
meas dc vl_sweep find v(sweep) when v(phase)=$&half rise=1

let supply = v(vdda)[0]
let vh_v = $vh_text
let vl_v = vl_sweep
let window_v = vh_v - vl_v
let headroom_high_v = supply - vh_v
echo "vh_v = $&vh_v"
echo "vl_v = $&vl_v"
echo "window_v = $&window_v"
echo "headroom_high_v = $&headroom_high_v"
.endc
.end
