v {xschem version=3.4.6 file_version=1.2
* Written by xschem/draw.py; edit that script, not this file
}
G {}
K {}
V {}
S {}
E {}
T {MPRUN w=0.5u l=0.2u
L=0.2u: leakage} 128 364 0 0 0.2 0.2 {}
T {MNRUN w=0.3u l=0.2u
L=0.2u: leakage} 128 642 0 0 0.2 0.2 {}
T {MPIN w=0.3u l=0.2u
small: only load on the Schmitt output} -50 -200 0 1 0.2 0.2 {}
T {MNIN w=0.2u l=0.2u
small: only load on the Schmitt output} -50 180 0 1 0.2 0.2 {}
T {MPPH w=0.5u l=0.2u
L=0.2u: leakage} 188 -236 0 0 0.2 0.2 {}
T {MNPH w=0.3u l=0.2u
L=0.2u: leakage} 188 212 0 0 0.2 0.2 {}
T {MPDL1 w=0.3u l=1.6u
long L: gap delay} 448 -236 0 0 0.2 0.2 {}
T {MNDL1 w=0.2u l=1.6u
long L: gap delay} 448 212 0 0 0.2 0.2 {}
T {MPDL2 w=0.3u l=1.6u
long L: gap delay} 608 -236 0 0 0.2 0.2 {}
T {MNDL2 w=0.2u l=1.6u
long L: gap delay} 608 212 0 0 0.2 0.2 {}
T {MPDL3 w=0.3u l=1.6u
long L: gap delay} 768 -236 0 0 0.2 0.2 {}
T {MNDL3 w=0.2u l=1.6u
long L: gap delay} 768 212 0 0 0.2 0.2 {}
T {MPDL4 w=0.3u l=1.6u
long L: gap delay} 928 -236 0 0 0.2 0.2 {}
T {MNDL4 w=0.2u l=1.6u
long L: gap delay} 928 212 0 0 0.2 0.2 {}
T {MPCA w=0.5u l=0.2u
fast off edge} 1488 -236 0 0 0.2 0.2 {}
T {MPCB w=0.5u l=0.2u
fast off edge} 1128 -236 0 0 0.2 0.2 {}
T {MPCC w=0.5u l=0.2u
fast off edge} 1298 -236 0 0 0.2 0.2 {}
T {MNCA w=0.6u l=0.2u
three in series} 1175 -20 0 0 0.2 0.2 {}
T {MNCB w=0.6u l=0.2u
three in series} 1175 70 0 0 0.2 0.2 {}
T {MNCC w=0.6u l=0.2u
three in series} 1175 160 0 0 0.2 0.2 {}
T {MPCHN w=0.6u l=0.2u
drives switch gate} 1688 -236 0 0 0.2 0.2 {}
T {MNCHN w=0.3u l=0.2u
drives switch gate} 1688 212 0 0 0.2 0.2 {}
T {MPDA w=1.2u l=0.2u
three in series} 1990 -250 0 0 0.2 0.2 {}
T {MPDB w=1.2u l=0.2u
three in series} 1990 -160 0 0 0.2 0.2 {}
T {MPDC w=1.2u l=0.2u
three in series} 1990 -70 0 0 0.2 0.2 {}
T {MNDA w=0.3u l=0.2u
fast off edge} 2138 212 0 0 0.2 0.2 {}
T {MNDB w=0.3u l=0.2u
fast off edge} 1948 212 0 0 0.2 0.2 {}
T {MNDC w=0.3u l=0.2u
fast off edge} 2308 212 0 0 0.2 0.2 {}
T {MPDSP w=0.6u l=0.2u
drives switch gate} 2448 -236 0 0 0.2 0.2 {}
T {MNDSP w=0.3u l=0.2u
drives switch gate} 2448 212 0 0 0.2 0.2 {}
T {MPOA w=0.5u l=0.2u
L=0.2u: leakage} 178 -666 0 0 0.2 0.2 {}
T {MPOB w=0.5u l=0.2u
L=0.2u: leakage} 328 -666 0 0 0.2 0.2 {}
T {MNOA w=0.6u l=0.2u
two in series} 220 -470 0 0 0.2 0.2 {}
T {MNOB w=0.6u l=0.2u
two in series} 220 -380 0 0 0.2 0.2 {}
T {MPOUT w=1u l=0.2u
drives the logic input} 488 -666 0 0 0.2 0.2 {}
T {MNOUT w=0.5u l=0.2u
drives the logic input} 488 -378 0 0 0.2 0.2 {}
N 120 430 120 400 {}
N 120 600 120 630 {}
N 20 -170 20 -200 {}
N 20 170 20 200 {}
N 180 -170 180 -200 {}
N 180 170 180 200 {}
N 1480 -170 1480 -200 {}
N 1120 -170 1120 -200 {}
N 1290 -170 1290 -200 {}
N 1120 180 1120 210 {}
N 1680 -170 1680 -200 {}
N 1680 170 1680 200 {}
N 1940 -230 1940 -260 {}
N 2130 170 2130 200 {}
N 1940 170 1940 200 {}
N 2300 170 2300 200 {}
N 2440 -170 2440 -200 {}
N 2440 170 2440 200 {}
N 170 -600 170 -630 {}
N 320 -600 320 -630 {}
N 170 -360 170 -330 {}
N 480 -600 480 -630 {}
N 480 -420 480 -390 {}
N 440 -170 440 -200 {}
N 440 170 440 200 {}
N 600 -170 600 -200 {}
N 600 170 600 200 {}
N 760 -170 760 -200 {}
N 760 170 760 200 {}
N 920 -170 920 -200 {}
N 920 170 920 200 {}
N 80 430 60 430 {}
N 60 430 60 600 {}
N 60 600 80 600 {}
N -140 515 60 515 {}
N 120 460 120 570 {}
N 120 515 220 515 {}
N -20 -170 -40 -170 {}
N -40 -170 -40 170 {}
N -40 170 -20 170 {}
N -140 0 -40 0 {}
N 20 -140 20 140 {}
N 140 -170 120 -170 {}
N 120 -170 120 170 {}
N 120 170 140 170 {}
N 20 0 70 0 {}
N 70 0 120 0 {}
N 180 -140 180 140 {}
N 180 0 320 0 {}
N 320 0 380 0 {}
N 320 -290 320 0 {}
N 320 0 320 270 {}
N 400 -170 380 -170 {}
N 380 -170 380 170 {}
N 380 170 400 170 {}
N 440 -140 440 140 {}
N 440 0 540 0 {}
N 560 -170 540 -170 {}
N 540 -170 540 170 {}
N 540 170 560 170 {}
N 600 -140 600 140 {}
N 600 0 700 0 {}
N 720 -170 700 -170 {}
N 700 -170 700 170 {}
N 700 170 720 170 {}
N 760 -140 760 140 {}
N 760 0 860 0 {}
N 880 -170 860 -170 {}
N 860 -170 860 170 {}
N 860 170 880 170 {}
N 920 -140 920 140 {}
N 920 0 1080 0 {}
N 1080 0 1080 -170 {}
N 1080 -170 1080 -250 {}
N 1080 -250 1840 -250 {}
N 1840 -250 1840 -50 {}
N 1840 -50 1840 170 {}
N 1840 170 1900 170 {}
N 1840 -50 1900 -50 {}
N 320 -290 1440 -290 {}
N 1440 -290 1900 -290 {}
N 1900 -290 1900 -230 {}
N 1440 -290 1440 -170 {}
N 320 270 1060 270 {}
N 1060 270 2090 270 {}
N 2090 270 2090 170 {}
N 1060 270 1060 180 {}
N 1060 180 1080 180 {}
N 1120 30 1120 60 {}
N 1120 120 1120 150 {}
N 1120 -140 1120 -100 {}
N 1120 -100 1120 -30 {}
N 1290 -140 1290 -100 {}
N 1480 -140 1480 -100 {}
N 1120 -100 1290 -100 {}
N 1290 -100 1480 -100 {}
N 1480 -100 1510 -100 {}
N 1510 -100 1620 -100 {}
N 1510 -100 1510 -150 {}
N 1640 -170 1620 -170 {}
N 1620 -170 1620 170 {}
N 1620 170 1640 170 {}
N 1680 -140 1680 140 {}
N 1680 0 1740 0 {}
N 1940 -200 1940 -170 {}
N 1940 -110 1940 -80 {}
N 1940 -20 1940 110 {}
N 1940 110 1940 140 {}
N 2130 140 2130 110 {}
N 2300 140 2300 110 {}
N 1940 110 2130 110 {}
N 2130 110 2220 110 {}
N 2220 110 2300 110 {}
N 2300 110 2380 110 {}
N 2220 110 2220 40 {}
N 2400 -170 2380 -170 {}
N 2380 -170 2380 170 {}
N 2380 170 2400 170 {}
N 2440 -140 2440 140 {}
N 2440 0 2500 0 {}
N 70 0 70 -450 {}
N 70 -450 70 -600 {}
N 70 -600 130 -600 {}
N 70 -450 130 -450 {}
N 170 -420 170 -390 {}
N 170 -570 170 -530 {}
N 170 -530 170 -480 {}
N 320 -570 320 -530 {}
N 170 -530 320 -530 {}
N 320 -530 420 -530 {}
N 440 -600 420 -600 {}
N 420 -600 420 -420 {}
N 420 -420 440 -420 {}
N 480 -570 480 -450 {}
N 480 -510 560 -510 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 430 0 0 {name=MPRUN l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=MNRUN l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -170 0 0 {name=MPIN l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=MNIN l=0.2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -170 0 0 {name=MPPH l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 170 0 0 {name=MNPH l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -170 0 0 {name=MPDL1 l=1.6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 170 0 0 {name=MNDL1 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -170 0 0 {name=MPDL2 l=1.6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 170 0 0 {name=MNDL2 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -170 0 0 {name=MPDL3 l=1.6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 170 0 0 {name=MNDL3 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -170 0 0 {name=MPDL4 l=1.6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 170 0 0 {name=MNDL4 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -170 0 0 {name=MPCA l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -170 0 0 {name=MPCB l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 -170 0 0 {name=MPCC l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNCA l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 90 0 0 {name=MNCB l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 180 0 0 {name=MNCC l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -170 0 0 {name=MPCHN l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 170 0 0 {name=MNCHN l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -230 0 0 {name=MPDA l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -140 0 0 {name=MPDB l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -50 0 0 {name=MPDC l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 2110 170 0 0 {name=MNDA l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 170 0 0 {name=MNDB l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 170 0 0 {name=MNDC l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -170 0 0 {name=MPDSP l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 170 0 0 {name=MNDSP l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -600 0 0 {name=MPOA l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MPOB l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -450 0 0 {name=MNOA l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -360 0 0 {name=MNOB l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -600 0 0 {name=MPOUT l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -420 0 0 {name=MNOUT l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {devices/iopin.sym} -160 -720 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -160 720 0 1 {name=p2 lab=vssa}
C {devices/ipin.sym} -140 0 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -140 515 0 0 {name=p4 lab=run}
C {devices/opin.sym} 1510 -150 0 0 {name=p5 lab=chg_p}
C {devices/opin.sym} 1740 0 0 0 {name=p6 lab=chg_n}
C {devices/opin.sym} 2500 0 0 0 {name=p7 lab=dis_p}
C {devices/opin.sym} 2220 40 0 0 {name=p8 lab=dis_n}
C {devices/opin.sym} 220 515 0 0 {name=p9 lab=rst}
C {devices/opin.sym} 560 -510 0 0 {name=p10 lab=out}
C {devices/lab_pin.sym} 120 400 0 1 {name=l1 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 120 630 0 1 {name=l2 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l3 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 180 -200 0 1 {name=l5 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 180 200 0 1 {name=l6 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 1480 -200 0 1 {name=l7 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l8 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 1290 -200 0 1 {name=l9 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 1120 210 0 1 {name=l10 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 1680 -200 0 1 {name=l11 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 1680 200 0 1 {name=l12 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 1940 -260 0 1 {name=l13 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 2130 200 0 1 {name=l14 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l15 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 2300 200 0 1 {name=l16 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 2440 -200 0 1 {name=l17 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 2440 200 0 1 {name=l18 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 170 -630 0 1 {name=l19 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l20 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 170 -330 0 1 {name=l21 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 480 -630 0 1 {name=l22 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 480 -390 0 1 {name=l23 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l24 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 440 200 0 1 {name=l25 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 600 -200 0 1 {name=l26 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 600 200 0 1 {name=l27 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 760 -200 0 1 {name=l28 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 760 200 0 1 {name=l29 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l30 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 920 200 0 1 {name=l31 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l32 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l33 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 170 -450 0 1 {name=l34 lab=vssa text_size_0=0.25}
C {devices/lab_pin.sym} 1940 -140 0 1 {name=l35 lab=vdda text_size_0=0.25}
C {devices/lab_pin.sym} 1940 -50 0 1 {name=l36 lab=vdda text_size_0=0.25}
C {devices/lab_wire.sym} 70 -300 0 1 {name=l37 lab=in_b}
C {devices/lab_wire.sym} 220 0 0 1 {name=l38 lab=phase}
C {devices/lab_wire.sym} 450 0 0 1 {name=l39 lab=delay1}
C {devices/lab_wire.sym} 610 0 0 1 {name=l40 lab=delay2}
C {devices/lab_wire.sym} 770 0 0 1 {name=l41 lab=delay3}
C {devices/lab_wire.sym} 930 0 0 1 {name=l42 lab=phase_delayed}
C {devices/lab_pin.sym} 1250 -170 0 0 {name=l43 lab=run text_size_0=0.25}
C {devices/lab_pin.sym} 1080 90 0 0 {name=l44 lab=run text_size_0=0.25}
C {devices/lab_wire.sym} 1120 45 0 1 {name=l45 lab=charge_stack1}
C {devices/lab_wire.sym} 1120 135 0 1 {name=l46 lab=charge_stack2}
C {devices/lab_pin.sym} 1900 -140 0 0 {name=l47 lab=rst text_size_0=0.25}
C {devices/lab_pin.sym} 2260 170 0 0 {name=l48 lab=rst text_size_0=0.25}
C {devices/lab_wire.sym} 1940 -185 0 1 {name=l49 lab=discharge_stack1}
C {devices/lab_wire.sym} 1940 -95 0 1 {name=l50 lab=discharge_stack2}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l51 lab=run text_size_0=0.25}
C {devices/lab_pin.sym} 130 -360 0 0 {name=l52 lab=run text_size_0=0.25}
C {devices/lab_wire.sym} 170 -405 0 1 {name=l53 lab=output_stack}
C {devices/lab_wire.sym} 350 -530 0 1 {name=l54 lab=out_b}
