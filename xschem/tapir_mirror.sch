v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=vbpc}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=vbnc}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=src}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=snk}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=4.4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MP1_70_20 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MP1_30_50 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MP1_70_80 lab=ps}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MP1_70_50 lab=vdda}
T {unit: 141 um2, moderate inversion} 60 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP2 l=2u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l_MP2_70_20 lab=ps}
C {devices/lab_pin.sym} 400 0 0 0 {name=l_MP2_30_50 lab=vbpc}
C {devices/lab_pin.sym} 440 30 0 1 {name=l_MP2_70_80 lab=src}
C {devices/lab_pin.sym} 440 0 0 1 {name=l_MP2_70_50 lab=vdda}
T {wide cascode: low VDSAT} 480 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN2 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l_MN2_70_20 lab=snk}
C {devices/lab_pin.sym} 820 0 0 0 {name=l_MN2_30_50 lab=vbnc}
C {devices/lab_pin.sym} 860 30 0 1 {name=l_MN2_70_80 lab=ns}
C {devices/lab_pin.sym} 860 0 0 1 {name=l_MN2_70_50 lab=vssa}
T {wide cascode: low VDSAT} 900 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MN1 l=16.8u w=8.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l_MN1_70_20 lab=ns}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l_MN1_30_50 lab=vbn}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l_MN1_70_80 lab=vssa}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l_MN1_70_50 lab=vssa}
T {unit: 141 um2, moderate inversion; four 2.1 um fingers for the interleaved rows} 1320 -10 0 0 0.15 0.15 {}
