v {xschem version=3.4.6 file_version=1.2
* Written by xschem/draw.py; edit that script, not this file
}
G {}
K {}
V {}
S {}
E {}
T {MPC w=2u l=0.13u ng=2
ng=2: shared drain on node} 0 -205 0 1 0.2 0.2 {}
T {MNC w=1.2u l=0.13u ng=2
ng=2: shared drain on node} 180 -205 0 0 0.2 0.2 {}
T {MPD w=2u l=0.13u ng=2
ng=2: shared drain on node} 0 175 0 1 0.2 0.2 {}
T {MND w=1.2u l=0.13u ng=2
ng=2: shared drain on node} 180 175 0 0 0.2 0.2 {}
T {MNR w=0.3u l=0.2u
narrow: small junction, 1 us reset} 440 50 0 0 0.2 0.2 {}
N -160 -160 20 -160 {}
N 20 -160 120 -160 {}
N 20 -100 70 -100 {}
N 70 -100 120 -100 {}
N -160 160 20 160 {}
N 20 160 120 160 {}
N 20 100 70 100 {}
N 70 100 120 100 {}
N 70 -100 70 0 {}
N 70 0 70 100 {}
N 70 0 420 0 {}
N 420 0 560 0 {}
N 420 0 420 40 {}
N 420 70 420 100 {}
N 420 100 420 240 {}
N 420 240 -160 240 {}
N -20 -130 -70 -130 {}
N 160 -130 210 -130 {}
N -20 130 -70 130 {}
N 160 130 210 130 {}
N 380 70 330 70 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -130 0 0 {name=MPC l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -130 2 0 {name=MNC l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 130 2 1 {name=MPD l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 130 0 1 {name=MND l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 70 0 0 {name=MNR l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {devices/iopin.sym} -160 -240 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -160 240 0 1 {name=p2 lab=vssa}
C {devices/iopin.sym} -160 -160 0 1 {name=p3 lab=src}
C {devices/iopin.sym} -160 160 0 1 {name=p4 lab=snk}
C {devices/iopin.sym} 560 0 0 0 {name=p5 lab=node}
C {devices/ipin.sym} -70 -130 0 0 {name=p6 lab=chg_p}
C {devices/ipin.sym} 210 -130 2 0 {name=p7 lab=chg_n}
C {devices/ipin.sym} -70 130 0 0 {name=p8 lab=dis_p}
C {devices/ipin.sym} 210 130 2 0 {name=p9 lab=dis_n}
C {devices/ipin.sym} 330 70 0 0 {name=p10 lab=rst}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l2 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 120 130 0 0 {name=l4 lab=vssa text_size_0=0.25}
