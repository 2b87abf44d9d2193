tapir_bias: loop gain, start-up path current and branch current
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/tapir_bias.spice
.include ../netlist/tapir_mirror.spice

* bias under test, woken by en at 1 us, with both channel mirrors
vdda vdda 0 {vdd}
vload vload 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
xbias vdda 0 en vbp vbpc vbn vbnc tapir_bias
xref vload 0 vbp vbpc vbn vbnc src1 snk1 tapir_mirror
xsense vload 0 vbp vbpc vbn vbnc src2 snk2 tapir_mirror
vsrc1 src1 0 {vdd/2}
vsnk1 snk1 0 {vdd/2}
vsrc2 src2 0 {vdd/2}
vsnk2 snk2 0 {vdd/2}

* second copy with the loop opened at the PMOS gates
* vforce holds vbp, so the copy's diode current and the current its follower draws can be
* told apart: the copy's own mirror gives the diode current, vforce carries the difference.
vforce vbpo 0 0.8
vopen vopen 0 {vdd}
xopen vopen 0 vopen vbpo vbpco vbno vbnco tapir_bias
xopenref vload 0 vbpo vbpco vbno vbnco srco snko tapir_mirror
xopensense vload 0 vbpo vbpco vbno vbnco srco2 snko2 tapir_mirror
vsrco srco 0 {vdd/2}
vsnko snko 0 {vdd/2}
vsrco2 srco2 0 {vdd/2}
vsnko2 snko2 0 {vdd/2}

.option method=gear reltol=1e-4

.control
set num_threads=1
save all @n.xbias.xmns.nsg13_lv_nmos[ids] @n.xbias.xmnc.nsg13_lv_nmos[ids]
tran 10n 20u

* settled figures
let ibranch = @n.xbias.xmnc.nsg13_lv_nmos[ids]
let ikick = abs(@n.xbias.xmns.nsg13_lv_nmos[ids])
let isupply = -i(vdda)
meas tran ib avg ibranch from=16u to=20u
meas tran ik avg ikick from=16u to=20u
meas tran is avg isupply from=16u to=20u
meas tran vbp0 find v(vbp) at=20u

* time to stay within 1% of the settled branch current
let lo = ib*0.99
let hi = ib*1.01
meas tran tlo when ibranch=lo cross=last from=1u to=20u
meas tran thi when ibranch=hi cross=last from=1u to=20u

if ib > 1n
  let ib_ua = ib*1e6
  let is_ua = is*1e6
  echo ibias_ua = $&ib_ua
  echo supply_ua = $&is_ua
  let ik_na = ik*1e9
  echo startup_na = $&ik_na
  let tlast = tlo
  if thi > tlo
    let tlast = thi
  end
  let tstart = (tlast - 1u)*1e6
  echo startup_us = $&tstart
else
  * A bias that never starts is given the whole run after en, a bound that it took at least that long
  echo startup_us = 19
end

* open loop: diode current and follower current against vbp, 1 mV either side
let vlow = vbp0 - 1m
let vhigh = vbp0 + 1m
set vlow = $&vlow
set vhigh = $&vhigh
alter vforce dc = $vlow
op
set ipb1 = $&i(vsrco)
set if1 = $&i(vforce)
alter vforce dc = $vhigh
op
let dpb = i(vsrco) - $ipb1
let dfollow = dpb - (i(vforce) - $if1)
if abs(dpb) > 1p
  let gain = dfollow/dpb
  echo loop_gain = $&gain
end
rusage time
.endc
.end
