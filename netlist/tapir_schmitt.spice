* tapir_schmitt: made by make netlists from xschem/tapir_schmitt.sch (xschem); do not edit
.subckt tapir_schmitt vdda vssa in out
*.PININFO vdda:B vssa:B in:I out:O
XMP1 pstack in vdda vdda sg13_lv_pmos w=2.8u l=1.44u ng=1 m=1
XMP2 out in pstack vdda sg13_lv_pmos w=6.85u l=0.59u ng=1 m=1
XMN2 out in nstack vssa sg13_lv_nmos w=3.95u l=1.63u ng=1 m=1
XMN1 nstack in vssa vssa sg13_lv_nmos w=1.3u l=2.83u ng=1 m=1
XMN3 vdda out nstack vssa sg13_lv_nmos w=3.1u l=2.73u ng=1 m=1
XMP3 vssa out pstack vdda sg13_lv_pmos w=2.96u l=1.03u ng=1 m=1
.ends
