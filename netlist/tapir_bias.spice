* tapir_bias: made by make netlists from xschem/tapir_bias.sch (xschem); do not edit
.subckt tapir_bias vdda vssa en vbp vbpc vbn vbnc
*.PININFO vdda:B vssa:B en:I vbp:O vbpc:O vbn:O vbnc:O
XMPB pb vbp vdda vdda sg13_lv_pmos w=32u l=4.4u ng=4 m=1
XMPBC d2 vbpc pb vdda sg13_lv_pmos w=32u l=2u ng=2 m=1
XMPSW d2 enb vbp vbp sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XMN2 d2 y x vssa sg13_lv_nmos w=4u l=2u ng=1 m=1
XR1 x vssa vssa rppd w=0.5e-6 l=33.6e-6 m=1 b=9
XMPA y vbp vdda vdda sg13_lv_pmos w=8u l=4.4u ng=1 m=1
XMN1 y x vssa vssa sg13_lv_nmos w=1u l=8.75u ng=1 m=1
XMPC pc vbp vdda vdda sg13_lv_pmos w=32u l=4.4u ng=4 m=1
XMPCC vbn vbpc pc vdda sg13_lv_pmos w=32u l=2u ng=2 m=1
XMNCC vbn vbnc nc vssa sg13_lv_nmos w=16u l=2u ng=2 m=1
XMNC nc vbn vssa vssa sg13_lv_nmos w=8.4u l=16.8u ng=4 m=1
XMPQ vbnc vbp vdda vdda sg13_lv_pmos w=4u l=4.4u ng=1 m=1
XMNCB vbnc vbnc vssa vssa sg13_lv_nmos w=0.5u l=12u ng=1 m=1
XMNQ vbpc y x vssa sg13_lv_nmos w=0.3u l=10u ng=1 m=1
XMPCB vbpc vbpc vdda vdda sg13_lv_pmos w=0.3u l=24u ng=1 m=1
XC1 end s cap_cmim w=18e-6 l=18e-6 m=1
XMNS d2 s x vssa sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XMND s x vssa vssa sg13_lv_nmos w=0.15u l=4u ng=1 m=1
XMPIE enb en vdda vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XMNIE enb en ie vssa sg13_lv_nmos w=0.3u l=4u ng=1 m=1
XMNIE2 ie en vssa vssa sg13_lv_nmos w=0.3u l=4u ng=1 m=1
XMPID end enb vdda vdda sg13_lv_pmos w=0.3u l=1u ng=1 m=1
XMNID end enb vssa vssa sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMPK1 vbp en vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMPK2 vbpc en vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMNK1 vbn enb vssa vssa sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMNK2 vbnc enb vssa vssa sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMNK3 y enb vssa vssa sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMNK4 s enb vssa vssa sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
.ends
