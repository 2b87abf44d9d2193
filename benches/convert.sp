tapir convert: one conversion at n = 8 with the sequencer in the loop
.include ../spice/tapir_top.spice
.include tapir_host.spice
.include sensor.spice
.include pad_equivalent.spice

.param vdd=1.2 vddd=1.2 cs=13p lead=100

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* io supply of the pad cells at 3.3 V (3.0 V at ss_cold, 3.6 V at ff_hot), where the kit's io
* libraries are characterised. The corners set only the core supplies, so it follows vdda.
.param vio={3.3 + 2.5*(vdd - 1.2)}
vio iovdd 0 {vio}

* 16 MHz clock, reset, start
* The first clock edge comes after 0 s: an edge at 0 s left the sequencer in reset.
vclk clk 0 pulse(0 {vddd} 10n 1n 1n 30.25n 62.5n)
vrst rst_n 0 pwl(0 0 0.3u 0 0.301u {vddd})
* A start is taken once the 32-cycle off time after reset has ended.
vstart start 0 pwl(0 0 3u 0 3.001u {vddd})

xhost vddd 0 clk rst_n start osc_ref osc_sense en run_ref run_sense busy done error tapir_host vlogic={vddd}
xdut vdda 0 en run_ref run_sense sense refpad osc_ref osc_sense tapir_top
* sense pin on padres of the bonded pad, the sensor on its pad, an unbonded copy on refpad
xpad_sense 0 vdda 0 iovdd sense_pad sense 0 tapir_pad_equivalent
xsensor sense_pad 0 tapir_sensor c={cs} lead={lead}
xpad_ref 0 vdda 0 iovdd refpad refpad_res 0 tapir_pad_equivalent

* The run ends at a fixed time, after done at every corner: a conversion at 14 pF ends by about
* 140 us at ff_hot. A stop on done left ngspice corrupting its heap while it wrote the raw file
* after d_cosim's run was cut short, in about one conversion in four (doc/failures.md); running on
* with the IP powered down costs a few seconds. The crossings pass a later end.
.param t_stop=160u
.csparam t_stop={t_stop}

.control
set num_threads=1
* Gates by their schematic and their extracted (flat) names: ngspice saves the ones that exist
save v(vdda) v(osc_ref) v(osc_sense) v(run_ref) v(run_sense) v(en) v(done) v(error)
+ v(xhost.cr0) v(xhost.cr1) v(xhost.cr2) v(xhost.cr3) v(xhost.cr4) v(xhost.cr5) v(xhost.cr6)
+ v(xhost.cr7) v(xhost.cr8) v(xhost.cr9) v(xhost.cr10) v(xhost.cr11) v(xhost.cr12) v(xhost.cr13)
+ v(xhost.cr14) v(xhost.cr15) v(xhost.cr16) v(xhost.cr17) v(xhost.cr18) v(xhost.cr19) v(xhost.cr20)
+ v(xhost.cs0) v(xhost.cs1) v(xhost.cs2) v(xhost.cs3) v(xhost.cs4) v(xhost.cs5) v(xhost.cs6)
+ v(xhost.cs7) v(xhost.cs8) v(xhost.cs9) v(xhost.cs10) v(xhost.cs11) v(xhost.cs12) v(xhost.cs13)
+ v(xhost.cs14) v(xhost.cs15) v(xhost.cs16) v(xhost.cs17) v(xhost.cs18) v(xhost.cs19) v(xhost.cs20)
+ v(xdut.xcore.x_ref.chg_p) v(xdut.xcore.x_ref.chg_n) v(xdut.xcore.x_ref.dis_p) v(xdut.xcore.x_ref.dis_n)
+ v(xdut.xcore.x_sense.chg_p) v(xdut.xcore.x_sense.chg_n) v(xdut.xcore.x_sense.dis_p) v(xdut.xcore.x_sense.dis_n)
+ v(xdut.xcore.x_ref_chg_p) v(xdut.xcore.x_ref_chg_n) v(xdut.xcore.x_ref_dis_p) v(xdut.xcore.x_ref_dis_n)
+ v(xdut.xcore.x_sense_chg_p) v(xdut.xcore.x_sense_chg_n) v(xdut.xcore.x_sense_dis_p) v(xdut.xcore.x_sense_dis_n)

tran 20n $&t_stop
write convert.raw

* Cr and Cs as simulated, for the expected ratio
let cr_value = @c.xdut.xcr1.c1[capacitance] + @c.xdut.xcr2.c1[capacitance]
let cs_value = @c.xsensor.csensor[capacitance]
echo "cr = $&cr_value" > capacitors.txt
echo "cs = $&cs_value" >> capacitors.txt
echo "n = 8" >> capacitors.txt
rusage time
.endc
.end
