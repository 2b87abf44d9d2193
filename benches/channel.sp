* tapir channel bench: operating point of one channel on 13 pF
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/tapir_bias.spice
.include ../spice/tapir_channel.spice

* Supplies, one a channel so each current is seen alone
v_main vdda 0 {vdd}
v_ref vdda_ref 0 {vdd}
v_extra vdda_extra 0 {vdd}

* Bias, one for each channel, because a shared high-impedance bias line couples
* one channel's edges into the other
v_en en 0 pwl(0 0 0.5u 0 0.501u {vdd})
x_bias vdda 0 en vbp vbpc vbn vbnc tapir_bias
x_bias_extra vdda 0 en vbp_extra vbpc_extra vbn_extra vbnc_extra tapir_bias

* Run, from logic at the supply level
v_run run 0 dc 0 pwl(0 0 6u 0 6.001u {vdd})

* Channel under test on 13 pF, and a copy on 14 pF for Cp
x_ref vdda_ref 0 vbp vbpc vbn vbnc run node out tapir_channel
x_cr1 node 0 cap_cmim w=65.8u l=65.8u
x_cr2 node 0 cap_cmim w=65.8u l=65.8u
x_extra vdda_extra 0 vbp_extra vbpc_extra vbn_extra vbnc_extra run node_extra out_extra tapir_channel
x_ce1 node_extra 0 cap_cmim w=65.8u l=65.8u
x_ce2 node_extra 0 cap_cmim w=65.8u l=65.8u
x_ce3 node_extra 0 cap_cmim w=25.8u l=25.8u

* Capacitor copies on ideal 1 uA ramps, to read each load at its corner
i_copy 0 copy dc 0 pwl(0 0 6u 0 6.001u 1u)
r_copy copy 0 1T
x_cc1 copy 0 cap_cmim w=65.8u l=65.8u
x_cc2 copy 0 cap_cmim w=65.8u l=65.8u
i_copy_extra 0 copy_extra dc 0 pwl(0 0 6u 0 6.001u 1u)
r_copy_extra copy_extra 0 1T
x_cx1 copy_extra 0 cap_cmim w=65.8u l=65.8u
x_cx2 copy_extra 0 cap_cmim w=65.8u l=65.8u
x_cx3 copy_extra 0 cap_cmim w=25.8u l=25.8u

* Schmitt trigger with its real load, swept slowly for VH and VL
v_sweep sweep 0 0
x_schmitt vdda 0 sweep phase_test tapir_schmitt
x_load vdda 0 phase_test vdda c1 c2 c3 c4 c5 c6 tapir_splitpath

.control
set num_threads=1
option method=gear reltol=1e-4 itl2=500

* Thresholds from slow sweeps both ways
dc v_sweep 0.1 1.1 0.5m
meas dc vh_sweep find v(sweep) when v(phase_test)=0.5 fall=1
set vh_text = $&vh_sweep
dc v_sweep 1.1 0.1 -0.5m
meas dc vl_sweep find v(sweep) when v(phase_test)=0.5 rise=1
set vl_text = $&vl_sweep

* Oscillation
tran 2n 45u
meas tran vdd_v find v(vdda) at=0.2u
let vh_v = $vh_text
let vl_v = $vl_text
let level_mid = vdd_v/2
let level_off = vdd_v - 0.3
meas tran rise2 when v(out)=$&level_mid rise=2
meas tran rise3 when v(out)=$&level_mid rise=3
meas tran rise4 when v(out)=$&level_mid rise=4
meas tran fall3 when v(out)=$&level_mid fall=3
meas tran isupply avg i(v_ref) from=$&rise2 to=$&rise4

* Crossing to path off, third cycle
meas tran cross_high when v(node)=$&vh_v rise=3
meas tran charge_n_off when v(x_ref.chg_n)=0.3 fall=3
meas tran charge_p_off when v(x_ref.chg_p)=$&level_off rise=3
meas tran cross_low when v(node)=$&vl_v fall=3
meas tran phase_fall when v(x_ref.phase)=$&level_mid fall=3
meas tran phase_rise when v(x_ref.phase)=$&level_mid rise=3
meas tran discharge_n_off when v(x_ref.dis_n)=0.3 fall=3
meas tran discharge_p_off when v(x_ref.dis_p)=$&level_off rise=3

* Ramp times on both loads and on the capacitor copies
let ramp_low = vl_v + 0.05
let ramp_high = vh_v - 0.05
meas tran ramp_start when v(node)=$&ramp_low rise=3
meas tran ramp_end when v(node)=$&ramp_high rise=3
meas tran extra_start when v(node_extra)=$&ramp_low rise=3
meas tran extra_end when v(node_extra)=$&ramp_high rise=3
meas tran copy_start when v(copy)=$&ramp_low rise=1
meas tran copy_end when v(copy)=$&ramp_high rise=1
meas tran copy_extra_start when v(copy_extra)=$&ramp_low rise=1
meas tran copy_extra_end when v(copy_extra)=$&ramp_high rise=1

* Figures
if (rise4 > rise2) and (fall3 > rise3) and (rise4 > fall3)
  let f_khz = 2e-3/(rise4 - rise2)
  let duty_pct = 100*(fall3 - rise3)/(rise4 - rise3)
  let isupply_ua = -1e6*isupply
  print f_khz duty_pct isupply_ua
else
  echo "error: no oscillation on out"
end
if (charge_n_off > cross_high) and (discharge_n_off > cross_low)
  let td_rise_ns = 1e9*(max(charge_n_off, charge_p_off) - cross_high)
  let td_fall_ns = 1e9*(max(discharge_n_off, discharge_p_off) - cross_low)
  let td_ns = max(td_rise_ns, td_fall_ns)
  let schmitt_rise_ns = 1e9*(phase_fall - cross_high)
  let schmitt_fall_ns = 1e9*(phase_rise - cross_low)
  print vh_v vl_v td_rise_ns td_fall_ns td_ns schmitt_rise_ns schmitt_fall_ns
else
  echo "error: no threshold crossing"
end
let ramp_main = ramp_end - ramp_start
let ramp_extra = extra_end - extra_start
let ramp_span = ramp_high - ramp_low
let load_main = 1u*(copy_end - copy_start)/ramp_span
let load_extra = 1u*(copy_extra_end - copy_extra_start)/ramp_span
if (ramp_extra > ramp_main) and (load_extra > load_main)
  let current_per_time = (load_extra - load_main)/(ramp_extra - ramp_main)
  let cp_pf = 1e12*(ramp_main*current_per_time - load_main)
  let load_pf = 1e12*load_main
  print cp_pf load_pf
else
  echo "error: no ramp on one of the loads"
end
.endc
.end
