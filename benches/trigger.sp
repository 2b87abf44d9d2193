tapir trigger bench: Schmitt thresholds and delay of one channel on its own mismatch draw
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.include ../netlist/tapir_bias.spice
.include ../spice/tapir_channel.spice

.param vdd=1.2

v_supply vdda 0 {vdd}
v_en en 0 dc 0 pwl(0 0 0.5u 0 0.501u {vdd})
v_run run 0 dc 0 pwl(0 0 2u 0 2.001u {vdd})
x_bias vdda 0 en vbp vbpc vbn vbnc tapir_bias
x_channel vdda 0 vbp vbpc vbn vbnc run node out tapir_channel
x_cr1 node 0 cap_cmim w=65.8u l=65.8u
x_cr2 node 0 cap_cmim w=65.8u l=65.8u

* The thresholds must come from the same instances as the delay, because each run draws its
* own mismatch. v_force holds the node through r_force for the sweeps, and r_force is raised
* to 1 Tohm before the transient.
v_force force 0 0
r_force force node 1

.control
set num_threads=1

* Thresholds, swept both ways with the bias off
dc v_force 0.2 1.1 0.1m
meas dc vh_sweep find v(force) when v(x_channel.phase)=0.5 fall=1
set vh_text = $&vh_sweep
dc v_force 1.1 0.2 -0.1m
meas dc vl_sweep find v(force) when v(x_channel.phase)=0.5 rise=1
set vl_text = $&vl_sweep

* Oscillation on Cr
alter r_force = 1e12
tran 5n 21u
meas tran vdd_v find v(vdda) at=1u
let level_mid = vdd_v/2
let level_off = vdd_v - 0.3
let vh_v = $vh_text
let vl_v = $vl_text
let window_mv = 1000*(vh_v - vl_v)

* Third cycle: threshold crossing to the path off
meas tran cross_high when v(node)=$&vh_v rise=3
meas tran charge_n_off when v(x_channel.chg_n)=0.3 fall=3
meas tran charge_p_off when v(x_channel.chg_p)=$&level_off rise=3
meas tran cross_low when v(node)=$&vl_v fall=3
meas tran discharge_n_off when v(x_channel.dis_n)=0.3 fall=3
meas tran discharge_p_off when v(x_channel.dis_p)=$&level_off rise=3

* Node slope just before each crossing
let before_high = vh_v - 0.02
let before_low = vl_v + 0.02
meas tran ramp_up_start when v(node)=$&before_high rise=3
meas tran ramp_down_start when v(node)=$&before_low fall=3

if (charge_n_off > cross_high) and (discharge_n_off > cross_low) and (cross_high > ramp_up_start) and (cross_low > ramp_down_start)
  let td_rise_ns = 1e9*(max(charge_n_off, charge_p_off) - cross_high)
  let td_fall_ns = 1e9*(max(discharge_n_off, discharge_p_off) - cross_low)
  let slope_up_mv_ns = 2e-8/(cross_high - ramp_up_start)
  let slope_down_mv_ns = 2e-8/(cross_low - ramp_down_start)
  print vdd_v vh_v vl_v window_mv td_rise_ns td_fall_ns slope_up_mv_ns slope_down_mv_ns
else
  echo "error: no threshold crossing or path change in the third cycle"
end
.endc
.end
