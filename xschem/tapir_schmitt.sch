v {xschem version=3.4.6 file_version=1.2
* Written by xschem/draw.py; edit that script, not this file
}
G {}
K {}
V {}
S {}
E {}
T {MP1 w=2.8u l=1.44u
W/L 1.9: trip current for regeneration;
4 um2 for VL matching} -80 -170 0 1 0.2 0.2 {}
T {MP2 w=6.85u l=0.59u
4 um2: VL matching, Cp limit;
short L for loop gain} -80 -80 0 1 0.2 0.2 {}
T {MN2 w=3.95u l=1.63u
6.4 um2: VH matching, Cp limit;
W/L 2.4 for loop gain} -80 40 0 1 0.2 0.2 {}
T {MN1 w=1.3u l=2.83u
W/L 0.46: trip current for regeneration;
3.7 um2 for VH matching} -80 130 0 1 0.2 0.2 {}
T {MN3 w=3.1u l=2.73u
8.5 um2: VH matching;
W/L follows MN1 to hold VH} 230 65 0 0 0.2 0.2 {}
T {MP3 w=2.96u l=1.03u
3 um2: VL matching;
W/L follows MP1 to hold VL} 230 -105 0 0 0.2 0.2 {}
N -340 -220 20 -220 {}
N 20 -220 20 -180 {}
N 20 -180 20 -150 {}
N -340 220 20 220 {}
N 20 220 20 180 {}
N 20 180 20 150 {}
N 20 -120 20 -105 {}
N 20 -105 20 -90 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 90 20 105 {}
N 20 105 20 120 {}
N 20 -105 180 -105 {}
N 180 -105 180 -105 {}
N 20 105 180 105 {}
N 180 105 180 105 {}
N -340 0 -60 0 {}
N -60 -150 -60 0 {}
N -60 0 -60 150 {}
N -60 -150 -20 -150 {}
N -60 -60 -20 -60 {}
N -60 60 -20 60 {}
N -60 150 -20 150 {}
N 20 0 100 0 {}
N 100 0 440 0 {}
N 140 -75 100 -75 {}
N 100 -75 100 0 {}
N 100 0 100 75 {}
N 100 75 140 75 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 l=1.44u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP2 l=0.59u w=6.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN2 l=1.63u w=3.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN1 l=2.83u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 75 0 0 {name=MN3 l=2.73u w=3.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -75 0 0 {name=MP3 l=1.03u w=2.96u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {devices/iopin.sym} -340 -220 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -340 220 0 1 {name=p2 lab=vssa}
C {devices/ipin.sym} -340 0 0 0 {name=p3 lab=in}
C {devices/opin.sym} 440 0 0 0 {name=p4 lab=out}
C {devices/lab_wire.sym} 50 -105 0 1 {name=l1 lab=pstack}
C {devices/lab_wire.sym} 50 105 0 1 {name=l2 lab=nstack}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l3 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 180 -75 0 1 {name=l5 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 180 75 0 1 {name=l6 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 180 -45 0 1 {name=l7 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 180 45 0 1 {name=l8 lab=vdda text_size_0=0.25}
