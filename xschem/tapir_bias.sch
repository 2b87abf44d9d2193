v {xschem version=3.4.6 file_version=1.2
* Written by xschem/draw.py; edit that script, not this file
}
G {}
K {}
V {}
S {}
E {}
T {MPB w=32u l=4.4u ng=4
unit: same as mirror source} -145 -170 0 0 0.2 0.2 {}
T {MPBC w=32u l=2u ng=2
wide cascode: low VDSAT} -110 -70 0 0 0.2 0.2 {}
T {MPSW w=2u l=0.5u
diode link, opens in power-down} -310 -125 0 1 0.2 0.2 {}
T {MN2 w=4u l=2u
follower: low VGS for headroom} -90 40 0 0 0.2 0.2 {}
T {R1 rppd w=0.5u l=33.6u b=9
rppd: tight corner spread} -145 165 0 0 0.2 0.2 {}
T {MPA w=8u l=4.4u
quarter unit: sense current} 275 -170 0 0 0.2 0.2 {}
T {MN1 w=1u l=8.75u
VGS sets I: W/L for Vth tracking} 190 215 0 1 0.2 0.2 {}
T {MPC w=32u l=4.4u ng=4
unit: feeds the vbn diode} -1285 540 0 0 0.2 0.2 {}
T {MPCC w=32u l=2u ng=2
same as mirror cascode} -1250 640 0 0 0.2 0.2 {}
T {MNCC w=16u l=2u ng=2
same as mirror cascode} -1230 790 0 0 0.2 0.2 {}
T {MNC w=8.4u l=16.8u ng=4
unit: same as mirror sink,
in the same 2.1 um fingers} -1230 880 0 0 0.2 0.2 {}
T {MPQ w=4u l=4.4u
eighth unit: vbnc current} -945 540 0 0 0.2 0.2 {}
T {MNCB w=0.5u l=12u
long: VGS above cascode by VDS} -945 880 0 0 0.2 0.2 {}
T {MNQ w=0.3u l=10u
replica of MN2: starts with the loop} -90 75 0 0 0.2 0.2 {}
T {MPCB w=0.3u l=24u
long: VSG above cascode by VSD} -445 540 0 0 0.2 0.2 {}
T {C1 cmim 18u x 18u
0.49 pF kick} -525 -20 0 0 0.2 0.2 {}
T {MNS w=0.5u l=1u
kick: off at VGS = -x when running} -305 8 0 1 0.2 0.2 {}
T {MND w=0.15u l=4u
weak: ends the kick once x rises} -432 238 0 0 0.2 0.2 {}
T {MPIE w=0.5u l=0.5u
non-minimum L: leakage} -1315 -140 0 1 0.2 0.2 {}
T {MNIE w=0.3u l=4u
stacked long pair: leakage} -1315 40 0 1 0.2 0.2 {}
T {MNIE2 w=0.3u l=4u
stacked long pair: leakage} -1315 130 0 1 0.2 0.2 {}
T {MPID w=0.3u l=1u
drives C1 after the clamps open} -765 -140 0 0 0.2 0.2 {}
T {MNID w=0.15u l=0.5u
small gate: gate leakage} -765 40 0 0 0.2 0.2 {}
T {MPK1 w=1u l=0.5u
clamp} -665 540 0 0 0.2 0.2 {}
T {MPK2 w=1u l=0.5u
clamp} -165 540 0 0 0.2 0.2 {}
T {MNK1 w=0.15u l=0.5u
clamp, small gate} -1092 238 0 0 0.2 0.2 {}
T {MNK2 w=0.15u l=0.5u
clamp, small gate} -952 238 0 0 0.2 0.2 {}
T {MNK3 w=0.15u l=0.5u
clamp, small gate} 395 180 0 0 0.2 0.2 {}
T {MNK4 w=0.15u l=0.5u
clamp: empties C1} -550 238 0 1 0.2 0.2 {}
N -1520 -340 560 -340 {}
N 560 -340 560 460 {}
N 560 460 -1300 460 {}
N -1520 340 380 340 {}
N -1520 340 -1520 1000 {}
N -1520 1000 -960 1000 {}
N -160 -180 -160 -340 {}
N 260 -180 260 -340 {}
N -1240 -150 -1240 -340 {}
N -780 -150 -780 -340 {}
N -1300 530 -1300 460 {}
N -960 530 -960 460 {}
N -460 530 -460 460 {}
N -680 530 -680 460 {}
N -180 530 -180 460 {}
N 260 230 260 340 {}
N -440 230 -440 340 {}
N -1240 180 -1240 340 {}
N -780 90 -780 340 {}
N -1100 230 -1100 340 {}
N -960 230 -960 340 {}
N 380 230 380 340 {}
N -540 230 -540 340 {}
N -160 220 -160 340 {}
N -1300 930 -1300 1000 {}
N -960 930 -960 1000 {}
N -160 -150 -160 -180 {}
N -300 -60 -300 -90 {}
N 260 -150 260 -180 {}
N 260 200 260 230 {}
N -1300 560 -1300 530 {}
N -1300 900 -1300 930 {}
N -960 560 -960 530 {}
N -960 900 -960 930 {}
N -460 560 -460 530 {}
N -1240 150 -1240 180 {}
N -1240 -120 -1240 -150 {}
N -780 -120 -780 -150 {}
N -780 60 -780 90 {}
N -680 560 -680 530 {}
N -180 560 -180 530 {}
N -1100 200 -1100 230 {}
N -960 200 -960 230 {}
N 380 200 380 230 {}
N -540 200 -540 230 {}
N -440 200 -440 230 {}
N -1520 -30 -1300 -30 {}
N -1300 -120 -1300 150 {}
N -1300 -120 -1280 -120 {}
N -1300 60 -1280 60 {}
N -1300 150 -1280 150 {}
N -1240 -90 -1240 -30 {}
N -1240 -30 -1240 30 {}
N -1240 90 -1240 120 {}
N -1240 -30 -1140 -30 {}
N -1140 -30 -1000 -30 {}
N -1000 -30 -840 -30 {}
N -1140 -30 -1140 200 {}
N -1000 -30 -1000 200 {}
N -840 -120 -840 60 {}
N -840 -120 -820 -120 {}
N -840 60 -820 60 {}
N -780 -90 -780 -30 {}
N -780 -30 -780 30 {}
N -780 -30 -540 -30 {}
N -540 30 -540 60 {}
N -540 60 -540 170 {}
N -540 60 -440 60 {}
N -440 60 -300 60 {}
N -440 60 -440 170 {}
N -300 -90 -300 -150 {}
N -300 -150 -200 -150 {}
N -160 -120 -160 -90 {}
N -300 -30 -300 0 {}
N -300 0 -260 0 {}
N -260 0 -160 0 {}
N -160 -30 -160 0 {}
N -160 0 -160 30 {}
N -260 30 -260 0 {}
N -260 90 -260 120 {}
N -260 120 -160 120 {}
N -160 90 -160 145 {}
N -160 145 -160 160 {}
N -260 120 -380 120 {}
N -380 120 -380 200 {}
N -380 200 -400 200 {}
N -160 145 200 145 {}
N 200 145 200 200 {}
N 200 200 220 200 {}
N 180 115 180 145 {}
N -120 60 -100 60 {}
N -100 60 -100 30 {}
N -100 30 260 30 {}
N 260 -120 260 30 {}
N 260 30 260 85 {}
N 260 85 260 115 {}
N 260 115 260 170 {}
N 260 85 220 85 {}
N 260 115 380 115 {}
N 380 115 380 170 {}
N -1300 590 -1300 620 {}
N -1300 680 -1300 730 {}
N -1300 730 -1300 780 {}
N -1300 730 -1240 730 {}
N -1240 730 -1180 730 {}
N -1240 730 -1240 900 {}
N -1240 900 -1260 900 {}
N -1300 840 -1300 870 {}
N -960 590 -960 730 {}
N -960 730 -960 800 {}
N -960 800 -960 870 {}
N -960 730 -900 730 {}
N -960 800 -1020 800 {}
N -1020 800 -1020 900 {}
N -1020 900 -1000 900 {}
N -460 590 -460 620 {}
N -460 620 -520 620 {}
N -520 620 -520 560 {}
N -520 560 -500 560 {}
N -460 620 -180 620 {}
N -180 620 -60 620 {}
N -180 590 -180 620 {}
N -680 590 -680 700 {}
N -680 700 -60 700 {}
C {devices/iopin.sym} -1520 -340 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -1520 340 0 1 {name=p2 lab=vssa}
C {devices/ipin.sym} -1520 -30 0 0 {name=p3 lab=en}
C {devices/opin.sym} -60 700 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -60 620 0 0 {name=p5 lab=vbpc}
C {devices/opin.sym} -1180 730 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} -900 730 0 0 {name=p7 lab=vbnc}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -150 0 0 {name=MPB l=4.4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -60 0 0 {name=MPBC l=2u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -60 0 0 {name=MPSW l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 60 0 1 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} -160 190 0 0 {name=R1 w=0.5e-6 l=33.6e-6 model=rppd body=vssa spiceprefix=X b=9 m=1 hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -150 0 0 {name=MPA l=4.4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MN1 l=8.75u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 560 0 0 {name=MPC l=4.4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 650 0 0 {name=MPCC l=2u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 810 0 0 {name=MNCC l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -1280 900 0 1 {name=MNC l=16.8u w=8.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -980 560 0 0 {name=MPQ l=4.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 900 0 0 {name=MNCB l=12u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 85 0 1 {name=MNQ l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 560 0 0 {name=MPCB l=24u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} -540 0 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 60 0 0 {name=MNS l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 200 0 1 {name=MND l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -1260 -120 0 0 {name=MPIE l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -1260 60 0 0 {name=MNIE l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -1260 150 0 0 {name=MNIE2 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -120 0 0 {name=MPID l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 60 0 0 {name=MNID l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 560 0 0 {name=MPK1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 560 0 0 {name=MPK2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 200 0 0 {name=MNK1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 200 0 0 {name=MNK2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=MNK3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 200 0 0 {name=MNK4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} -160 -60 0 1 {name=l1 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} -1300 650 0 1 {name=l2 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} -260 60 0 1 {name=l3 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} -1300 810 0 1 {name=l4 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} -1240 60 0 1 {name=l5 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} -160 60 0 0 {name=l6 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 180 85 0 0 {name=l7 lab=vssa text_size_0=0.25}
C {devices/lab_wire.sym} -1240 105 0 1 {name=l8 lab=ie}
C {devices/lab_wire.sym} -1200 -30 0 1 {name=l9 lab=enb}
C {devices/lab_pin.sym} -1100 170 0 1 {name=l10 lab=vbn text_size_0=0.25}
C {devices/lab_pin.sym} -960 170 0 1 {name=l11 lab=vbnc text_size_0=0.25}
C {devices/lab_wire.sym} -700 -30 0 1 {name=l12 lab=end}
C {devices/lab_wire.sym} -500 60 0 1 {name=l13 lab=s}
C {devices/lab_pin.sym} -580 200 0 0 {name=l14 lab=enb text_size_0=0.25}
C {devices/lab_wire.sym} -290 -150 0 1 {name=l15 lab=vbp}
C {devices/lab_pin.sym} -340 -60 0 0 {name=l16 lab=enb text_size_0=0.25}
C {devices/lab_pin.sym} -200 -60 0 0 {name=l17 lab=vbpc text_size_0=0.25}
C {devices/lab_wire.sym} -160 -105 0 1 {name=l18 lab=pb}
C {devices/lab_wire.sym} -230 0 0 1 {name=l19 lab=d2}
C {devices/lab_wire.sym} -100 145 0 1 {name=l20 lab=x}
C {devices/lab_wire.sym} 260 -60 0 1 {name=l21 lab=y}
C {devices/lab_pin.sym} 180 55 0 0 {name=l22 lab=vbpc text_size_0=0.25}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l23 lab=vbp text_size_0=0.25}
C {devices/lab_pin.sym} 340 200 0 0 {name=l24 lab=enb text_size_0=0.25}
C {devices/lab_pin.sym} -1340 560 0 0 {name=l25 lab=vbp text_size_0=0.25}
C {devices/lab_pin.sym} -1340 650 0 0 {name=l26 lab=vbpc text_size_0=0.25}
C {devices/lab_pin.sym} -1340 810 0 0 {name=l27 lab=vbnc text_size_0=0.25}
C {devices/lab_wire.sym} -1300 605 0 1 {name=l28 lab=pc}
C {devices/lab_wire.sym} -1300 855 0 1 {name=l29 lab=nc}
C {devices/lab_pin.sym} -1000 560 0 0 {name=l30 lab=vbp text_size_0=0.25}
C {devices/lab_pin.sym} -720 560 0 0 {name=l31 lab=en text_size_0=0.25}
C {devices/lab_pin.sym} -220 560 0 0 {name=l32 lab=en text_size_0=0.25}
