v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
dt_gmcore.sch    constant-gm bias core with start-up
------------------------------------------------------------------} -400 -1100 0 0 0.4 0.4 {}
T {RC uses the rppd width of the degeneration resistors, so every
transconductor tracks 1/R. MP3 and MN3 copy the tail current into VBN,
so the fixed sinks follow the tails rather than the core mirror.} -400 -1000 0 0 0.3 0.3 {}
C {devices/opin.sym} -200 -750 0 0 {name=p1 lab=VBP}
C {devices/opin.sym} -200 -710 0 0 {name=p2 lab=VBN}
C {devices/iopin.sym} -300 -630 0 0 {name=p3 lab=VDDA}
C {devices/iopin.sym} -300 -590 0 0 {name=p4 lab=VSSA}

T {---- beta multiplier ----} 50 -920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -700 0 0 {name=MP1 l=8u w=896u ng=160 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -700 0 0 {name=l1 lab=VBP}
C {devices/lab_pin.sym} 120 -730 0 1 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} 120 -700 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 120 -670 0 1 {name=l4 lab=VBP}
T {80 uA, 0.5 uA per 5.6u/8u finger as every tail; 8x the branch of MP2 so that VBP charges the tail gates at start-up} 130 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -850 0 0 {name=RC w=0.5e-6 l=19.1e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -880 0 0 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 400 -820 0 0 {name=l6 lab=SRC}
T {9.9k sets 10 uA in MP2 at tt} 420 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=MP2 l=8u w=112u ng=20 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l7 lab=VBP}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l8 lab=SRC}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l9 lab=SRC}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l10 lab=NC}
T {K = 4: a quarter of the current density of MP1} 430 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -700 0 0 {name=MP3 l=8u w=448u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l11 lab=VBP}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l12 lab=VDDA}
C {devices/lab_pin.sym} 720 -700 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l14 lab=VBN}
T {40 uA into the sink reference, tail density} 730 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -450 0 0 {name=MN1 l=8u w=384u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l15 lab=NC}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l16 lab=VBP}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l17 lab=VSSA}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l18 lab=VSSA}
T {core mirror, 8x MN2 for the MP1 branch, long so that its drain at VBP copies MN2} 130 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -450 0 0 {name=MN2 l=8u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l19 lab=NC}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l20 lab=NC}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l21 lab=VSSA}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l22 lab=VSSA}
T {as MN1} 430 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -450 0 0 {name=MN3 l=8u w=480u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l23 lab=VBN}
C {devices/lab_pin.sym} 720 -480 0 1 {name=l24 lab=VBN}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l25 lab=VSSA}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l26 lab=VSSA}
T {sink reference, 0.5 uA per 6u/8u finger as every fixed sink; 40 uA charges the sink gates at start-up} 730 -400 0 0 0.2 0.2 {}

T {---- start-up ----} 950 -920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=MS2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l28 lab=VDDA}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l30 lab=START}
T {weak pull-up, 0.3 uA} 1030 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -450 0 0 {name=MS1 l=8u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l31 lab=NC}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l32 lab=START}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l33 lab=VSSA}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l34 lab=VSSA}
T {half of MN2, overrides MS2 once the core conducts} 1030 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -450 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -450 0 0 {name=l35 lab=START}
C {devices/lab_pin.sym} 1320 -480 0 1 {name=l36 lab=VBP}
C {devices/lab_pin.sym} 1320 -420 0 1 {name=l37 lab=VSSA}
C {devices/lab_pin.sym} 1320 -450 0 1 {name=l38 lab=VSSA}
T {pulls VBP down while the core is off} 1330 -400 0 0 0.2 0.2 {}

T {---- bias decoupling ----} 1250 -920 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -750 0 0 {name=CP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -780 0 0 {name=l39 lab=VBP}
C {devices/lab_pin.sym} 1300 -720 0 0 {name=l40 lab=VDDA}
T {0.6 pF, holds VBP to the supply} 1320 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -450 0 0 {name=CN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -480 0 0 {name=l41 lab=VBN}
C {devices/lab_pin.sym} 1500 -420 0 0 {name=l42 lab=VSSA}
T {0.6 pF, holds VBN to ground} 1520 -410 0 0 0.2 0.2 {}
