* tapir_schmitt: made by make netlists from xschem/tapir_schmitt.sch (xschem); do not edit
.subckt tapir_schmitt vdda vssa in out
*.PININFO vdda:B vssa:B in:I out:O
XMP1 pstack in vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1
XMP2 out in pstack vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XMN2 out in nstack vssa sg13_lv_nmos w=1u l=1u ng=1 m=1
XMN1 nstack in vssa vssa sg13_lv_nmos w=1u l=4u ng=1 m=1
XMN3 vdda out nstack vssa sg13_lv_nmos w=0.4u l=0.4u ng=1 m=1
XMP3 vssa out pstack vdda sg13_lv_pmos w=0.6u l=0.4u ng=1 m=1
.ends
