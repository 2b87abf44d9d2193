* tapir split-path bench: gaps between the charge and discharge paths
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include ../netlist/tapir_schmitt.spice
.include ../netlist/tapir_splitpath.spice
.include ../netlist/tapir_switch.spice

v_supply vdda 0 {vdd}
v_run run 0 dc 0 pwl(0 0 1u 0 1.001u {vdd})

* Node ramp at the slope of 2 uA into 13 pF
v_node node 0 pwl(0 0.2 1u 0.2 6.6u 0.93 12.2u 0.2 17.8u 0.93 23.4u 0.2)

* Real gate load, with the switch terminals held mid-supply
v_mid mid 0 {vdd/2}
r_src src mid 100k
r_snk snk mid 100k
x_schmitt vdda 0 node phase tapir_schmitt
x_splitpath vdda 0 phase run chg_p chg_n dis_p dis_n rst out tapir_splitpath
x_switch vdda 0 src snk node chg_p chg_n dis_p dis_n rst tapir_switch
c_phase phase 0 2f
c_chg_p chg_p 0 2f
c_chg_n chg_n 0 2f
c_dis_p dis_p 0 2f
c_dis_n dis_n 0 2f
c_out out 0 5f

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 23u
meas tran vdd_v find v(vdda) at=0.5u
let level_off = vdd_v - 0.3

* out rising: charge path off, then discharge path on (second cycle)
meas tran charge_n_off when v(chg_n)=0.3 fall=2
meas tran charge_p_off when v(chg_p)=$&level_off rise=2
meas tran discharge_n_on when v(dis_n)=0.3 rise=2
meas tran discharge_p_on when v(dis_p)=$&level_off fall=2

* out falling: discharge path off, then charge path on
meas tran discharge_n_off when v(dis_n)=0.3 fall=2
meas tran discharge_p_off when v(dis_p)=$&level_off rise=2
meas tran charge_n_on when v(chg_n)=0.3 rise=3
meas tran charge_p_on when v(chg_p)=$&level_off fall=3

if (discharge_n_on > charge_n_off) and (charge_n_on > discharge_n_off)
  let gap_rise_ns = 1e9*(min(discharge_n_on, discharge_p_on) - max(charge_n_off, charge_p_off))
  let gap_fall_ns = 1e9*(min(charge_n_on, charge_p_on) - max(discharge_n_off, discharge_p_off))
  let gap_min_ns = min(gap_rise_ns, gap_fall_ns)
  let gap_max_ns = max(gap_rise_ns, gap_fall_ns)
  print gap_rise_ns gap_fall_ns gap_min_ns gap_max_ns
else
  echo "error: path gates did not switch"
end
rusage time
.endc
.end
