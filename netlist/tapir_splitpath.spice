* tapir_splitpath: made by make netlists from xschem/tapir_splitpath.sch (xschem); do not edit
.subckt tapir_splitpath vdda vssa in run chg_p chg_n dis_p dis_n rst out
*.PININFO vdda:B vssa:B in:I run:I chg_p:O chg_n:O dis_p:O dis_n:O rst:O out:O
XMPRUN rst run vdda vdda sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1
XMNRUN rst run vssa vssa sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1
XMPIN in_b in vdda vdda sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1
XMNIN in_b in vssa vssa sg13_lv_nmos w=0.2u l=0.2u ng=1 m=1
XMPPH phase in_b vdda vdda sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1
XMNPH phase in_b vssa vssa sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1
XMPDL1 delay1 phase vdda vdda sg13_lv_pmos w=0.3u l=1.6u ng=1 m=1
XMNDL1 delay1 phase vssa vssa sg13_lv_nmos w=0.2u l=1.6u ng=1 m=1
XMPDL2 delay2 delay1 vdda vdda sg13_lv_pmos w=0.3u l=1.6u ng=1 m=1
XMNDL2 delay2 delay1 vssa vssa sg13_lv_nmos w=0.2u l=1.6u ng=1 m=1
XMPDL3 delay3 delay2 vdda vdda sg13_lv_pmos w=0.3u l=1.6u ng=1 m=1
XMNDL3 delay3 delay2 vssa vssa sg13_lv_nmos w=0.2u l=1.6u ng=1 m=1
XMPDL4 phase_delayed delay3 vdda vdda sg13_lv_pmos w=0.3u l=1.6u ng=1 m=1
XMNDL4 phase_delayed delay3 vssa vssa sg13_lv_nmos w=0.2u l=1.6u ng=1 m=1
XMPCA chg_p phase vdda vdda sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1
XMPCB chg_p phase_delayed vdda vdda sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1
XMPCC chg_p run vdda vdda sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1
XMNCA chg_p phase_delayed charge_stack1 vssa sg13_lv_nmos w=0.6u l=0.2u ng=1 m=1
XMNCB charge_stack1 run charge_stack2 vssa sg13_lv_nmos w=0.6u l=0.2u ng=1 m=1
XMNCC charge_stack2 phase vssa vssa sg13_lv_nmos w=0.6u l=0.2u ng=1 m=1
XMPCHN chg_n chg_p vdda vdda sg13_lv_pmos w=0.6u l=0.2u ng=1 m=1
XMNCHN chg_n chg_p vssa vssa sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1
XMPDA discharge_stack1 phase vdda vdda sg13_lv_pmos w=1.2u l=0.2u ng=1 m=1
XMPDB discharge_stack2 rst discharge_stack1 vdda sg13_lv_pmos w=1.2u l=0.2u ng=1 m=1
XMPDC dis_n phase_delayed discharge_stack2 vdda sg13_lv_pmos w=1.2u l=0.2u ng=1 m=1
XMNDA dis_n phase vssa vssa sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1
XMNDB dis_n phase_delayed vssa vssa sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1
XMNDC dis_n rst vssa vssa sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1
XMPDSP dis_p dis_n vdda vdda sg13_lv_pmos w=0.6u l=0.2u ng=1 m=1
XMNDSP dis_p dis_n vssa vssa sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1
XMPOA out_b in_b vdda vdda sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1
XMPOB out_b run vdda vdda sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1
XMNOA out_b in_b output_stack vssa sg13_lv_nmos w=0.6u l=0.2u ng=1 m=1
XMNOB output_stack run vssa vssa sg13_lv_nmos w=0.6u l=0.2u ng=1 m=1
XMPOUT out out_b vdda vdda sg13_lv_pmos w=1u l=0.2u ng=1 m=1
XMNOUT out out_b vssa vssa sg13_lv_nmos w=0.5u l=0.2u ng=1 m=1
.ends
