v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPC l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=src}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=chg_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=node}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {ng=2: shared drain on node} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNC l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=node}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=chg_n}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=src}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vssa}
T {ng=2: shared drain on node} 240 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPD l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=snk}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=dis_p}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=node}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vdda}
T {ng=2: shared drain on node} 540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MND l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=node}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=dis_n}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=snk}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vssa}
T {ng=2: shared drain on node} 840 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNR l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=node}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=rst}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=vssa}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vssa}
T {narrow: small junction, 1 us reset} 1140 45 0 0 0.15 0.15 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=vssa}
C {devices/iopin.sym} -300 -260 0 0 {name=p3 lab=src}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=snk}
C {devices/iopin.sym} -300 -220 0 0 {name=p5 lab=node}
C {devices/ipin.sym} -300 -200 0 0 {name=p6 lab=chg_p}
C {devices/ipin.sym} -300 -180 0 0 {name=p7 lab=chg_n}
C {devices/ipin.sym} -300 -160 0 0 {name=p8 lab=dis_p}
C {devices/ipin.sym} -300 -140 0 0 {name=p9 lab=dis_n}
C {devices/ipin.sym} -300 -120 0 0 {name=p10 lab=rst}
