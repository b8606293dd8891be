v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
dt_cmamp.sch    common-mode sense and error amplifier
------------------------------------------------------------------} -400 -950 0 0 0.4 0.4 {}
T {VCM is a diode node. It drives the loop sinks of the transconductors,
which mirror it, so the amplifier output adds no low-frequency pole.} -400 -830 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -650 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -610 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -300 -570 0 0 {name=p3 lab=VREF}
C {devices/opin.sym} -200 -530 0 0 {name=p4 lab=VCM}
C {devices/ipin.sym} -300 -490 0 0 {name=p5 lab=VBP}
C {devices/iopin.sym} -300 -410 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -300 -370 0 0 {name=p7 lab=VSSA}

T {---- averaging network ----} 50 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 100 -600 0 0 {name=R1 w=0.5e-6 l=368e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -630 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} 100 -570 0 0 {name=l2 lab=SENSE}
T {about 1.1 MOhm, light load on the nodes} 120 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -600 0 0 {name=R2 w=0.5e-6 l=368e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -630 0 0 {name=l3 lab=INN}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l4 lab=SENSE}
T {as R1} 320 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -600 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -630 0 0 {name=l5 lab=SENSE}
C {devices/lab_pin.sym} 500 -570 0 0 {name=l6 lab=INP}
T {0.5 pF, 10x the input gate: no sense pole} 520 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -600 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -630 0 0 {name=l7 lab=SENSE}
C {devices/lab_pin.sym} 700 -570 0 0 {name=l8 lab=INN}
T {as C1, bottom plate on the driven node} 720 -560 0 0 0.2 0.2 {}

T {---- error amplifier ----} 950 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=MT l=8u w=336u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l12 lab=TAIL}
T {30 uA, 60 tail fingers of 5.6u/8u} 1030 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MA l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l13 lab=SENSE}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l14 lab=TAIL}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l16 lab=DUMP}
T {gm/Id about 20 for DC loop gain} 1030 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=MB l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l17 lab=VREF}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l18 lab=TAIL}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l20 lab=VCM}
T {as MA} 1330 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MDA l=4u w=90u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l21 lab=DUMP}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l22 lab=DUMP}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l24 lab=VSSA}
T {balances MDB drain voltage} 1030 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=MDB l=4u w=90u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l25 lab=VCM}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l26 lab=VCM}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l28 lab=VSSA}
T {15 uA at balance, density and length of the loop sinks} 1330 -250 0 0 0.2 0.2 {}
