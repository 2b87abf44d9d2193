* tapir_core: reference and sense channels on shared bias lines
.include tapir_channel.spice

.subckt tapir_core vdda vssa vbp vbpc vbn vbnc run_ref run_sense cref sense osc_ref osc_sense
x_ref vdda vssa vbp vbpc vbn vbnc run_ref cref osc_ref tapir_channel
x_sense vdda vssa vbp vbpc vbn vbnc run_sense sense osc_sense tapir_channel
.ends tapir_core
