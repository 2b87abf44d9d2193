tapir current: reference oscillator running, then power-down in the sequencer's order
.include ../spice/tapir_top.spice
.include tapir_host.spice
.include sensor.spice
.include pad_equivalent.spice

.param vdd=1.2 vddd=1.2 cs=13p

* analog supply through its own source, so its current is the IP's alone
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* io supply of the pad cells at 3.3 V (3.0 V at ss_cold, 3.6 V at ff_hot), where the kit's io
* libraries are characterised. The corners set only the core supplies, so it follows vdda.
.param vio={3.3 + 2.5*(vdd - 1.2)}
vio iovdd 0 {vio}

* The first clock edge comes after 0 s: an edge at 0 s left the sequencer in reset.
vclk clk 0 pulse(0 {vddd} 10n 1n 1n 30.25n 62.5n)
vrst rst_n 0 pwl(0 0 0.3u 0 0.301u {vddd})
* A start is taken once the 32-cycle off time after reset has ended.
vstart start 0 pwl(0 0 3u 0 3.001u {vddd})

* Two periods a channel are enough here: the reference channel runs through the 20 us wake, and
* the post fails unless done rose 20 us before the last 10 us, the power-down window. The
* reference's restart after the sense window puts done at 66 to 70 us (model, every corner), so the
* run lasts 115 us.
xhost vddd 0 clk rst_n start osc_ref osc_sense en run_ref run_sense busy done error tapir_host
+ vlogic={vddd} periods=2
xdut vdda 0 en run_ref run_sense sense refpad osc_ref osc_sense tapir_top
* sense pin on padres of the bonded pad, the sensor on its pad, an unbonded copy on refpad
xpad_sense 0 vdda 0 iovdd sense_pad sense 0 tapir_pad_equivalent
xsensor sense_pad 0 tapir_sensor c={cs}
xpad_ref 0 vdda 0 iovdd refpad refpad_res 0 tapir_pad_equivalent

.control
set num_threads=1
save v(vdda) i(vdda) v(run_ref) v(run_sense) v(done) v(error) v(osc_ref) v(sense)
tran 20n 115u
write current.raw
rusage time
.endc
.end
