* ------------------------------------------------------------------
* dt_biquad.spice    gm-C biquad with its common-mode loops
* ------------------------------------------------------------------
* dt_biquad_cmfb brings out both common-mode feedback nets (amplifier
* side and sink side) so that a testbench can break either loop.
* dt_biquad ties each pair together and is the block that is placed.

.subckt dt_biquad INP INN OUTP OUTN VCMX VCMO T0 T1 T2 T3 VBP VBN VDDA VSSA
XB INP INN OUTP OUTN VCMX VCMO T0 T1 T2 T3 VBP VBN CMX CMX CMO CMO VDDA VSSA
+ dt_biquad_cmfb
.ends dt_biquad

.subckt dt_biquad_cmfb INP INN OUTP OUTN VCMX VCMO T0 T1 T2 T3 VBP VBN
+ CMXAMP CMX CMOAMP CMO VDDA VSSA

* ---- transconductors -------------------------------------------
* Gm1 is two heavily degenerated cells, so that each tail carries half of
* the signal current of a 0.3 V swing and HD3 holds at ss and -40 C.
XG1  INP  INN  XP   XN   T0 T1 T2 T3 VBP VBN CMX VDDA VSSA dt_gm1
XG1B INP  INN  XP   XN   T0 T1 T2 T3 VBP VBN CMX VDDA VSSA dt_gm1
* Gm2 carries the same signal current as Gm1, up to 30 uA at full scale, so
* it is built from two dt_gm2 cells rather than one dt_gm, whose tail nearly
* runs out at ss and -40 C and bends the cutoff with the DAC code.
XG2  OUTN OUTP XP   XN   T0 T1 T2 T3 VBP VBN CMX VDDA VSSA dt_gm2
XG2B OUTN OUTP XP   XN   T0 T1 T2 T3 VBP VBN CMX VDDA VSSA dt_gm2
XG3  XN   XP   XP   XN   T0 T1 T2 T3 VBP VBN CMX VDDA VSSA dt_gm
* The output loop drives only the loop half of the Gm4 sinks, because the
* long fixed sinks would load its amplifier and lower its second pole.
XG4  XP   XN   OUTP OUTN T0 T1 T2 T3 VBP VBN CMO VDDA VSSA dt_gm

* ---- x reference -----------------------------------------------
* Node x is held at the x sinks' own gate voltage plus 42 mV, not at
* VCMX: VCMX is one unit current in rppd and rises with the resistor
* corner, while the Gm1 pair's limit (gate at 10 mV plus |Vth|) falls
* with the threshold, as VBN does. VCMX is left unused.
XMRP XREF VBP  VDDA VDDA sg13_lv_pmos w=11.2u l=8u ng=2 m=1 ; two tail fingers, 1 uA
XRR  XREF XDIO VSSA rppd w=0.5e-6 l=80.8e-6 m=1 b=0          ; 42 kOhm, 42 mV above VBN at tt
XMRN XDIO XDIO VSSA VSSA sg13_lv_nmos w=12u l=8u ng=2 m=1    ; sink density, VGS equals VBN
XCR  XREF VSSA cap_cmim w=20e-6 l=20e-6 m=1                  ; 0.6 pF, filters the reference

* ---- common-mode loops ------------------------------------------
XAX XP   XN   XREF CMXAMP VBP VDDA VSSA dt_cmamp
XAO OUTP OUTN VCMO CMOAMP VBP VDDA VSSA dt_cmamp

* ---- C1 on node x -----------------------------------------------
* plates alternate so that each pin sees the same bottom-plate load
XC1A XP XN   cap_cmim w=67.4e-6 l=67.4e-6 ; 6.8 pF, 4 units give 27 pF floating
XC1B XN XP   cap_cmim w=67.4e-6 l=67.4e-6 ; as XC1A
XC1C XP XN   cap_cmim w=67.4e-6 l=67.4e-6 ; as XC1A
XC1D XN XP   cap_cmim w=67.4e-6 l=67.4e-6 ; as XC1A
XCXP XP VSSA cap_cmim w=94.2e-6 l=94.2e-6 ; 13.3 pF, x loop pole for four sets of loop sinks
XCXN XN VSSA cap_cmim w=94.2e-6 l=94.2e-6 ; as XCXP

* ---- C2 on the output -------------------------------------------
XC2A OUTP OUTN cap_cmim w=69.1e-6 l=69.1e-6 ; 7.2 pF, 4 units give 29 pF floating
XC2B OUTN OUTP cap_cmim w=69.1e-6 l=69.1e-6 ; as XC2A
XC2C OUTP OUTN cap_cmim w=69.1e-6 l=69.1e-6 ; as XC2A
XC2D OUTN OUTP cap_cmim w=69.1e-6 l=69.1e-6 ; as XC2A
* the board gives 10 pF per pin, this adds 4 pF for the output loop margin
XCOP OUTP VSSA cap_cmim w=51.6e-6 l=51.6e-6 ; 4 pF, output loop phase margin at code 15
XCON OUTN VSSA cap_cmim w=51.6e-6 l=51.6e-6 ; as XCOP

* ---- estimated wiring -------------------------------------------
XWXP XP   VSSA cparasitic c=200f ; transconductor drains and C1 routing
XWXN XN   VSSA cparasitic c=200f ; as XWXP
XWOP OUTP VSSA cparasitic c=300f ; route to the output pads
XWON OUTN VSSA cparasitic c=300f ; as XWOP

.ends dt_biquad_cmfb
