v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dt_source.sch  -  cascoded unit current source and switches} 0 -620 0 0 0.4 0.4 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=VBP}
C {ipin.sym} 40 -450 0 0 {name=p2 lab=VBC}
C {ipin.sym} 40 -420 0 0 {name=p3 lab=SWP}
C {ipin.sym} 40 -390 0 0 {name=p4 lab=SWN}
C {iopin.sym} 200 -480 0 0 {name=p5 lab=OUTP}
C {iopin.sym} 200 -450 0 0 {name=p6 lab=OUTN}
C {iopin.sym} 200 -420 0 0 {name=p7 lab=VDDA}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M1 l=6.4u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 uA at 0.25 V overdrive; 179 um2 gives sigma(I)/I of 0.17% at -40 C} 150 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -300 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 120 -330 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 120 -300 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 120 -270 0 1 {name=l4 lab=drain}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -180 0 0 {name=M2 l=0.4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode, saturated at 0.15 V at ss_cold} 150 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -180 0 0 {name=l5 lab=VBC}
C {lab_pin.sym} 120 -210 0 1 {name=l6 lab=drain}
C {lab_pin.sym} 120 -180 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 120 -150 0 1 {name=l8 lab=common}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -60 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide, holds the common node under 0.71 V} 0 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 -60 0 0 {name=l9 lab=SWP}
C {lab_pin.sym} 80 -90 0 1 {name=l10 lab=common}
C {lab_pin.sym} 80 -60 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 80 -30 0 1 {name=l12 lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M3} 340 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -60 0 0 {name=l13 lab=SWN}
C {lab_pin.sym} 320 -90 0 1 {name=l14 lab=common}
C {lab_pin.sym} 320 -60 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 320 -30 0 1 {name=l16 lab=OUTN}
