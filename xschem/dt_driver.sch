v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dt_driver.sch  -  low-crossing switch driver} 0 -620 0 0 0.4 0.4 {}
T {Cross-coupled NOR pair. A gate may rise only after the other gate has fallen, and it rises
through a long-channel pull-up, so both PMOS switches are on through every transition.} 0 -580 0 0 0.25 0.25 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=Q}
C {ipin.sym} 40 -450 0 0 {name=p2 lab=QB}
C {opin.sym} 160 -480 0 0 {name=p3 lab=SWP}
C {opin.sym} 160 -450 0 0 {name=p4 lab=SWN}
C {iopin.sym} 280 -480 0 0 {name=p5 lab=VDDA}
C {iopin.sym} 280 -450 0 0 {name=p6 lab=VSSA}

T {SWP = NOR(Q, SWN)} 60 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel, slow rise} 150 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -300 0 0 {name=l1 lab=Q}
C {lab_pin.sym} 120 -330 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 120 -300 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 120 -270 0 1 {name=l4 lab=pullp}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -180 0 0 {name=M2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {waits for SWN low} 150 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -180 0 0 {name=l5 lab=SWN}
C {lab_pin.sym} 120 -210 0 1 {name=l6 lab=pullp}
C {lab_pin.sym} 120 -180 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 120 -150 0 1 {name=l8 lab=SWP}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -180 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast fall, 2x a unit NMOS} 450 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -180 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 420 -210 0 1 {name=l10 lab=SWP}
C {lab_pin.sym} 420 -180 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 420 -150 0 1 {name=l12 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds SWP low} 450 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -60 0 0 {name=l13 lab=SWN}
C {lab_pin.sym} 420 -90 0 1 {name=l14 lab=SWP}
C {lab_pin.sym} 420 -60 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 420 -30 0 1 {name=l16 lab=VSSA}

T {SWN = NOR(QB, SWP)} 760 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel, slow rise} 850 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -300 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 820 -330 0 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 820 -300 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 820 -270 0 1 {name=l20 lab=pulln}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=M6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {waits for SWP low} 850 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -180 0 0 {name=l21 lab=SWP}
C {lab_pin.sym} 820 -210 0 1 {name=l22 lab=pulln}
C {lab_pin.sym} 820 -180 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 820 -150 0 1 {name=l24 lab=SWN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -180 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast fall, 2x a unit NMOS} 1150 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -180 0 0 {name=l25 lab=QB}
C {lab_pin.sym} 1120 -210 0 1 {name=l26 lab=SWN}
C {lab_pin.sym} 1120 -180 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 1120 -150 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -60 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds SWN low} 1150 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -60 0 0 {name=l29 lab=SWP}
C {lab_pin.sym} 1120 -90 0 1 {name=l30 lab=SWN}
C {lab_pin.sym} 1120 -60 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 1120 -30 0 1 {name=l32 lab=VSSA}
