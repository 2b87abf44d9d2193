* tapir_switch: made by make netlists from xschem/tapir_switch.sch (xschem); do not edit
.subckt tapir_switch vdda vssa src snk node chg_p chg_n dis_p dis_n rst
*.PININFO vdda:B vssa:B src:B snk:B node:B chg_p:I chg_n:I dis_p:I dis_n:I rst:I
XMPC node chg_p src vdda sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XMNC node chg_n src vssa sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1
XMPD node dis_p snk vdda sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XMND node dis_n snk vssa sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1
XMNR node rst vssa vssa sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1
.ends
