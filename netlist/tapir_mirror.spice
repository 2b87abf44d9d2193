* tapir_mirror: made by make netlists from xschem/tapir_mirror.sch (xschem); do not edit
.subckt tapir_mirror vdda vssa vbp vbpc vbn vbnc src snk
*.PININFO vdda:B vssa:B vbp:I vbpc:I vbn:I vbnc:I src:O snk:O
XMP1 ps vbp vdda vdda sg13_lv_pmos w=32u l=4.4u ng=4 m=1
XMP2 src vbpc ps vdda sg13_lv_pmos w=32u l=2u ng=2 m=1
XMN2 snk vbnc ns vssa sg13_lv_nmos w=16u l=2u ng=2 m=1
XMN1 ns vbn vssa vssa sg13_lv_nmos w=8.4u l=16.8u ng=4 m=1
.ends
