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
T {MS2 copies MP1, and MS6 with RS copies MP2 with RC, both from VBP alone, so SENSE
rises once I(MP1)/I(MP2) passes 6.4 on its way to 8, at about two thirds of the
core current. A sense on NC let go early, because NC lags VBP at low current.} 950 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=MS2 l=8u w=28u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l27 lab=VBP}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l28 lab=VDDA}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l30 lab=SENSE}
T {5 MP1 fingers, 2.5 uA at the operating point} 1030 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -850 0 0 {name=RS w=0.5e-6 l=382e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -880 0 0 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 1200 -820 0 0 {name=l44 lab=SRS}
T {20 x RC for 4 of the 80 MP2 fingers} 1220 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -700 0 0 {name=MS6 l=8u w=22.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l45 lab=VBP}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l46 lab=SRS}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l47 lab=SRS}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l48 lab=DIO}
T {replica of MP2 at 1/20, 0.5 uA} 1230 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -450 0 0 {name=MS7 l=4u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -450 0 0 {name=l49 lab=DIO}
C {devices/lab_pin.sym} 1220 -480 0 1 {name=l50 lab=DIO}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l52 lab=VSSA}
T {small, so the mirror follows VBP within about 50 ns} 1230 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -450 0 0 {name=MS1 l=4u w=12u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l31 lab=DIO}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l32 lab=SENSE}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l33 lab=VSSA}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l34 lab=VSSA}
T {4 x MS7, 2 uA: 1.25 times short of MS2 at the operating point} 1030 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -250 0 0 {name=CS model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -280 0 0 {name=l53 lab=SENSE}
C {devices/lab_pin.sym} 1000 -220 0 0 {name=l54 lab=VSSA}
T {0.3 pF, holds SENSE low while VDDA ramps and every current is leakage} 1020 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -700 0 0 {name=MS4 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l55 lab=SENSE}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l56 lab=VDDA}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l58 lab=KICK}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -450 0 0 {name=MS5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -450 0 0 {name=l59 lab=SENSE}
C {devices/lab_pin.sym} 1420 -480 0 1 {name=l60 lab=KICK}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l61 lab=VSSA}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l62 lab=VSSA}
T {inverter, KICK at VSSA once SENSE is high} 1430 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -450 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -450 0 0 {name=l35 lab=KICK}
C {devices/lab_pin.sym} 1620 -480 0 1 {name=l36 lab=VBP}
C {devices/lab_pin.sym} 1620 -420 0 1 {name=l37 lab=VSSA}
C {devices/lab_pin.sym} 1620 -450 0 1 {name=l38 lab=VSSA}
T {injector, 30 to 70 uA while on, so VBP reaches the threshold within the ramp} 1630 -400 0 0 0.2 0.2 {}

T {---- bias decoupling ----} 1850 -920 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -750 0 0 {name=CP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -780 0 0 {name=l39 lab=VBP}
C {devices/lab_pin.sym} 1900 -720 0 0 {name=l40 lab=VDDA}
T {0.6 pF, holds VBP to the supply} 1920 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -450 0 0 {name=CN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -480 0 0 {name=l41 lab=VBN}
C {devices/lab_pin.sym} 2100 -420 0 0 {name=l42 lab=VSSA}
T {0.6 pF, holds VBN to ground} 2120 -410 0 0 0.2 0.2 {}
