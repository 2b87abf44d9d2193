v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=vbpc}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=vbnc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB l=4.4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MPB_70_20 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MPB_30_50 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MPB_70_80 lab=pb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MPB_70_50 lab=vdda}
T {unit: same as mirror source} 60 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MPBC l=2u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l_MPBC_70_20 lab=pb}
C {devices/lab_pin.sym} 400 0 0 0 {name=l_MPBC_30_50 lab=vbpc}
C {devices/lab_pin.sym} 440 30 0 1 {name=l_MPBC_70_80 lab=d2}
C {devices/lab_pin.sym} 440 0 0 1 {name=l_MPBC_70_50 lab=vdda}
T {wide cascode: low VDSAT} 480 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPSW l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l_MPSW_70_20 lab=vbp}
C {devices/lab_pin.sym} 820 0 0 0 {name=l_MPSW_30_50 lab=enb}
C {devices/lab_pin.sym} 860 30 0 1 {name=l_MPSW_70_80 lab=d2}
C {devices/lab_pin.sym} 860 0 0 1 {name=l_MPSW_70_50 lab=vbp}
T {diode link, opens in power-down} 900 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l_MN2_70_20 lab=d2}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l_MN2_30_50 lab=y}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l_MN2_70_80 lab=x}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l_MN2_70_50 lab=vssa}
T {follower: low VGS for headroom} 1320 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R1 w=0.5e-6 l=33.6e-6 model=rppd body=vssa spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 0 130 0 1 {name=l_R1_a lab=x}
C {devices/lab_pin.sym} 0 190 0 1 {name=l_R1_b lab=vssa}
T {rppd: tight corner spread} 60 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 160 0 0 {name=MPA l=4.4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 130 0 1 {name=l_MPA_70_20 lab=vdda}
C {devices/lab_pin.sym} 400 160 0 0 {name=l_MPA_30_50 lab=vbp}
C {devices/lab_pin.sym} 440 190 0 1 {name=l_MPA_70_80 lab=y}
C {devices/lab_pin.sym} 440 160 0 1 {name=l_MPA_70_50 lab=vdda}
T {quarter unit: sense current} 480 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 160 0 0 {name=MN1 l=8.75u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 130 0 1 {name=l_MN1_70_20 lab=y}
C {devices/lab_pin.sym} 820 160 0 0 {name=l_MN1_30_50 lab=x}
C {devices/lab_pin.sym} 860 190 0 1 {name=l_MN1_70_80 lab=vssa}
C {devices/lab_pin.sym} 860 160 0 1 {name=l_MN1_70_50 lab=vssa}
T {VGS sets I: W/L for Vth tracking} 900 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 160 0 0 {name=MPC l=4.4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 130 0 1 {name=l_MPC_70_20 lab=vdda}
C {devices/lab_pin.sym} 1240 160 0 0 {name=l_MPC_30_50 lab=vbp}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l_MPC_70_80 lab=pc}
C {devices/lab_pin.sym} 1280 160 0 1 {name=l_MPC_70_50 lab=vdda}
T {unit: feeds the vbn diode} 1320 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPCC l=2u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l_MPCC_70_20 lab=pc}
C {devices/lab_pin.sym} -20 320 0 0 {name=l_MPCC_30_50 lab=vbpc}
C {devices/lab_pin.sym} 20 350 0 1 {name=l_MPCC_70_80 lab=vbn}
C {devices/lab_pin.sym} 20 320 0 1 {name=l_MPCC_70_50 lab=vdda}
T {same as mirror cascode} 60 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 320 0 0 {name=MNCC l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 290 0 1 {name=l_MNCC_70_20 lab=vbn}
C {devices/lab_pin.sym} 400 320 0 0 {name=l_MNCC_30_50 lab=vbnc}
C {devices/lab_pin.sym} 440 350 0 1 {name=l_MNCC_70_80 lab=nc}
C {devices/lab_pin.sym} 440 320 0 1 {name=l_MNCC_70_50 lab=vssa}
T {same as mirror cascode} 480 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 320 0 0 {name=MNC l=16.8u w=8.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 290 0 1 {name=l_MNC_70_20 lab=nc}
C {devices/lab_pin.sym} 820 320 0 0 {name=l_MNC_30_50 lab=vbn}
C {devices/lab_pin.sym} 860 350 0 1 {name=l_MNC_70_80 lab=vssa}
C {devices/lab_pin.sym} 860 320 0 1 {name=l_MNC_70_50 lab=vssa}
T {unit: same as mirror sink, in the same 2.1 um fingers} 900 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 320 0 0 {name=MPQ l=4.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l_MPQ_70_20 lab=vdda}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l_MPQ_30_50 lab=vbp}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l_MPQ_70_80 lab=vbnc}
C {devices/lab_pin.sym} 1280 320 0 1 {name=l_MPQ_70_50 lab=vdda}
T {eighth unit: vbnc current} 1320 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MNCB l=12u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l_MNCB_70_20 lab=vbnc}
C {devices/lab_pin.sym} -20 480 0 0 {name=l_MNCB_30_50 lab=vbnc}
C {devices/lab_pin.sym} 20 510 0 1 {name=l_MNCB_70_80 lab=vssa}
C {devices/lab_pin.sym} 20 480 0 1 {name=l_MNCB_70_50 lab=vssa}
T {long: VGS above cascode by VDS} 60 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 480 0 0 {name=MNQ l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 450 0 1 {name=l_MNQ_70_20 lab=vbpc}
C {devices/lab_pin.sym} 400 480 0 0 {name=l_MNQ_30_50 lab=y}
C {devices/lab_pin.sym} 440 510 0 1 {name=l_MNQ_70_80 lab=x}
C {devices/lab_pin.sym} 440 480 0 1 {name=l_MNQ_70_50 lab=vssa}
T {replica of MN2: starts with the loop} 480 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 480 0 0 {name=MPCB l=24u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 450 0 1 {name=l_MPCB_70_20 lab=vdda}
C {devices/lab_pin.sym} 820 480 0 0 {name=l_MPCB_30_50 lab=vbpc}
C {devices/lab_pin.sym} 860 510 0 1 {name=l_MPCB_70_80 lab=vbpc}
C {devices/lab_pin.sym} 860 480 0 1 {name=l_MPCB_70_50 lab=vdda}
T {long: VSG above cascode by VSD} 900 470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 480 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 450 0 1 {name=l_C1_a lab=end}
C {devices/lab_pin.sym} 1260 510 0 1 {name=l_C1_b lab=s}
T {0.49 pF kick} 1320 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MNS l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l_MNS_70_20 lab=d2}
C {devices/lab_pin.sym} -20 640 0 0 {name=l_MNS_30_50 lab=s}
C {devices/lab_pin.sym} 20 670 0 1 {name=l_MNS_70_80 lab=x}
C {devices/lab_pin.sym} 20 640 0 1 {name=l_MNS_70_50 lab=vssa}
T {kick: off at VGS = -x when running} 60 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=MND l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 610 0 1 {name=l_MND_70_20 lab=s}
C {devices/lab_pin.sym} 400 640 0 0 {name=l_MND_30_50 lab=x}
C {devices/lab_pin.sym} 440 670 0 1 {name=l_MND_70_80 lab=vssa}
C {devices/lab_pin.sym} 440 640 0 1 {name=l_MND_70_50 lab=vssa}
T {weak: ends the kick once x rises} 480 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 640 0 0 {name=MPIE l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 610 0 1 {name=l_MPIE_70_20 lab=vdda}
C {devices/lab_pin.sym} 820 640 0 0 {name=l_MPIE_30_50 lab=en}
C {devices/lab_pin.sym} 860 670 0 1 {name=l_MPIE_70_80 lab=enb}
C {devices/lab_pin.sym} 860 640 0 1 {name=l_MPIE_70_50 lab=vdda}
T {non-minimum L: leakage} 900 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 640 0 0 {name=MNIE l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l_MNIE_70_20 lab=enb}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l_MNIE_30_50 lab=en}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l_MNIE_70_80 lab=ie}
C {devices/lab_pin.sym} 1280 640 0 1 {name=l_MNIE_70_50 lab=vssa}
T {stacked long pair: leakage} 1320 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNIE2 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l_MNIE2_70_20 lab=ie}
C {devices/lab_pin.sym} -20 800 0 0 {name=l_MNIE2_30_50 lab=en}
C {devices/lab_pin.sym} 20 830 0 1 {name=l_MNIE2_70_80 lab=vssa}
C {devices/lab_pin.sym} 20 800 0 1 {name=l_MNIE2_70_50 lab=vssa}
T {stacked long pair: leakage} 60 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=MPID l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 770 0 1 {name=l_MPID_70_20 lab=vdda}
C {devices/lab_pin.sym} 400 800 0 0 {name=l_MPID_30_50 lab=enb}
C {devices/lab_pin.sym} 440 830 0 1 {name=l_MPID_70_80 lab=end}
C {devices/lab_pin.sym} 440 800 0 1 {name=l_MPID_70_50 lab=vdda}
T {drives C1 after the clamps open} 480 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MNID l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 770 0 1 {name=l_MNID_70_20 lab=end}
C {devices/lab_pin.sym} 820 800 0 0 {name=l_MNID_30_50 lab=enb}
C {devices/lab_pin.sym} 860 830 0 1 {name=l_MNID_70_80 lab=vssa}
C {devices/lab_pin.sym} 860 800 0 1 {name=l_MNID_70_50 lab=vssa}
T {small gate: gate leakage} 900 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 800 0 0 {name=MPK1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 770 0 1 {name=l_MPK1_70_20 lab=vdda}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l_MPK1_30_50 lab=en}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l_MPK1_70_80 lab=vbp}
C {devices/lab_pin.sym} 1280 800 0 1 {name=l_MPK1_70_50 lab=vdda}
T {clamp} 1320 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPK2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l_MPK2_70_20 lab=vdda}
C {devices/lab_pin.sym} -20 960 0 0 {name=l_MPK2_30_50 lab=en}
C {devices/lab_pin.sym} 20 990 0 1 {name=l_MPK2_70_80 lab=vbpc}
C {devices/lab_pin.sym} 20 960 0 1 {name=l_MPK2_70_50 lab=vdda}
T {clamp} 60 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 960 0 0 {name=MNK1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 930 0 1 {name=l_MNK1_70_20 lab=vbn}
C {devices/lab_pin.sym} 400 960 0 0 {name=l_MNK1_30_50 lab=enb}
C {devices/lab_pin.sym} 440 990 0 1 {name=l_MNK1_70_80 lab=vssa}
C {devices/lab_pin.sym} 440 960 0 1 {name=l_MNK1_70_50 lab=vssa}
T {clamp, small gate} 480 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 960 0 0 {name=MNK2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 930 0 1 {name=l_MNK2_70_20 lab=vbnc}
C {devices/lab_pin.sym} 820 960 0 0 {name=l_MNK2_30_50 lab=enb}
C {devices/lab_pin.sym} 860 990 0 1 {name=l_MNK2_70_80 lab=vssa}
C {devices/lab_pin.sym} 860 960 0 1 {name=l_MNK2_70_50 lab=vssa}
T {clamp, small gate} 900 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 960 0 0 {name=MNK3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l_MNK3_70_20 lab=y}
C {devices/lab_pin.sym} 1240 960 0 0 {name=l_MNK3_30_50 lab=enb}
C {devices/lab_pin.sym} 1280 990 0 1 {name=l_MNK3_70_80 lab=vssa}
C {devices/lab_pin.sym} 1280 960 0 1 {name=l_MNK3_70_50 lab=vssa}
T {clamp, small gate} 1320 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MNK4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l_MNK4_70_20 lab=s}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l_MNK4_30_50 lab=enb}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l_MNK4_70_80 lab=vssa}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l_MNK4_70_50 lab=vssa}
T {clamp: empties C1} 60 1110 0 0 0.15 0.15 {}
