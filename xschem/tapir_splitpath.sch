v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPRUN l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=run}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=rst}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {L=0.2u: leakage} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNRUN l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=rst}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=run}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vssa}
T {L=0.2u: leakage} 240 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPIN l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=in_b}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vdda}
T {small: only load on the Schmitt output} 540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNIN l=0.2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=in_b}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vssa}
T {small: only load on the Schmitt output} 840 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPPH l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=in_b}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=phase}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdda}
T {L=0.2u: leakage} 1140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNPH l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=phase}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=in_b}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vssa}
T {L=0.2u: leakage} 1440 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPDL1 l=1.6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=phase}
C {devices/lab_pin.sym} 20 280 0 1 {name=l27 lab=delay1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l28 lab=vdda}
T {long L: gap delay} -60 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MNDL1 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l29 lab=delay1}
C {devices/lab_pin.sym} 280 250 0 0 {name=l30 lab=phase}
C {devices/lab_pin.sym} 320 280 0 1 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 320 250 0 1 {name=l32 lab=vssa}
T {long L: gap delay} 240 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MPDL2 l=1.6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 580 250 0 0 {name=l34 lab=delay1}
C {devices/lab_pin.sym} 620 280 0 1 {name=l35 lab=delay2}
C {devices/lab_pin.sym} 620 250 0 1 {name=l36 lab=vdda}
T {long L: gap delay} 540 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MNDL2 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l37 lab=delay2}
C {devices/lab_pin.sym} 880 250 0 0 {name=l38 lab=delay1}
C {devices/lab_pin.sym} 920 280 0 1 {name=l39 lab=vssa}
C {devices/lab_pin.sym} 920 250 0 1 {name=l40 lab=vssa}
T {long L: gap delay} 840 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MPDL3 l=1.6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l42 lab=delay2}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l43 lab=delay3}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l44 lab=vdda}
T {long L: gap delay} 1140 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MNDL3 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l45 lab=delay3}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l46 lab=delay2}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l48 lab=vssa}
T {long L: gap delay} 1440 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPDL4 l=1.6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l49 lab=vdda}
C {devices/lab_pin.sym} -20 500 0 0 {name=l50 lab=delay3}
C {devices/lab_pin.sym} 20 530 0 1 {name=l51 lab=phase_delayed}
C {devices/lab_pin.sym} 20 500 0 1 {name=l52 lab=vdda}
T {long L: gap delay} -60 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MNDL4 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l53 lab=phase_delayed}
C {devices/lab_pin.sym} 280 500 0 0 {name=l54 lab=delay3}
C {devices/lab_pin.sym} 320 530 0 1 {name=l55 lab=vssa}
C {devices/lab_pin.sym} 320 500 0 1 {name=l56 lab=vssa}
T {long L: gap delay} 240 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPCA l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 580 500 0 0 {name=l58 lab=phase}
C {devices/lab_pin.sym} 620 530 0 1 {name=l59 lab=chg_p}
C {devices/lab_pin.sym} 620 500 0 1 {name=l60 lab=vdda}
T {fast off edge} 540 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MPCB l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 880 500 0 0 {name=l62 lab=phase_delayed}
C {devices/lab_pin.sym} 920 530 0 1 {name=l63 lab=chg_p}
C {devices/lab_pin.sym} 920 500 0 1 {name=l64 lab=vdda}
T {fast off edge} 840 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MPCC l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l65 lab=vdda}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l66 lab=run}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l67 lab=chg_p}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l68 lab=vdda}
T {fast off edge} 1140 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MNCA l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l69 lab=chg_p}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l70 lab=phase_delayed}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l71 lab=charge_stack1}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l72 lab=vssa}
T {three in series} 1440 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MNCB l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l73 lab=charge_stack1}
C {devices/lab_pin.sym} -20 750 0 0 {name=l74 lab=run}
C {devices/lab_pin.sym} 20 780 0 1 {name=l75 lab=charge_stack2}
C {devices/lab_pin.sym} 20 750 0 1 {name=l76 lab=vssa}
T {three in series} -60 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=MNCC l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 1 {name=l77 lab=charge_stack2}
C {devices/lab_pin.sym} 280 750 0 0 {name=l78 lab=phase}
C {devices/lab_pin.sym} 320 780 0 1 {name=l79 lab=vssa}
C {devices/lab_pin.sym} 320 750 0 1 {name=l80 lab=vssa}
T {three in series} 240 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=MPCHN l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 1 {name=l81 lab=vdda}
C {devices/lab_pin.sym} 580 750 0 0 {name=l82 lab=chg_p}
C {devices/lab_pin.sym} 620 780 0 1 {name=l83 lab=chg_n}
C {devices/lab_pin.sym} 620 750 0 1 {name=l84 lab=vdda}
T {drives switch gate} 540 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=MNCHN l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 1 {name=l85 lab=chg_n}
C {devices/lab_pin.sym} 880 750 0 0 {name=l86 lab=chg_p}
C {devices/lab_pin.sym} 920 780 0 1 {name=l87 lab=vssa}
C {devices/lab_pin.sym} 920 750 0 1 {name=l88 lab=vssa}
T {drives switch gate} 840 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=MPDA l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l89 lab=vdda}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l90 lab=phase}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l91 lab=discharge_stack1}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l92 lab=vdda}
T {three in series} 1140 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=MPDB l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l93 lab=discharge_stack1}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l94 lab=rst}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l95 lab=discharge_stack2}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l96 lab=vdda}
T {three in series} 1440 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPDC l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l97 lab=discharge_stack2}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l98 lab=phase_delayed}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l99 lab=dis_n}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l100 lab=vdda}
T {three in series} -60 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MNDA l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l101 lab=dis_n}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l102 lab=phase}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l103 lab=vssa}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l104 lab=vssa}
T {fast off edge} 240 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNDB l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l105 lab=dis_n}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l106 lab=phase_delayed}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l107 lab=vssa}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l108 lab=vssa}
T {fast off edge} 540 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MNDC l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l109 lab=dis_n}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l110 lab=rst}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l111 lab=vssa}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l112 lab=vssa}
T {fast off edge} 840 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPDSP l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l113 lab=vdda}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l114 lab=dis_n}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l115 lab=dis_p}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l116 lab=vdda}
T {drives switch gate} 1140 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MNDSP l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l117 lab=dis_p}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l118 lab=dis_n}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l119 lab=vssa}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l120 lab=vssa}
T {drives switch gate} 1440 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=MPOA l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l121 lab=vdda}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l122 lab=in_b}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l123 lab=out_b}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l124 lab=vdda}
T {L=0.2u: leakage} -60 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1250 0 0 {name=MPOB l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1220 0 1 {name=l125 lab=vdda}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l126 lab=run}
C {devices/lab_pin.sym} 320 1280 0 1 {name=l127 lab=out_b}
C {devices/lab_pin.sym} 320 1250 0 1 {name=l128 lab=vdda}
T {L=0.2u: leakage} 240 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1250 0 0 {name=MNOA l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1220 0 1 {name=l129 lab=out_b}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l130 lab=in_b}
C {devices/lab_pin.sym} 620 1280 0 1 {name=l131 lab=output_stack}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l132 lab=vssa}
T {two in series} 540 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1250 0 0 {name=MNOB l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1220 0 1 {name=l133 lab=output_stack}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l134 lab=run}
C {devices/lab_pin.sym} 920 1280 0 1 {name=l135 lab=vssa}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l136 lab=vssa}
T {two in series} 840 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=MPOUT l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1220 0 1 {name=l137 lab=vdda}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l138 lab=out_b}
C {devices/lab_pin.sym} 1220 1280 0 1 {name=l139 lab=out}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l140 lab=vdda}
T {drives the logic input} 1140 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1250 0 0 {name=MNOUT l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1220 0 1 {name=l141 lab=out}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l142 lab=out_b}
C {devices/lab_pin.sym} 1520 1280 0 1 {name=l143 lab=vssa}
C {devices/lab_pin.sym} 1520 1250 0 1 {name=l144 lab=vssa}
T {drives the logic input} 1440 1295 0 0 0.15 0.15 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -300 -260 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -300 -240 0 0 {name=p4 lab=run}
C {devices/opin.sym} -300 -220 0 0 {name=p5 lab=chg_p}
C {devices/opin.sym} -300 -200 0 0 {name=p6 lab=chg_n}
C {devices/opin.sym} -300 -180 0 0 {name=p7 lab=dis_p}
C {devices/opin.sym} -300 -160 0 0 {name=p8 lab=dis_n}
C {devices/opin.sym} -300 -140 0 0 {name=p9 lab=rst}
C {devices/opin.sym} -300 -120 0 0 {name=p10 lab=out}
