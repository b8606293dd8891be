v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dt_latch.sch  -  unit-cell retiming latch} 0 -620 0 0 0.4 0.4 {}
T {Transparent while CLK is low, so the thermometer line, which moves just after the rising edge,
reaches the switches on the falling edge with only this latch's skew.} 0 -580 0 0 0.25 0.25 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=D}
C {ipin.sym} 40 -450 0 0 {name=p2 lab=CLK}
C {opin.sym} 160 -480 0 0 {name=p3 lab=Q}
C {opin.sym} 160 -450 0 0 {name=p4 lab=QB}
C {iopin.sym} 280 -480 0 0 {name=p5 lab=VDDA}
C {iopin.sym} 280 -450 0 0 {name=p6 lab=VSSA}

T {local clock inverter} 60 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x NMOS width, balanced edges} 150 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -300 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 120 -330 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 120 -300 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 120 -270 0 1 {name=l4 lab=clkb}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -180 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum useful width} 150 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -180 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 120 -210 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 120 -180 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 120 -150 0 1 {name=l8 lab=VSSA}

T {input gate, open while CLK low} 400 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -300 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes the low level} 490 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -300 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 460 -330 0 1 {name=l10 lab=D}
C {lab_pin.sym} 460 -300 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 460 -270 0 1 {name=l12 lab=mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -180 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {passes the high level} 490 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -180 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} 460 -210 0 1 {name=l14 lab=D}
C {lab_pin.sym} 460 -180 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 460 -150 0 1 {name=l16 lab=mid}

T {first inverter, makes QB} 740 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -300 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives one driver input} 830 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 -300 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 800 -330 0 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 800 -300 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 800 -270 0 1 {name=l20 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -180 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 830 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 -180 0 0 {name=l21 lab=mid}
C {lab_pin.sym} 800 -210 0 1 {name=l22 lab=QB}
C {lab_pin.sym} 800 -180 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 800 -150 0 1 {name=l24 lab=VSSA}

T {second inverter, makes Q} 1080 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -300 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives driver and keeper} 1170 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -300 0 0 {name=l25 lab=QB}
C {lab_pin.sym} 1140 -330 0 1 {name=l26 lab=VDDA}
C {lab_pin.sym} 1140 -300 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 1140 -270 0 1 {name=l28 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -180 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 1170 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -180 0 0 {name=l29 lab=QB}
C {lab_pin.sym} 1140 -210 0 1 {name=l30 lab=Q}
C {lab_pin.sym} 1140 -180 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 1140 -150 0 1 {name=l32 lab=VSSA}

T {keeper gate, closed while CLK high} 1420 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -300 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, only holds the state} 1510 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 -300 0 0 {name=l33 lab=CLK}
C {lab_pin.sym} 1480 -330 0 1 {name=l34 lab=Q}
C {lab_pin.sym} 1480 -300 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 1480 -270 0 1 {name=l36 lab=mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -180 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, only holds the state} 1510 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 -180 0 0 {name=l37 lab=clkb}
C {lab_pin.sym} 1480 -210 0 1 {name=l38 lab=Q}
C {lab_pin.sym} 1480 -180 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 1480 -150 0 1 {name=l40 lab=mid}
