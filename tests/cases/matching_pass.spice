* tapir_core, extracted by Magic
.subckt tapir_core vdda vssa vbp vbpc vbn vbnc run_ref run_sense cref sense osc_ref osc_sense
X0 x_ref_x_mirror_ps vbpc x_ref_src vdda sg13_lv_pmos ad=5.44p pd=32.68u as=3.04p ps=16.38u w=16u
+ l=2u pre_layout=0
X1 x_sense_x_mirror_ps vbpc x_sense_src vdda sg13_lv_pmos ad=5.44p pd=32.68u as=3.04p ps=16.38u w=16u l=2u pre_layout=0
X2 x_ref_snk vbnc x_ref_x_mirror_ns vssa sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=2u pre_layout=0
X3 x_sense_snk vbnc x_sense_x_mirror_ns vssa sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=2u pre_layout=0
Cw0 cref vssa 1.0e-14
Cw1 cref x_ref_src 1e-15
Cw2 sense vssa 1.19e-14
Cw3 x_sense_src sense 1e-15
Cw4 x_ref_src 0 2f
Cw5 x_sense_src 0 2.5f
Cw6 x_ref_snk vssa 1.65e-15
Cw7 x_sense_snk vssa 1.6e-15
Cw8 x_ref_x_mirror_ps vdda 3e-15
Cw9 x_ref_x_mirror_ps x_sense_x_mirror_ps 1.5e-15
Cw10 x_sense_x_mirror_ps vdda 1.6e-15
Cw11 x_ref_x_mirror_ns vssa 4.5e-15
Cw12 x_ref_x_mirror_ns x_ref_x_mirror_ns 7e-15
Cw13 x_sense_x_mirror_ns vssa 6.4e-15
.ends tapir_core
