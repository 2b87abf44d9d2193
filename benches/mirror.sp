tapir_mirror: output currents and headroom with the real bias
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/tapir_bias.spice
.include ../netlist/tapir_mirror.spice

* bias and both channel mirrors, the reference channel under test
vdda vdda 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
xbias vdda 0 en vbp vbpc vbn vbnc tapir_bias
xref vdda 0 vbp vbpc vbn vbnc src snk tapir_mirror
xsense vdda 0 vbp vbpc vbn vbnc src2 snk2 tapir_mirror
vsrc2 src2 0 {vdd/2}
vsnk2 snk2 0 {vdd/2}

* outputs at mid-rail, then at 0.28 V from their rails
vsrc src 0 pwl(0 {vdd/2} 15u {vdd/2} 16u {vdd-0.28})
vsnk snk 0 pwl(0 {vdd/2} 15u {vdd/2} 16u 0.28)

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 10n 20u
let ip = i(vsrc)
let in = -i(vsnk)
meas tran ipmid avg ip from=13u to=15u
meas tran inmid avg in from=13u to=15u
meas tran ipedge avg ip from=18u to=20u
meas tran inedge avg in from=18u to=20u
if ipmid > 1n
  let ip_ua = ipmid*1e6
  echo ip_ua = $&ip_ua
  let ip_pct = 100*(ipedge/ipmid - 1)
  echo ip_headroom_pct = $&ip_pct
end
if inmid > 1n
  let in_ua = inmid*1e6
  echo in_ua = $&in_ua
  let in_pct = 100*(inedge/inmid - 1)
  echo in_headroom_pct = $&in_pct
end
.endc
.end
