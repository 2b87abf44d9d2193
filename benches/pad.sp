tapir pad: the analog pad cell against its equivalent, capacitance and leakage at the pad
.include pad_cell.spice
.include pad_equivalent.spice

.param vdd=1.2
* The corners set no io supply of their own, so it follows vdda from 3.3 V at tt to 3.0 V at
* ss_cold and 3.6 V at ff_hot, the supplies at which the kit's io libraries are characterised.
.param vio={3.3 + 2.5*(vdd - 1.2)}

vdda vdda 0 {vdd}
vio iovdd 0 {vio}

* one source for both, each through its own ammeter, padres open
vpad pad 0 dc 0.6 ac 1
vcell pad cell 0
xcell 0 vdda 0 iovdd cell cell_res 0 tapir_pad_cell
vequivalent pad equivalent 0
xequivalent 0 vdda 0 iovdd equivalent equivalent_res 0 tapir_pad_equivalent

.control
set num_threads=1
op
let supply = v(iovdd)
echo vio_v = $&supply

* leakage from an operating point and capacitance from an ac run at 1 MHz, far below the pole
* of the secondary protection, at 0.3, 0.6 and 0.9 V
foreach name 03 06 09
  let level = $name/10
  set level = "$&level"
  alter vpad dc = $level
  op
  let offset = abs(v(pad) - $level)
  let leak_cell = i(vcell)*1e12
  let leak_equivalent = i(vequivalent)*1e12
  set offset = "$&offset"
  set leak_cell = "$&leak_cell"
  set leak_equivalent = "$&leak_equivalent"

  ac lin 1 1meg 1meg
  let cap_cell = imag(i(vcell))/(2*pi*1e6)*1e15
  let cap_equivalent = imag(i(vequivalent))/(2*pi*1e6)*1e15
  let leak_cell = $leak_cell
  let leak_equivalent = $leak_equivalent
  if $offset > 1e-6
    echo error: no operating point with the pad at 0.$name V
  else
    if cap_cell < 100
      echo error: no pad capacitance at 0.$name V
    else
      let cap_difference = abs(cap_equivalent/cap_cell - 1)*100
      let leak_difference = abs(leak_equivalent/leak_cell - 1)*100
      echo cap_cell_v{$name}_ff = $&cap_cell
      echo cap_equivalent_v{$name}_ff = $&cap_equivalent
      echo cap_difference_v{$name}_pct = $&cap_difference
      echo leak_cell_v{$name}_pa = $&leak_cell
      echo leak_equivalent_v{$name}_pa = $&leak_equivalent
      echo leak_difference_v{$name}_pct = $&leak_difference
    end
  end
end
rusage time
.endc
.end
