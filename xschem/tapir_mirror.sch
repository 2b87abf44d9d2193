v {xschem version=3.4.6 file_version=1.2
* Written by xschem/draw.py; edit that script, not this file
}
G {}
K {}
V {}
S {}
E {}
T {MP1 w=32u l=4.4u ng=4
unit: 141 um2, moderate inversion} 80 -208 0 0 0.2 0.2 {}
T {MP2 w=32u l=2u ng=2
wide cascode: low VDSAT} 80 -118 0 0 0.2 0.2 {}
T {MN2 w=16u l=2u ng=2
wide cascode: low VDSAT} 80 94 0 0 0.2 0.2 {}
T {MN1 w=8.4u l=16.8u ng=4
unit: 141 um2, moderate inversion; four 2.1 um fingers for the interleaved rows} 80 184 0 0 0.2 0.2 {}
N -180 -260 20 -260 {}
N 20 -260 60 -260 {}
N 20 -260 20 -220 {}
N 20 -220 20 -190 {}
N 20 -160 20 -130 {}
N 20 -100 60 -100 {}
N 60 -100 60 -260 {}
N 20 -70 20 -40 {}
N 20 -40 280 -40 {}
N -180 260 20 260 {}
N 20 260 60 260 {}
N 20 260 20 220 {}
N 20 220 20 190 {}
N 20 160 20 130 {}
N 20 100 60 100 {}
N 60 100 60 260 {}
N 20 70 20 40 {}
N 20 40 280 40 {}
N -180 -190 -20 -190 {}
N -180 -100 -20 -100 {}
N -180 100 -20 100 {}
N -180 190 -20 190 {}
C {devices/iopin.sym} -180 -260 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -180 260 0 1 {name=p2 lab=vssa}
C {devices/ipin.sym} -180 -190 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -180 -100 0 0 {name=p4 lab=vbpc}
C {devices/ipin.sym} -180 190 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -180 100 0 0 {name=p6 lab=vbnc}
C {devices/opin.sym} 280 -40 0 0 {name=p7 lab=src}
C {devices/opin.sym} 280 40 0 0 {name=p8 lab=snk}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -190 0 0 {name=MP1 l=4.4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP2 l=2u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN2 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=MN1 l=16.8u w=8.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {devices/lab_wire.sym} 20 -145 0 1 {name=l1 lab=ps}
C {devices/lab_wire.sym} 20 145 0 1 {name=l2 lab=ns}
