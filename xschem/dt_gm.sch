v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
dt_gm.sch    segmented transconductor, Gm3 and Gm4
------------------------------------------------------------------} -400 -1100 0 0 0.4 0.4 {}
T {Segments: 16 fixed units, then 8, 4, 2, 1 units on T3..T0.
Each segment switches its tails, fixed sinks, loop sinks and pair drains together.} -400 -980 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -800 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -760 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -200 -800 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -200 -760 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -300 -680 0 0 {name=p5 lab=T0}
C {devices/ipin.sym} -300 -640 0 0 {name=p6 lab=T1}
C {devices/ipin.sym} -300 -600 0 0 {name=p7 lab=T2}
C {devices/ipin.sym} -300 -560 0 0 {name=p8 lab=T3}
C {devices/ipin.sym} -300 -480 0 0 {name=p9 lab=VBP}
C {devices/ipin.sym} -300 -440 0 0 {name=p10 lab=VBN}
C {devices/ipin.sym} -300 -400 0 0 {name=p11 lab=VCM}
C {devices/iopin.sym} -300 -320 0 0 {name=p12 lab=VDDA}
C {devices/iopin.sym} -300 -280 0 0 {name=p13 lab=VSSA}

T {---- always-on segment, 16 units ----} 0 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -800 0 0 {name=MTP16 l=8u w=29.22u ng=6 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -800 0 0 {name=l1 lab=VBP}
C {devices/lab_pin.sym} 120 -830 0 1 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} 120 -800 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 120 -770 0 1 {name=l4 lab=SP16}
T {2.9 uA per unit, 6 fingers of 4.87u/8u at core MP1's density: long for flicker, wide for headroom} 130 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=MTN16 l=8u w=29.22u ng=6 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l6 lab=VDDA}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l8 lab=SN16}
T {split tail, same as MTP16} 430 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 -700 0 0 {name=R16 w=0.5e-6 l=191.28e-6 model=rppd body=VSSA spiceprefix=X b=0 m=16}
C {sg13g2_pr/rhigh.sym} 310 -700 0 0 {name=RH16 w=0.5e-6 l=46.63e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=16}
T {rhigh across R16, 42% of the conductance: its -2300 ppm/K cancels the cutoff's -500 ppm/K. In parallel, not series, because rhigh's share then rises at the low resistor corner, where the drift is worst} 330 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 310 -730 0 0 {name=lrh16a lab=SP16}
C {devices/lab_pin.sym} 310 -670 0 0 {name=lrh16b lab=SN16}
C {devices/lab_pin.sym} 250 -730 0 0 {name=l9 lab=SP16}
C {devices/lab_pin.sym} 250 -670 0 0 {name=l10 lab=SN16}
T {rppd, 57.5k per unit with RH16 across it: gm R about 2} 270 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -600 0 0 {name=MPP16 l=2u w=8.695u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l11 lab=INP}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l12 lab=SP16}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l13 lab=SP16}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l14 lab=OUTN}
T {gm 38 uS per unit at 2.9 uA, 17 um2: the gates of off segments load x} 130 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MPN16 l=2u w=8.695u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l15 lab=INN}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l16 lab=SN16}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l17 lab=SN16}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l18 lab=OUTP}
T {pair half, as MPP16} 430 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -400 0 0 {name=MFP16 l=8.9u w=15.645u ng=3 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l19 lab=VBN}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l20 lab=OUTP}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l21 lab=VSSA}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l22 lab=VSSA}
T {0.45 of tail, 5.2u fingers 8.9u long: the loop half also covers the board load} 130 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MFN16 l=8.9u w=15.645u ng=3 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l23 lab=VBN}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l24 lab=OUTN}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l25 lab=VSSA}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l26 lab=VSSA}
T {fixed sink, as MFP16} 430 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -250 0 0 {name=MLP16 l=4u w=8.4u ng=3 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l27 lab=VCM}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l28 lab=OUTP}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l29 lab=VSSA}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l30 lab=VSSA}
T {1/2 of tail, 4u long as the amplifier diode; 8.4u a unit, scaled less than the unit, so that the output loop holds its level at ff, 125 C} 130 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=MLN16 l=4u w=8.4u ng=3 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l31 lab=VCM}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l32 lab=OUTN}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l33 lab=VSSA}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l34 lab=VSSA}
T {loop sink, as MLP16} 430 -270 0 0 0.2 0.2 {}

T {---- segment of 8 units, T3 ----} 700 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=MTP8 l=8u w=29.22u ng=6 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l35 lab=TAILG8}
C {devices/lab_pin.sym} 820 -830 0 1 {name=l36 lab=VDDA}
C {devices/lab_pin.sym} 820 -800 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 820 -770 0 1 {name=l38 lab=SP8}
T {unit tail, 8 units} 830 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -800 0 0 {name=MTN8 l=8u w=29.22u ng=6 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -800 0 0 {name=l39 lab=TAILG8}
C {devices/lab_pin.sym} 1120 -830 0 1 {name=l40 lab=VDDA}
C {devices/lab_pin.sym} 1120 -800 0 1 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 1120 -770 0 1 {name=l42 lab=SN8}
T {unit tail, 8 units} 1130 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 950 -700 0 0 {name=R8 w=0.5e-6 l=191.28e-6 model=rppd body=VSSA spiceprefix=X b=0 m=8}
C {sg13g2_pr/rhigh.sym} 1010 -700 0 0 {name=RH8 w=0.5e-6 l=46.63e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=8}
T {unit rhigh, 8 units} 1030 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1010 -730 0 0 {name=lrh8a lab=SP8}
C {devices/lab_pin.sym} 1010 -670 0 0 {name=lrh8b lab=SN8}
C {devices/lab_pin.sym} 950 -730 0 0 {name=l43 lab=SP8}
C {devices/lab_pin.sym} 950 -670 0 0 {name=l44 lab=SN8}
T {unit resistor, 8 units} 970 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MPP8 l=2u w=8.695u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l45 lab=INP}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l46 lab=SP8}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l47 lab=SP8}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l48 lab=PDP8}
T {unit pair half, 8 units} 830 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=MPN8 l=2u w=8.695u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l49 lab=INN}
C {devices/lab_pin.sym} 1120 -630 0 1 {name=l50 lab=SN8}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l51 lab=SN8}
C {devices/lab_pin.sym} 1120 -570 0 1 {name=l52 lab=PDN8}
T {unit pair half, 8 units} 1130 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=MFP8 l=8.9u w=15.645u ng=3 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l53 lab=FIXG8}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l54 lab=OUTP}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l55 lab=SINKP8}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l56 lab=VSSA}
T {unit fixed sink, 8 units} 830 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=MFN8 l=8.9u w=15.645u ng=3 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l57 lab=FIXG8}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l58 lab=OUTN}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l59 lab=SINKN8}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l60 lab=VSSA}
T {unit fixed sink, 8 units} 1130 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -250 0 0 {name=MLP8 l=4u w=8.4u ng=3 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l61 lab=LOOPG8}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l62 lab=OUTP}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l63 lab=SINKP8}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l64 lab=VSSA}
T {unit loop sink, 8 units} 830 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -250 0 0 {name=MLN8 l=4u w=8.4u ng=3 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l65 lab=LOOPG8}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l66 lab=OUTN}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l67 lab=SINKN8}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l68 lab=VSSA}
T {unit loop sink, 8 units} 1130 -270 0 0 0.2 0.2 {}

T {---- segment of 4 units, T2 ----} 1400 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -800 0 0 {name=MTP4 l=8u w=29.22u ng=6 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l69 lab=TAILG4}
C {devices/lab_pin.sym} 1520 -830 0 1 {name=l70 lab=VDDA}
C {devices/lab_pin.sym} 1520 -800 0 1 {name=l71 lab=VDDA}
C {devices/lab_pin.sym} 1520 -770 0 1 {name=l72 lab=SP4}
T {unit tail, 4 units} 1530 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -800 0 0 {name=MTN4 l=8u w=29.22u ng=6 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -800 0 0 {name=l73 lab=TAILG4}
C {devices/lab_pin.sym} 1820 -830 0 1 {name=l74 lab=VDDA}
C {devices/lab_pin.sym} 1820 -800 0 1 {name=l75 lab=VDDA}
C {devices/lab_pin.sym} 1820 -770 0 1 {name=l76 lab=SN4}
T {unit tail, 4 units} 1830 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 -700 0 0 {name=R4 w=0.5e-6 l=191.28e-6 model=rppd body=VSSA spiceprefix=X b=0 m=4}
C {sg13g2_pr/rhigh.sym} 1710 -700 0 0 {name=RH4 w=0.5e-6 l=46.63e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=4}
T {unit rhigh, 4 units} 1730 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1710 -730 0 0 {name=lrh4a lab=SP4}
C {devices/lab_pin.sym} 1710 -670 0 0 {name=lrh4b lab=SN4}
C {devices/lab_pin.sym} 1650 -730 0 0 {name=l77 lab=SP4}
C {devices/lab_pin.sym} 1650 -670 0 0 {name=l78 lab=SN4}
T {unit resistor, 4 units} 1670 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MPP4 l=2u w=8.695u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l79 lab=INP}
C {devices/lab_pin.sym} 1520 -630 0 1 {name=l80 lab=SP4}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l81 lab=SP4}
C {devices/lab_pin.sym} 1520 -570 0 1 {name=l82 lab=PDP4}
T {unit pair half, 4 units} 1530 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=MPN4 l=2u w=8.695u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l83 lab=INN}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l84 lab=SN4}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l85 lab=SN4}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l86 lab=PDN4}
T {unit pair half, 4 units} 1830 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=MFP4 l=8.9u w=15.645u ng=3 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l87 lab=FIXG4}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l88 lab=OUTP}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l89 lab=SINKP4}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l90 lab=VSSA}
T {unit fixed sink, 4 units} 1530 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=MFN4 l=8.9u w=15.645u ng=3 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l91 lab=FIXG4}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l92 lab=OUTN}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l93 lab=SINKN4}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l94 lab=VSSA}
T {unit fixed sink, 4 units} 1830 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -250 0 0 {name=MLP4 l=4u w=8.4u ng=3 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l95 lab=LOOPG4}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l96 lab=OUTP}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=l97 lab=SINKP4}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l98 lab=VSSA}
T {unit loop sink, 4 units} 1530 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -250 0 0 {name=MLN4 l=4u w=8.4u ng=3 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l99 lab=LOOPG4}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l100 lab=OUTN}
C {devices/lab_pin.sym} 1820 -220 0 1 {name=l101 lab=SINKN4}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l102 lab=VSSA}
T {unit loop sink, 4 units} 1830 -270 0 0 0.2 0.2 {}

T {---- segment of 2 units, T1 ----} 2100 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -800 0 0 {name=MTP2 l=8u w=29.22u ng=6 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -800 0 0 {name=l103 lab=TAILG2}
C {devices/lab_pin.sym} 2220 -830 0 1 {name=l104 lab=VDDA}
C {devices/lab_pin.sym} 2220 -800 0 1 {name=l105 lab=VDDA}
C {devices/lab_pin.sym} 2220 -770 0 1 {name=l106 lab=SP2}
T {unit tail, 2 units} 2230 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -800 0 0 {name=MTN2 l=8u w=29.22u ng=6 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 -800 0 0 {name=l107 lab=TAILG2}
C {devices/lab_pin.sym} 2520 -830 0 1 {name=l108 lab=VDDA}
C {devices/lab_pin.sym} 2520 -800 0 1 {name=l109 lab=VDDA}
C {devices/lab_pin.sym} 2520 -770 0 1 {name=l110 lab=SN2}
T {unit tail, 2 units} 2530 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2350 -700 0 0 {name=R2 w=0.5e-6 l=191.28e-6 model=rppd body=VSSA spiceprefix=X b=0 m=2}
C {sg13g2_pr/rhigh.sym} 2410 -700 0 0 {name=RH2 w=0.5e-6 l=46.63e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=2}
T {unit rhigh, 2 units} 2430 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2410 -730 0 0 {name=lrh2a lab=SP2}
C {devices/lab_pin.sym} 2410 -670 0 0 {name=lrh2b lab=SN2}
C {devices/lab_pin.sym} 2350 -730 0 0 {name=l111 lab=SP2}
C {devices/lab_pin.sym} 2350 -670 0 0 {name=l112 lab=SN2}
T {unit resistor, 2 units} 2370 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -600 0 0 {name=MPP2 l=2u w=8.695u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l113 lab=INP}
C {devices/lab_pin.sym} 2220 -630 0 1 {name=l114 lab=SP2}
C {devices/lab_pin.sym} 2220 -600 0 1 {name=l115 lab=SP2}
C {devices/lab_pin.sym} 2220 -570 0 1 {name=l116 lab=PDP2}
T {unit pair half, 2 units} 2230 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -600 0 0 {name=MPN2 l=2u w=8.695u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 -600 0 0 {name=l117 lab=INN}
C {devices/lab_pin.sym} 2520 -630 0 1 {name=l118 lab=SN2}
C {devices/lab_pin.sym} 2520 -600 0 1 {name=l119 lab=SN2}
C {devices/lab_pin.sym} 2520 -570 0 1 {name=l120 lab=PDN2}
T {unit pair half, 2 units} 2530 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -400 0 0 {name=MFP2 l=8.9u w=15.645u ng=3 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l121 lab=FIXG2}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l122 lab=OUTP}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l123 lab=SINKP2}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l124 lab=VSSA}
T {unit fixed sink, 2 units} 2230 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -400 0 0 {name=MFN2 l=8.9u w=15.645u ng=3 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 -400 0 0 {name=l125 lab=FIXG2}
C {devices/lab_pin.sym} 2520 -430 0 1 {name=l126 lab=OUTN}
C {devices/lab_pin.sym} 2520 -370 0 1 {name=l127 lab=SINKN2}
C {devices/lab_pin.sym} 2520 -400 0 1 {name=l128 lab=VSSA}
T {unit fixed sink, 2 units} 2530 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -250 0 0 {name=MLP2 l=4u w=8.4u ng=3 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l129 lab=LOOPG2}
C {devices/lab_pin.sym} 2220 -280 0 1 {name=l130 lab=OUTP}
C {devices/lab_pin.sym} 2220 -220 0 1 {name=l131 lab=SINKP2}
C {devices/lab_pin.sym} 2220 -250 0 1 {name=l132 lab=VSSA}
T {unit loop sink, 2 units} 2230 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -250 0 0 {name=MLN2 l=4u w=8.4u ng=3 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 -250 0 0 {name=l133 lab=LOOPG2}
C {devices/lab_pin.sym} 2520 -280 0 1 {name=l134 lab=OUTN}
C {devices/lab_pin.sym} 2520 -220 0 1 {name=l135 lab=SINKN2}
C {devices/lab_pin.sym} 2520 -250 0 1 {name=l136 lab=VSSA}
T {unit loop sink, 2 units} 2530 -270 0 0 0.2 0.2 {}

T {---- segment of 1 unit, T0 ----} 2800 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -800 0 0 {name=MTP1 l=8u w=29.22u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 -800 0 0 {name=l137 lab=TAILG1}
C {devices/lab_pin.sym} 2920 -830 0 1 {name=l138 lab=VDDA}
C {devices/lab_pin.sym} 2920 -800 0 1 {name=l139 lab=VDDA}
C {devices/lab_pin.sym} 2920 -770 0 1 {name=l140 lab=SP1}
T {unit tail} 2930 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -800 0 0 {name=MTN1 l=8u w=29.22u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 -800 0 0 {name=l141 lab=TAILG1}
C {devices/lab_pin.sym} 3220 -830 0 1 {name=l142 lab=VDDA}
C {devices/lab_pin.sym} 3220 -800 0 1 {name=l143 lab=VDDA}
C {devices/lab_pin.sym} 3220 -770 0 1 {name=l144 lab=SN1}
T {unit tail} 3230 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3050 -700 0 0 {name=R1 w=0.5e-6 l=191.28e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3110 -700 0 0 {name=RH1 w=0.5e-6 l=46.63e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
T {unit rhigh, 1 unit} 3130 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3110 -730 0 0 {name=lrh1a lab=SP1}
C {devices/lab_pin.sym} 3110 -670 0 0 {name=lrh1b lab=SN1}
C {devices/lab_pin.sym} 3050 -730 0 0 {name=l145 lab=SP1}
C {devices/lab_pin.sym} 3050 -670 0 0 {name=l146 lab=SN1}
T {unit resistor} 3070 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -600 0 0 {name=MPP1 l=2u w=8.695u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 -600 0 0 {name=l147 lab=INP}
C {devices/lab_pin.sym} 2920 -630 0 1 {name=l148 lab=SP1}
C {devices/lab_pin.sym} 2920 -600 0 1 {name=l149 lab=SP1}
C {devices/lab_pin.sym} 2920 -570 0 1 {name=l150 lab=PDP1}
T {unit pair half} 2930 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -600 0 0 {name=MPN1 l=2u w=8.695u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 -600 0 0 {name=l151 lab=INN}
C {devices/lab_pin.sym} 3220 -630 0 1 {name=l152 lab=SN1}
C {devices/lab_pin.sym} 3220 -600 0 1 {name=l153 lab=SN1}
C {devices/lab_pin.sym} 3220 -570 0 1 {name=l154 lab=PDN1}
T {unit pair half} 3230 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -400 0 0 {name=MFP1 l=8.9u w=15.645u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l155 lab=FIXG1}
C {devices/lab_pin.sym} 2920 -430 0 1 {name=l156 lab=OUTP}
C {devices/lab_pin.sym} 2920 -370 0 1 {name=l157 lab=SINKP1}
C {devices/lab_pin.sym} 2920 -400 0 1 {name=l158 lab=VSSA}
T {unit fixed sink} 2930 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -400 0 0 {name=MFN1 l=8.9u w=15.645u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l159 lab=FIXG1}
C {devices/lab_pin.sym} 3220 -430 0 1 {name=l160 lab=OUTN}
C {devices/lab_pin.sym} 3220 -370 0 1 {name=l161 lab=SINKN1}
C {devices/lab_pin.sym} 3220 -400 0 1 {name=l162 lab=VSSA}
T {unit fixed sink} 3230 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -250 0 0 {name=MLP1 l=4u w=8.4u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 -250 0 0 {name=l163 lab=LOOPG1}
C {devices/lab_pin.sym} 2920 -280 0 1 {name=l164 lab=OUTP}
C {devices/lab_pin.sym} 2920 -220 0 1 {name=l165 lab=SINKP1}
C {devices/lab_pin.sym} 2920 -250 0 1 {name=l166 lab=VSSA}
T {unit loop sink} 2930 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -250 0 0 {name=MLN1 l=4u w=8.4u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 -250 0 0 {name=l167 lab=LOOPG1}
C {devices/lab_pin.sym} 3220 -280 0 1 {name=l168 lab=OUTN}
C {devices/lab_pin.sym} 3220 -220 0 1 {name=l169 lab=SINKN1}
C {devices/lab_pin.sym} 3220 -250 0 1 {name=l170 lab=VSSA}
T {unit loop sink} 3230 -270 0 0 0.2 0.2 {}

T {---- trim switches, T3 (8 units) ----} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MWIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 100 0 0 {name=l171 lab=T3}
C {devices/lab_pin.sym} 120 70 0 1 {name=l172 lab=VDDA}
C {devices/lab_pin.sym} 120 100 0 1 {name=l173 lab=VDDA}
C {devices/lab_pin.sym} 120 130 0 1 {name=l174 lab=TB3}
T {minimum inverter, static bit} 130 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 250 0 0 {name=MWIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 250 0 0 {name=l175 lab=T3}
C {devices/lab_pin.sym} 120 220 0 1 {name=l176 lab=TB3}
C {devices/lab_pin.sym} 120 280 0 1 {name=l177 lab=VSSA}
C {devices/lab_pin.sym} 120 250 0 1 {name=l178 lab=VSSA}
T {minimum inverter, static bit} 130 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MWTN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l179 lab=T3}
C {devices/lab_pin.sym} 320 70 0 1 {name=l180 lab=TAILG8}
C {devices/lab_pin.sym} 320 130 0 1 {name=l181 lab=VBP}
C {devices/lab_pin.sym} 320 100 0 1 {name=l182 lab=VSSA}
T {gate line carries no DC} 330 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MWTP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 100 0 0 {name=l183 lab=TB3}
C {devices/lab_pin.sym} 520 70 0 1 {name=l184 lab=VBP}
C {devices/lab_pin.sym} 520 130 0 1 {name=l185 lab=TAILG8}
C {devices/lab_pin.sym} 520 100 0 1 {name=l186 lab=VDDA}
T {pass gate half, no DC} 530 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MWTU3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 250 0 0 {name=l187 lab=T3}
C {devices/lab_pin.sym} 320 220 0 1 {name=l188 lab=VDDA}
C {devices/lab_pin.sym} 320 250 0 1 {name=l189 lab=VDDA}
C {devices/lab_pin.sym} 320 280 0 1 {name=l190 lab=TAILG8}
T {holds tails off, no DC} 330 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=MWFN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 250 0 0 {name=l191 lab=T3}
C {devices/lab_pin.sym} 520 220 0 1 {name=l192 lab=FIXG8}
C {devices/lab_pin.sym} 520 280 0 1 {name=l193 lab=VBN}
C {devices/lab_pin.sym} 520 250 0 1 {name=l194 lab=VSSA}
T {NMOS pass, VBN well below VDDA} 530 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MWFD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 400 0 0 {name=l195 lab=TB3}
C {devices/lab_pin.sym} 320 370 0 1 {name=l196 lab=FIXG8}
C {devices/lab_pin.sym} 320 430 0 1 {name=l197 lab=VSSA}
C {devices/lab_pin.sym} 320 400 0 1 {name=l198 lab=VSSA}
T {holds fixed sinks off} 330 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MWLN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 400 0 0 {name=l199 lab=T3}
C {devices/lab_pin.sym} 520 370 0 1 {name=l200 lab=LOOPG8}
C {devices/lab_pin.sym} 520 430 0 1 {name=l201 lab=VCM}
C {devices/lab_pin.sym} 520 400 0 1 {name=l202 lab=VSSA}
T {NMOS pass, loop pole well above 10 MHz} 530 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 550 0 0 {name=MWLD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 550 0 0 {name=l203 lab=TB3}
C {devices/lab_pin.sym} 320 520 0 1 {name=l204 lab=LOOPG8}
C {devices/lab_pin.sym} 320 580 0 1 {name=l205 lab=VSSA}
C {devices/lab_pin.sym} 320 550 0 1 {name=l206 lab=VSSA}
T {holds loop sinks off} 330 590 0 0 0.2 0.2 {}

T {---- trim switches, T2 (4 units) ----} 700 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MWIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=l207 lab=T2}
C {devices/lab_pin.sym} 820 70 0 1 {name=l208 lab=VDDA}
C {devices/lab_pin.sym} 820 100 0 1 {name=l209 lab=VDDA}
C {devices/lab_pin.sym} 820 130 0 1 {name=l210 lab=TB2}
T {as MWIP3} 830 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MWIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 250 0 0 {name=l211 lab=T2}
C {devices/lab_pin.sym} 820 220 0 1 {name=l212 lab=TB2}
C {devices/lab_pin.sym} 820 280 0 1 {name=l213 lab=VSSA}
C {devices/lab_pin.sym} 820 250 0 1 {name=l214 lab=VSSA}
T {as MWIN3} 830 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MWTN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 100 0 0 {name=l215 lab=T2}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l216 lab=TAILG4}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l217 lab=VBP}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l218 lab=VSSA}
T {as MWTN3} 1030 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MWTP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l219 lab=TB2}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l220 lab=VBP}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l221 lab=TAILG4}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l222 lab=VDDA}
T {as MWTP3} 1230 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MWTU2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 250 0 0 {name=l223 lab=T2}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l224 lab=VDDA}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l225 lab=VDDA}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l226 lab=TAILG4}
T {as MWTU3} 1030 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MWFN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l227 lab=T2}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l228 lab=FIXG4}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l229 lab=VBN}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l230 lab=VSSA}
T {as MWFN3} 1230 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MWFD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 400 0 0 {name=l231 lab=TB2}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l232 lab=FIXG4}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l233 lab=VSSA}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l234 lab=VSSA}
T {as MWFD3} 1030 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MWLN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l235 lab=T2}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l236 lab=LOOPG4}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l237 lab=VCM}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l238 lab=VSSA}
T {as MWLN3} 1230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 550 0 0 {name=MWLD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 550 0 0 {name=l239 lab=TB2}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l240 lab=LOOPG4}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l241 lab=VSSA}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l242 lab=VSSA}
T {as MWLD3} 1030 590 0 0 0.2 0.2 {}

T {---- trim switches, T1 (2 units) ----} 1400 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MWIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l243 lab=T1}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l244 lab=VDDA}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l245 lab=VDDA}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l246 lab=TB1}
T {as MWIP3} 1530 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MWIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l247 lab=T1}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l248 lab=TB1}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l249 lab=VSSA}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l250 lab=VSSA}
T {as MWIN3} 1530 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MWTN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l251 lab=T1}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l252 lab=TAILG2}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l253 lab=VBP}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l254 lab=VSSA}
T {as MWTN3} 1730 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=MWTP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l255 lab=TB1}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l256 lab=VBP}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l257 lab=TAILG2}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l258 lab=VDDA}
T {as MWTP3} 1930 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 250 0 0 {name=MWTU1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l259 lab=T1}
C {devices/lab_pin.sym} 1720 220 0 1 {name=l260 lab=VDDA}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l261 lab=VDDA}
C {devices/lab_pin.sym} 1720 280 0 1 {name=l262 lab=TAILG2}
T {as MWTU3} 1730 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 250 0 0 {name=MWFN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 250 0 0 {name=l263 lab=T1}
C {devices/lab_pin.sym} 1920 220 0 1 {name=l264 lab=FIXG2}
C {devices/lab_pin.sym} 1920 280 0 1 {name=l265 lab=VBN}
C {devices/lab_pin.sym} 1920 250 0 1 {name=l266 lab=VSSA}
T {as MWFN3} 1930 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MWFD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l267 lab=TB1}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l268 lab=FIXG2}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l269 lab=VSSA}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l270 lab=VSSA}
T {as MWFD3} 1730 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=MWLN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l271 lab=T1}
C {devices/lab_pin.sym} 1920 370 0 1 {name=l272 lab=LOOPG2}
C {devices/lab_pin.sym} 1920 430 0 1 {name=l273 lab=VCM}
C {devices/lab_pin.sym} 1920 400 0 1 {name=l274 lab=VSSA}
T {as MWLN3} 1930 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 550 0 0 {name=MWLD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 550 0 0 {name=l275 lab=TB1}
C {devices/lab_pin.sym} 1720 520 0 1 {name=l276 lab=LOOPG2}
C {devices/lab_pin.sym} 1720 580 0 1 {name=l277 lab=VSSA}
C {devices/lab_pin.sym} 1720 550 0 1 {name=l278 lab=VSSA}
T {as MWLD3} 1730 590 0 0 0.2 0.2 {}

T {---- trim switches, T0 (1 unit) ----} 2100 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=MWIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l279 lab=T0}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l280 lab=VDDA}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l281 lab=VDDA}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l282 lab=TB0}
T {as MWIP3} 2230 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 250 0 0 {name=MWIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l283 lab=T0}
C {devices/lab_pin.sym} 2220 220 0 1 {name=l284 lab=TB0}
C {devices/lab_pin.sym} 2220 280 0 1 {name=l285 lab=VSSA}
C {devices/lab_pin.sym} 2220 250 0 1 {name=l286 lab=VSSA}
T {as MWIN3} 2230 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MWTN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l287 lab=T0}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l288 lab=TAILG1}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l289 lab=VBP}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l290 lab=VSSA}
T {as MWTN3} 2430 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 100 0 0 {name=MWTP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l291 lab=TB0}
C {devices/lab_pin.sym} 2620 70 0 1 {name=l292 lab=VBP}
C {devices/lab_pin.sym} 2620 130 0 1 {name=l293 lab=TAILG1}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l294 lab=VDDA}
T {as MWTP3} 2630 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 250 0 0 {name=MWTU0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l295 lab=T0}
C {devices/lab_pin.sym} 2420 220 0 1 {name=l296 lab=VDDA}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l297 lab=VDDA}
C {devices/lab_pin.sym} 2420 280 0 1 {name=l298 lab=TAILG1}
T {as MWTU3} 2430 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 250 0 0 {name=MWFN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 250 0 0 {name=l299 lab=T0}
C {devices/lab_pin.sym} 2620 220 0 1 {name=l300 lab=FIXG1}
C {devices/lab_pin.sym} 2620 280 0 1 {name=l301 lab=VBN}
C {devices/lab_pin.sym} 2620 250 0 1 {name=l302 lab=VSSA}
T {as MWFN3} 2630 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MWFD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l303 lab=TB0}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l304 lab=FIXG1}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l305 lab=VSSA}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l306 lab=VSSA}
T {as MWFD3} 2430 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MWLN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l307 lab=T0}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l308 lab=LOOPG1}
C {devices/lab_pin.sym} 2620 430 0 1 {name=l309 lab=VCM}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l310 lab=VSSA}
T {as MWLN3} 2630 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 550 0 0 {name=MWLD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 550 0 0 {name=l311 lab=TB0}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l312 lab=LOOPG1}
C {devices/lab_pin.sym} 2420 580 0 1 {name=l313 lab=VSSA}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l314 lab=VSSA}
T {as MWLD3} 2430 590 0 0 0.2 0.2 {}
T {---- sink source switches ----} 700 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=MSWP8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 750 0 0 {name=l315 lab=T3}
C {devices/lab_pin.sym} 820 720 0 1 {name=l316 lab=SINKP8}
C {devices/lab_pin.sym} 820 780 0 1 {name=l317 lab=VSSA}
C {devices/lab_pin.sym} 820 750 0 1 {name=l318 lab=VSSA}
T {opens an off segment, whose sinks would leak at ff, 125 C} 830 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 750 0 0 {name=MSWN8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l319 lab=T3}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l320 lab=SINKN8}
C {devices/lab_pin.sym} 1120 780 0 1 {name=l321 lab=VSSA}
C {devices/lab_pin.sym} 1120 750 0 1 {name=l322 lab=VSSA}
T {as MSWP8} 1130 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=MSWP4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l323 lab=T2}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l324 lab=SINKP4}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l325 lab=VSSA}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l326 lab=VSSA}
T {as MSWP8} 1530 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 750 0 0 {name=MSWN4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l327 lab=T2}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l328 lab=SINKN4}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l329 lab=VSSA}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l330 lab=VSSA}
T {as MSWP8} 1830 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 750 0 0 {name=MSWP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 750 0 0 {name=l331 lab=T1}
C {devices/lab_pin.sym} 2220 720 0 1 {name=l332 lab=SINKP2}
C {devices/lab_pin.sym} 2220 780 0 1 {name=l333 lab=VSSA}
C {devices/lab_pin.sym} 2220 750 0 1 {name=l334 lab=VSSA}
T {as MSWP8} 2230 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 750 0 0 {name=MSWN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 750 0 0 {name=l335 lab=T1}
C {devices/lab_pin.sym} 2520 720 0 1 {name=l336 lab=SINKN2}
C {devices/lab_pin.sym} 2520 780 0 1 {name=l337 lab=VSSA}
C {devices/lab_pin.sym} 2520 750 0 1 {name=l338 lab=VSSA}
T {as MSWP8} 2530 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 750 0 0 {name=MSWP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 750 0 0 {name=l339 lab=T0}
C {devices/lab_pin.sym} 2920 720 0 1 {name=l340 lab=SINKP1}
C {devices/lab_pin.sym} 2920 780 0 1 {name=l341 lab=VSSA}
C {devices/lab_pin.sym} 2920 750 0 1 {name=l342 lab=VSSA}
T {as MSWP8} 2930 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 750 0 0 {name=MSWN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 750 0 0 {name=l343 lab=T0}
C {devices/lab_pin.sym} 3220 720 0 1 {name=l344 lab=SINKN1}
C {devices/lab_pin.sym} 3220 780 0 1 {name=l345 lab=VSSA}
C {devices/lab_pin.sym} 3220 750 0 1 {name=l346 lab=VSSA}
T {as MSWP8} 3230 700 0 0 0.2 0.2 {}

T {---- pair drain switches and source pull-downs ----} 700 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MDP8 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1000 0 0 {name=lsw1 lab=T3}
C {devices/lab_pin.sym} 820 970 0 1 {name=lsw2 lab=OUTN}
C {devices/lab_pin.sym} 820 1030 0 1 {name=lsw3 lab=PDP8}
C {devices/lab_pin.sym} 820 1000 0 1 {name=lsw4 lab=VSSA}
T {cuts an off segment from the node, whose floating pair would steer the tail leakage into it at ff, 125 C. 4u a unit: about 1 mV of the pair margin} 830 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1150 0 0 {name=MKP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1150 0 0 {name=lsw5 lab=TB3}
C {devices/lab_pin.sym} 820 1120 0 1 {name=lsw6 lab=SP8}
C {devices/lab_pin.sym} 820 1180 0 1 {name=lsw7 lab=VSSA}
C {devices/lab_pin.sym} 820 1150 0 1 {name=lsw8 lab=VSSA}
T {holds an off segment at VSSA, below its gates: no current, and no inverted channel whose gate load on x and the output would follow the code} 830 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=MDN8 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=lsw9 lab=T3}
C {devices/lab_pin.sym} 1120 970 0 1 {name=lsw10 lab=OUTP}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=lsw11 lab=PDN8}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=lsw12 lab=VSSA}
T {as MDP8} 1130 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1150 0 0 {name=MKN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 1150 0 0 {name=lsw13 lab=TB3}
C {devices/lab_pin.sym} 1120 1120 0 1 {name=lsw14 lab=SN8}
C {devices/lab_pin.sym} 1120 1180 0 1 {name=lsw15 lab=VSSA}
C {devices/lab_pin.sym} 1120 1150 0 1 {name=lsw16 lab=VSSA}
T {as MKP8} 1130 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MDP4 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=lsw17 lab=T2}
C {devices/lab_pin.sym} 1520 970 0 1 {name=lsw18 lab=OUTN}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=lsw19 lab=PDP4}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=lsw20 lab=VSSA}
T {as MDP8} 1530 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1150 0 0 {name=MKP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1150 0 0 {name=lsw21 lab=TB2}
C {devices/lab_pin.sym} 1520 1120 0 1 {name=lsw22 lab=SP4}
C {devices/lab_pin.sym} 1520 1180 0 1 {name=lsw23 lab=VSSA}
C {devices/lab_pin.sym} 1520 1150 0 1 {name=lsw24 lab=VSSA}
T {as MKP8} 1530 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MDN4 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=lsw25 lab=T2}
C {devices/lab_pin.sym} 1820 970 0 1 {name=lsw26 lab=OUTP}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=lsw27 lab=PDN4}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=lsw28 lab=VSSA}
T {as MDP8} 1830 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1150 0 0 {name=MKN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1150 0 0 {name=lsw29 lab=TB2}
C {devices/lab_pin.sym} 1820 1120 0 1 {name=lsw30 lab=SN4}
C {devices/lab_pin.sym} 1820 1180 0 1 {name=lsw31 lab=VSSA}
C {devices/lab_pin.sym} 1820 1150 0 1 {name=lsw32 lab=VSSA}
T {as MKP8} 1830 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1000 0 0 {name=MDP2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=lsw33 lab=T1}
C {devices/lab_pin.sym} 2220 970 0 1 {name=lsw34 lab=OUTN}
C {devices/lab_pin.sym} 2220 1030 0 1 {name=lsw35 lab=PDP2}
C {devices/lab_pin.sym} 2220 1000 0 1 {name=lsw36 lab=VSSA}
T {as MDP8} 2230 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1150 0 0 {name=MKP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1150 0 0 {name=lsw37 lab=TB1}
C {devices/lab_pin.sym} 2220 1120 0 1 {name=lsw38 lab=SP2}
C {devices/lab_pin.sym} 2220 1180 0 1 {name=lsw39 lab=VSSA}
C {devices/lab_pin.sym} 2220 1150 0 1 {name=lsw40 lab=VSSA}
T {as MKP8} 2230 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1000 0 0 {name=MDN2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=lsw41 lab=T1}
C {devices/lab_pin.sym} 2520 970 0 1 {name=lsw42 lab=OUTP}
C {devices/lab_pin.sym} 2520 1030 0 1 {name=lsw43 lab=PDN2}
C {devices/lab_pin.sym} 2520 1000 0 1 {name=lsw44 lab=VSSA}
T {as MDP8} 2530 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1150 0 0 {name=MKN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 1150 0 0 {name=lsw45 lab=TB1}
C {devices/lab_pin.sym} 2520 1120 0 1 {name=lsw46 lab=SN2}
C {devices/lab_pin.sym} 2520 1180 0 1 {name=lsw47 lab=VSSA}
C {devices/lab_pin.sym} 2520 1150 0 1 {name=lsw48 lab=VSSA}
T {as MKP8} 2530 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1000 0 0 {name=MDP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 1000 0 0 {name=lsw49 lab=T0}
C {devices/lab_pin.sym} 2920 970 0 1 {name=lsw50 lab=OUTN}
C {devices/lab_pin.sym} 2920 1030 0 1 {name=lsw51 lab=PDP1}
C {devices/lab_pin.sym} 2920 1000 0 1 {name=lsw52 lab=VSSA}
T {as MDP8} 2930 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1150 0 0 {name=MKP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 1150 0 0 {name=lsw53 lab=TB0}
C {devices/lab_pin.sym} 2920 1120 0 1 {name=lsw54 lab=SP1}
C {devices/lab_pin.sym} 2920 1180 0 1 {name=lsw55 lab=VSSA}
C {devices/lab_pin.sym} 2920 1150 0 1 {name=lsw56 lab=VSSA}
T {as MKP8} 2930 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1000 0 0 {name=MDN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 1000 0 0 {name=lsw57 lab=T0}
C {devices/lab_pin.sym} 3220 970 0 1 {name=lsw58 lab=OUTP}
C {devices/lab_pin.sym} 3220 1030 0 1 {name=lsw59 lab=PDN1}
C {devices/lab_pin.sym} 3220 1000 0 1 {name=lsw60 lab=VSSA}
T {as MDP8} 3230 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1150 0 0 {name=MKN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 1150 0 0 {name=lsw61 lab=TB0}
C {devices/lab_pin.sym} 3220 1120 0 1 {name=lsw62 lab=SN1}
C {devices/lab_pin.sym} 3220 1180 0 1 {name=lsw63 lab=VSSA}
C {devices/lab_pin.sym} 3220 1150 0 1 {name=lsw64 lab=VSSA}
T {as MKP8} 3230 1100 0 0 0.2 0.2 {}
