tapir jitter: period jitter of the reference channel, an estimate from .noise
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/tapir_top.spice
.include pad_equivalent.spice

* KLU breaks .noise
.option sparse

* Three supplies, so the oscillator and the bias can be switched off while the Schmitt
* triggers are solved. With the self-biased bias powered the operating point needs gmin
* stepping, and the triggers then land on either branch whatever the nodesets say.
vdda vdda 0 {vdd}
vdda_osc vdda_osc 0 {vdd}
vdda_bias vdda_bias 0 {vdd}
* io supply of the pad cells at 3.3 V (3.0 V at ss_cold, 3.6 V at ff_hot), where the kit's io
* libraries are characterised. The corners set only the core supplies, so it follows vdda.
.param vio={3.3 + 2.5*(vdd - 1.2)}
vio iovdd 0 {vio}

* reference channel running, for the period and the ramp slopes
ven en 0 pwl(0 0 0.5u 0 0.51u {vdd})
vrun run 0 pwl(0 0 8u 0 8.01u {vdd})
xdut vdda_osc 0 en run 0 sense refpad osc_ref osc_sense tapir_top
* the unbonded pad copy on Cr; the sense channel stays idle
xpad_ref 0 vdda_osc 0 iovdd refpad refpad_res 0 tapir_pad_equivalent

* timing current: own bias, both mirrors, outputs held mid-window
xbias vdda_bias 0 vdda_bias vbp vbpc vbn vbnc tapir_bias
xmirror vdda_bias 0 vbp vbpc vbn vbnc src snk tapir_mirror
xmirror_idle vdda_bias 0 vbp vbpc vbn vbnc src_idle snk_idle tapir_mirror
vhold hold 0 dc 0.6 ac 1
vsrc hold src 0
vsnk snk hold 0
vsrc_idle src_idle 0 0.6
vsnk_idle snk_idle 0 0.6

* Current-controlled sources are noiseless, so v(src_noise) reads the source's current noise
* at 1 V/A with the output held exactly at its DC level.
hsrc src_noise 0 vsrc 1
hsnk snk_noise 0 vsnk 1

* Schmitt triggers, one held below VH and one above VL
* Each output carries the split-path input inverter and cw_phase. The input sits inside the
* hysteresis window, so the nodesets pick the branch the ramp arrives on.
vin_high in_high 0 dc 0 ac 1
xschmitt_high vdda 0 in_high out_high tapir_schmitt
xload_high_p load_high out_high vdda vdda sg13_lv_pmos w=0.3u l=0.2u
xload_high_n load_high out_high 0 0 sg13_lv_nmos w=0.2u l=0.2u
cphase_high out_high 0 2f
vin_low in_low 0 dc {vdd} ac 1
xschmitt_low vdda 0 in_low out_low tapir_schmitt
xload_low_p load_low out_low vdda vdda sg13_lv_pmos w=0.3u l=0.2u
xload_low_n load_low out_low 0 0 sg13_lv_nmos w=0.2u l=0.2u
cphase_low out_low 0 2f
.nodeset v(out_high)={vdd} v(out_low)=0

* bias resistor alone, against a plain resistor of the same value
irppd 0 rppd_node dc 2u ac 1
xrppd rppd_node 0 0 rppd w=0.5e-6 l=33.6e-6 b=9
iplain 0 plain_node dc 2u ac 1
rplain plain_node 0 100k

.control
set num_threads=1

op
let supply = v(vdda)
let half = supply/2
let io = v(iovdd)
set supply = $&supply
set half = $&half
set io = $&io

* static thresholds
* The pad's io supply goes off with the oscillator's. With 3.3 V across the idle pad devices the
* held triggers' operating points needed gmin stepping and landed on the wrong branch.
alter vdda_osc dc = 0
alter vdda_bias dc = 0
alter vio dc = 0
dc vin_high 0 $supply 2m
meas dc vh_static when v(out_high)=$half fall=1
set vh = $&vh_static
dc vin_low $supply 0 -2m
meas dc vl_static when v(out_low)=$half rise=1
set vl = $&vl_static

* oscillator: period, swing and slopes between the thresholds, from the third period on
* The switch's gates kick the node back across a threshold for about a nanosecond at each turn,
* since Cr sits behind the pad resistor, so the ramps are timed on Cr's own voltage (refpad) and
* each trip is looked for on the node after the ramp has passed the capacitor's mark.
set offset = 5m
alter vdda_osc dc = $supply
alter vio dc = $io
tran 10n 40u
meas tran edge_first when v(osc_ref)=$half rise=2
meas tran edge_last when v(osc_ref)=$half rise=4
let period = (edge_last - edge_first)/2
meas tran node_max max v(xdut.cref) from=edge_first to=edge_last
meas tran node_min min v(xdut.cref) from=edge_first to=edge_last
let rise_start = $vl + $offset
let rise_end = $vh - $offset
meas tran rise_start_time when v(refpad)=rise_start rise=3
meas tran rise_end_time when v(refpad)=rise_end rise=3
meas tran fall_start_time when v(refpad)=rise_end fall=3
meas tran fall_end_time when v(refpad)=rise_start fall=3

* trigger delay at the third crossing of each threshold, from the node at VH or VL to the
* channel's output at mid-rail: the time over which the trigger decides, plus the delay of the
* controller's output gates
meas tran cross_high when v(xdut.cref)=$vh rise=1 td=$&rise_end_time
meas tran flip_high when v(osc_ref)=$half rise=1 td=$&cross_high
meas tran cross_low when v(xdut.cref)=$vl fall=1 td=$&fall_end_time
meas tran flip_low when v(osc_ref)=$half fall=1 td=$&cross_low

let slope_rise = (rise_end - rise_start)/(rise_end_time - rise_start_time)
let slope_fall = (rise_end - rise_start)/(fall_end_time - fall_start_time)
let time_charge = (node_max - node_min)/slope_rise
let time_discharge = (node_max - node_min)/slope_fall
set period = $&period
set slope_rise = $&slope_rise
set slope_fall = $&slope_fall
set time_charge = $&time_charge
set time_discharge = $&time_discharge
let frequency = 1/period
set frequency = $&frequency
let decide_high = flip_high - cross_high
let decide_low = flip_low - cross_low
set decide_high = $&decide_high
set decide_low = $&decide_low

* timing current noise at the oscillation frequency, outputs at mid-window
let vmid = ($vh + $vl)/2
alter vdda_osc dc = 0
alter vio dc = 0
alter vdda_bias dc = $supply
alter vhold dc = vmid
alter vsrc_idle dc = vmid
alter vsnk_idle dc = vmid
op
let isrc = -i(vsrc)
let isnk = -i(vsnk)
set isrc = $&isrc
set isnk = $&isnk
noise v(src_noise) vhold lin 1 $frequency $frequency
let density = onoise_spectrum
set src_density = $&density
noise v(snk_noise) vhold lin 1 $frequency $frequency
let density = onoise_spectrum
set snk_density = $&density

* Schmitt input noise a few mV short of each trip, 1 kHz to 1 GHz
* The input-referred spectra are written out, and the post weights them by the crossing's own
* bandwidth, since above it the input-referred density only reflects the falling gain.
alter vdda_bias dc = 0
let bias_high = $vh - $offset
let bias_low = $vl + $offset
alter vin_high dc = bias_high
alter vin_low dc = bias_low
op
let branch_high = v(out_high)
let branch_low = v(out_low)
set branch_high = $&branch_high
set branch_low = $&branch_low
* A swept noise analysis leaves its totals in the current plot and its spectra in the one before.
noise v(out_high) vin_high dec 20 1k 1g
let noise_high = inoise_total
set noise_high = $&noise_high
setplot previous
wrdata jitter_high.txt inoise_spectrum
setplot next
noise v(out_low) vin_low dec 20 1k 1g
let noise_low = inoise_total
set noise_low = $&noise_low
setplot previous
wrdata jitter_low.txt inoise_spectrum
setplot next

* rppd thermal noise against the plain resistor
op
let rppd_value = v(rppd_node)/2u
alter rplain = rppd_value
noise v(rppd_node) irppd lin 1 $frequency $frequency
let density = onoise_spectrum
set rppd_density = $&density
noise v(plain_node) iplain lin 1 $frequency $frequency
let density = onoise_spectrum
set plain_density = $&density

* figures
let vh = $vh
let vl = $vl
let isrc_ua = $isrc*1e6
let isnk_ua = $isnk*1e6
let period_us = $period*1e6
let frequency_khz = $frequency/1e3
let slope_rise_v_us = $slope_rise*1e-6
let slope_fall_v_us = $slope_fall*1e-6
let src_psd = $src_density^2
let snk_psd = $snk_density^2
let schmitt_high_uv = $noise_high*1e6
let schmitt_low_uv = $noise_low*1e6
let rppd_ratio = $rppd_density/$plain_density

let var_charge = src_psd*$time_charge/(2*$isrc^2)
let var_discharge = snk_psd*$time_discharge/(2*$isnk^2)
let charge_ns = sqrt(var_charge)*1e9
let discharge_ns = sqrt(var_discharge)*1e9
let decide_high_ns = $decide_high*1e9
let decide_low_ns = $decide_low*1e9

let checks = 1
if $branch_high < $half
  echo error: Schmitt held below VH is on the wrong branch
  let checks = 0
end
if $branch_low > $half
  echo error: Schmitt held above VL is on the wrong branch
  let checks = 0
end
if isrc_ua < 1
  echo error: no timing current from the bias
  let checks = 0
end
if isnk_ua < 1
  echo error: no timing current from the bias
  let checks = 0
end
if decide_high_ns < 1
  echo error: no trigger delay at VH
  let checks = 0
end
if decide_low_ns < 1
  echo error: no trigger delay at VL
  let checks = 0
end
if period_us < 1
  echo error: the reference channel did not oscillate
  let checks = 0
end

if checks > 0
  echo vh = $&vh
  echo vl = $&vl
  echo isrc_ua = $&isrc_ua
  echo isnk_ua = $&isnk_ua
  echo period_us = $&period_us
  echo noise_frequency_khz = $&frequency_khz
  echo slope_rise_v_per_us = $&slope_rise_v_us
  echo slope_fall_v_per_us = $&slope_fall_v_us
  echo src_si_a2_per_hz = $&src_psd
  echo snk_si_a2_per_hz = $&snk_psd
  echo schmitt_high_noise_uv = $&schmitt_high_uv
  echo schmitt_low_noise_uv = $&schmitt_low_uv
  echo rppd_noise_ratio = $&rppd_ratio
  echo charge_ramp_ns = $&charge_ns
  echo discharge_ramp_ns = $&discharge_ns
  echo decide_high_ns = $&decide_high_ns
  echo decide_low_ns = $&decide_low_ns
  echo period_s = $period > jitter.txt
  echo slope_rise = $slope_rise >> jitter.txt
  echo slope_fall = $slope_fall >> jitter.txt
  echo decide_high = $decide_high >> jitter.txt
  echo decide_low = $decide_low >> jitter.txt
  echo var_charge = $&var_charge >> jitter.txt
  echo var_discharge = $&var_discharge >> jitter.txt
end
rusage time
.endc
.end
