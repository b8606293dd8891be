v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dt_bias.sch  -  IREF mirror, cell cascode bias, common-mode references} 0 -660 0 0 0.4 0.4 {}
T {The unit current is IREF. VCMX and VCMO are one unit current in rppd, so they follow the DAC
levels over the resistor corner and stay flat over temperature. VCMX sits at 0.236 V so that
the x sinks stay saturated at ff, 125 C.} 0 -620 0 0 0.25 0.25 {}
C {iopin.sym} 40 -540 0 0 {name=p1 lab=IREF}
C {opin.sym} 160 -540 0 0 {name=p2 lab=VBP}
C {opin.sym} 160 -510 0 0 {name=p3 lab=VBC}
C {opin.sym} 160 -480 0 0 {name=p4 lab=VCMX}
C {opin.sym} 160 -450 0 0 {name=p5 lab=VCMO}
C {iopin.sym} 300 -540 0 0 {name=p6 lab=VDDA}
C {iopin.sym} 300 -510 0 0 {name=p7 lab=VSSA}

T {IREF input and sinks} 60 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input device, 0.25 V overdrive at 10 uA} 150 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -300 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 120 -330 0 1 {name=l2 lab=foot1}
C {lab_pin.sym} 120 -300 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 120 -270 0 1 {name=l4 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=M9 l=4u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {self-cascode, 6x M1: holds M1 at the drain voltage of M2 and M3} -330 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 -300 0 0 {name=l41 lab=IREF}
C {lab_pin.sym} -180 -330 0 1 {name=l42 lab=IREF}
C {lab_pin.sym} -180 -300 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} -180 -270 0 1 {name=l44 lab=foot1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -180 0 0 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:1, feeds the VBP replica} 150 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -180 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} 120 -210 0 1 {name=l6 lab=foot2}
C {lab_pin.sym} 120 -180 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 120 -150 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:1, feeds the VBC diode} 150 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -60 0 0 {name=l9 lab=IREF}
C {lab_pin.sym} 120 -90 0 1 {name=l10 lab=foot3}
C {lab_pin.sym} 120 -60 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 120 -30 0 1 {name=l12 lab=VSSA}

T {replica of the cell source} 460 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M4 l=6.4u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equal to the cell source, ratio 1} 550 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -300 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 520 -330 0 1 {name=l14 lab=VDDA}
C {lab_pin.sym} 520 -300 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 520 -270 0 1 {name=l16 lab=replica}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -180 0 0 {name=M5 l=0.4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equal to the cell cascode, so both sources see one drain voltage} 550 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -180 0 0 {name=l17 lab=VBC}
C {lab_pin.sym} 520 -210 0 1 {name=l18 lab=replica}
C {lab_pin.sym} 520 -180 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 520 -150 0 1 {name=l20 lab=VBP}

T {cascode gate} 460 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 20 0 0 {name=M6 l=1.3u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {splits the stack, about 40 mV margin for source and cascode at ss_hot and ss_cold} 550 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 20 0 0 {name=l21 lab=VBC}
C {lab_pin.sym} 520 -10 0 1 {name=l22 lab=VDDA}
C {lab_pin.sym} 520 20 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 520 50 0 1 {name=l24 lab=VBC}

T {common-mode references} 1000 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=M7 l=6.4u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit current} 1090 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -300 0 0 {name=l25 lab=VBP}
C {lab_pin.sym} 1060 -330 0 1 {name=l26 lab=VDDA}
C {lab_pin.sym} 1060 -300 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 1060 -270 0 1 {name=l28 lab=reference}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -180 0 0 {name=M8 l=0.4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same cascode as the cells} 1090 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -180 0 0 {name=l29 lab=VBC}
C {lab_pin.sym} 1060 -210 0 1 {name=l30 lab=reference}
C {lab_pin.sym} 1060 -180 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 1060 -150 0 1 {name=l32 lab=VCMO}
C {sg13g2_pr/rppd.sym} 1060 -60 0 0 {name=R1 w=0.5e-6 l=6.5e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
T {3.4 kOhm, VCMO - VCMX = 0.034 V} 1080 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -90 0 1 {name=l33 lab=VCMO}
C {lab_pin.sym} 1060 -30 0 1 {name=l34 lab=VCMX}
C {sg13g2_pr/rppd.sym} 1060 60 0 0 {name=R2 w=0.5e-6 l=45.5e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
T {23.7 kOhm, VCMX = 0.236 V} 1080 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 30 0 1 {name=l35 lab=VCMX}
C {lab_pin.sym} 1060 90 0 1 {name=l36 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1300 -60 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF, filters resistor noise on VCMO} 1320 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -90 0 1 {name=l37 lab=VCMO}
C {lab_pin.sym} 1300 -30 0 1 {name=l38 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1300 60 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF, filters resistor noise on VCMX} 1320 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 30 0 1 {name=l39 lab=VCMX}
C {lab_pin.sym} 1300 90 0 1 {name=l40 lab=VSSA}

C {sg13g2_pr/sg13_lv_nmos.sym} -200 -180 0 0 {name=M10 l=4u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M9, so M2 sees the drain voltage of M1} -330 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 -180 0 0 {name=l45 lab=IREF}
C {lab_pin.sym} -180 -210 0 1 {name=l46 lab=VBP}
C {lab_pin.sym} -180 -180 0 1 {name=l47 lab=VSSA}
C {lab_pin.sym} -180 -150 0 1 {name=l48 lab=foot2}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -60 0 0 {name=M11 l=4u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M9, so M3 sees the drain voltage of M1} -330 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 -60 0 0 {name=l49 lab=IREF}
C {lab_pin.sym} -180 -90 0 1 {name=l50 lab=VBC}
C {lab_pin.sym} -180 -60 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} -180 -30 0 1 {name=l52 lab=foot3}
