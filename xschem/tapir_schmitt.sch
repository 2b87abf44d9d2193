v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=1.44u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=pstack}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {W/L 1.9: trip current for regeneration; 4 um2 for VL matching} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=0.59u w=6.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=pstack}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=out}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdda}
T {4 um2: VL matching, Cp limit; short L for loop gain} 240 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=1.63u w=3.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=nstack}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vssa}
T {6.4 um2: VH matching, Cp limit; W/L 2.4 for loop gain} 540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN1 l=2.83u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=nstack}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vssa}
T {W/L 0.46: trip current for regeneration; 3.7 um2 for VH matching} 840 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3 l=2.73u w=3.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=out}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=nstack}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vssa}
T {8.5 um2: VH matching; W/L follows MN1 to hold VH} 1140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP3 l=1.03u w=2.96u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=pstack}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=out}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdda}
T {3 um2: VL matching; W/L follows MP1 to hold VL} 1440 45 0 0 0.15 0.15 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -300 -260 0 0 {name=p3 lab=in}
C {devices/opin.sym} -300 -240 0 0 {name=p4 lab=out}
