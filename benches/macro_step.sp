* macro_step.sp   whole macro, word step from 1/4 to 3/4 of full scale

* ============================================================================
* Models and parameters
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vddd=1.2
.include sg13g2_stdcell.spice
.include $ROOT/spice/dt_unit.spice
.include $ROOT/spice/dt_dac.spice
.include $ROOT/spice/dt_biquad.spice
.include $ROOT/spice/dt_logic.spice
.include $ROOT/spice/dt_macro.spice

* Word sequence: reset, a fractional word that leaves the error states
* nonzero, the quarter-scale word, then the three-quarter word at tstep.
* Clock stops (held low) after tstop, which the capture run uses.
.param tclk   = 8.138e-9
.param trst   = {2*tclk}
.param tfrac  = {14*tclk}
.param tstep  = 0.3e-6
.param tstop  = 1
.param word_frac  = 17749
.param word_low   = 16384
.param word_high  = 49152
.param trim_code  = 6
.param twin   = 0.1e-9

* ============================================================================
* Supplies and reference
* ============================================================================
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
iref  iref_src iref 10u
riref iref_src 0 10meg
vsrc  iref_src 0 0

* ============================================================================
* Clock, reset, word and trim through a real source impedance
* ============================================================================
vclkraw clkraw 0 pulse(0 1 {tclk/2} 100p 100p {tclk/2-100p} {tclk})
vclken  clken  0 pwl(0 1 {tstop} 1 {tstop+100p} 0)
bclk    clk_src 0 v={vddd}*v(clkraw)*v(clken)
rclk    clk_src clk 50
vrst    rst_src 0 pwl(0 0 {trst} 0 {trst+100p} {vddd})
rrst    rst_src rst_n 50

vw0  w0_src 0 pwl(0 {vddd*(floor(word_frac/pow(2,0)) - 2*floor(word_frac/pow(2,1)))} {tfrac} {vddd*(floor(word_frac/pow(2,0)) - 2*floor(word_frac/pow(2,1)))} {tfrac+100p} {vddd*(floor(word_low/pow(2,0)) - 2*floor(word_low/pow(2,1)))}
+ {tstep} {vddd*(floor(word_low/pow(2,0)) - 2*floor(word_low/pow(2,1)))} {tstep+100p} {vddd*(floor(word_high/pow(2,0)) - 2*floor(word_high/pow(2,1)))})
rw0  w0_src word0 50
vw1  w1_src 0 pwl(0 {vddd*(floor(word_frac/pow(2,1)) - 2*floor(word_frac/pow(2,2)))} {tfrac} {vddd*(floor(word_frac/pow(2,1)) - 2*floor(word_frac/pow(2,2)))} {tfrac+100p} {vddd*(floor(word_low/pow(2,1)) - 2*floor(word_low/pow(2,2)))}
+ {tstep} {vddd*(floor(word_low/pow(2,1)) - 2*floor(word_low/pow(2,2)))} {tstep+100p} {vddd*(floor(word_high/pow(2,1)) - 2*floor(word_high/pow(2,2)))})
rw1  w1_src word1 50
vw2  w2_src 0 pwl(0 {vddd*(floor(word_frac/pow(2,2)) - 2*floor(word_frac/pow(2,3)))} {tfrac} {vddd*(floor(word_frac/pow(2,2)) - 2*floor(word_frac/pow(2,3)))} {tfrac+100p} {vddd*(floor(word_low/pow(2,2)) - 2*floor(word_low/pow(2,3)))}
+ {tstep} {vddd*(floor(word_low/pow(2,2)) - 2*floor(word_low/pow(2,3)))} {tstep+100p} {vddd*(floor(word_high/pow(2,2)) - 2*floor(word_high/pow(2,3)))})
rw2  w2_src word2 50
vw3  w3_src 0 pwl(0 {vddd*(floor(word_frac/pow(2,3)) - 2*floor(word_frac/pow(2,4)))} {tfrac} {vddd*(floor(word_frac/pow(2,3)) - 2*floor(word_frac/pow(2,4)))} {tfrac+100p} {vddd*(floor(word_low/pow(2,3)) - 2*floor(word_low/pow(2,4)))}
+ {tstep} {vddd*(floor(word_low/pow(2,3)) - 2*floor(word_low/pow(2,4)))} {tstep+100p} {vddd*(floor(word_high/pow(2,3)) - 2*floor(word_high/pow(2,4)))})
rw3  w3_src word3 50
vw4  w4_src 0 pwl(0 {vddd*(floor(word_frac/pow(2,4)) - 2*floor(word_frac/pow(2,5)))} {tfrac} {vddd*(floor(word_frac/pow(2,4)) - 2*floor(word_frac/pow(2,5)))} {tfrac+100p} {vddd*(floor(word_low/pow(2,4)) - 2*floor(word_low/pow(2,5)))}
+ {tstep} {vddd*(floor(word_low/pow(2,4)) - 2*floor(word_low/pow(2,5)))} {tstep+100p} {vddd*(floor(word_high/pow(2,4)) - 2*floor(word_high/pow(2,5)))})
rw4  w4_src word4 50
vw5  w5_src 0 pwl(0 {vddd*(floor(word_frac/pow(2,5)) - 2*floor(word_frac/pow(2,6)))} {tfrac} {vddd*(floor(word_frac/pow(2,5)) - 2*floor(word_frac/pow(2,6)))} {tfrac+100p} {vddd*(floor(word_low/pow(2,5)) - 2*floor(word_low/pow(2,6)))}
+ {tstep} {vddd*(floor(word_low/pow(2,5)) - 2*floor(word_low/pow(2,6)))} {tstep+100p} {vddd*(floor(word_high/pow(2,5)) - 2*floor(word_high/pow(2,6)))})
rw5  w5_src word5 50
vw6  w6_src 0 pwl(0 {vddd*(floor(word_frac/pow(2,6)) - 2*floor(word_frac/pow(2,7)))} {tfrac} {vddd*(floor(word_frac/pow(2,6)) - 2*floor(word_frac/pow(2,7)))} {tfrac+100p} {vddd*(floor(word_low/pow(2,6)) - 2*floor(word_low/pow(2,7)))}
+ {tstep} {vddd*(floor(word_low/pow(2,6)) - 2*floor(word_low/pow(2,7)))} {tstep+100p} {vddd*(floor(word_high/pow(2,6)) - 2*floor(word_high/pow(2,7)))})
rw6  w6_src word6 50
vw7  w7_src 0 pwl(0 {vddd*(floor(word_frac/pow(2,7)) - 2*floor(word_frac/pow(2,8)))} {tfrac} {vddd*(floor(word_frac/pow(2,7)) - 2*floor(word_frac/pow(2,8)))} {tfrac+100p} {vddd*(floor(word_low/pow(2,7)) - 2*floor(word_low/pow(2,8)))}
+ {tstep} {vddd*(floor(word_low/pow(2,7)) - 2*floor(word_low/pow(2,8)))} {tstep+100p} {vddd*(floor(word_high/pow(2,7)) - 2*floor(word_high/pow(2,8)))})
rw7  w7_src word7 50
vw8  w8_src 0 pwl(0 {vddd*(floor(word_frac/pow(2,8)) - 2*floor(word_frac/pow(2,9)))} {tfrac} {vddd*(floor(word_frac/pow(2,8)) - 2*floor(word_frac/pow(2,9)))} {tfrac+100p} {vddd*(floor(word_low/pow(2,8)) - 2*floor(word_low/pow(2,9)))}
+ {tstep} {vddd*(floor(word_low/pow(2,8)) - 2*floor(word_low/pow(2,9)))} {tstep+100p} {vddd*(floor(word_high/pow(2,8)) - 2*floor(word_high/pow(2,9)))})
rw8  w8_src word8 50
vw9  w9_src 0 pwl(0 {vddd*(floor(word_frac/pow(2,9)) - 2*floor(word_frac/pow(2,10)))} {tfrac} {vddd*(floor(word_frac/pow(2,9)) - 2*floor(word_frac/pow(2,10)))} {tfrac+100p} {vddd*(floor(word_low/pow(2,9)) - 2*floor(word_low/pow(2,10)))}
+ {tstep} {vddd*(floor(word_low/pow(2,9)) - 2*floor(word_low/pow(2,10)))} {tstep+100p} {vddd*(floor(word_high/pow(2,9)) - 2*floor(word_high/pow(2,10)))})
rw9  w9_src word9 50
vw10 w10_src 0 pwl(0 {vddd*(floor(word_frac/pow(2,10)) - 2*floor(word_frac/pow(2,11)))} {tfrac} {vddd*(floor(word_frac/pow(2,10)) - 2*floor(word_frac/pow(2,11)))} {tfrac+100p} {vddd*(floor(word_low/pow(2,10)) - 2*floor(word_low/pow(2,11)))}
+ {tstep} {vddd*(floor(word_low/pow(2,10)) - 2*floor(word_low/pow(2,11)))} {tstep+100p} {vddd*(floor(word_high/pow(2,10)) - 2*floor(word_high/pow(2,11)))})
rw10 w10_src word10 50
vw11 w11_src 0 pwl(0 {vddd*(floor(word_frac/pow(2,11)) - 2*floor(word_frac/pow(2,12)))} {tfrac} {vddd*(floor(word_frac/pow(2,11)) - 2*floor(word_frac/pow(2,12)))} {tfrac+100p} {vddd*(floor(word_low/pow(2,11)) - 2*floor(word_low/pow(2,12)))}
+ {tstep} {vddd*(floor(word_low/pow(2,11)) - 2*floor(word_low/pow(2,12)))} {tstep+100p} {vddd*(floor(word_high/pow(2,11)) - 2*floor(word_high/pow(2,12)))})
rw11 w11_src word11 50
vw12 w12_src 0 pwl(0 {vddd*(floor(word_frac/pow(2,12)) - 2*floor(word_frac/pow(2,13)))} {tfrac} {vddd*(floor(word_frac/pow(2,12)) - 2*floor(word_frac/pow(2,13)))} {tfrac+100p} {vddd*(floor(word_low/pow(2,12)) - 2*floor(word_low/pow(2,13)))}
+ {tstep} {vddd*(floor(word_low/pow(2,12)) - 2*floor(word_low/pow(2,13)))} {tstep+100p} {vddd*(floor(word_high/pow(2,12)) - 2*floor(word_high/pow(2,13)))})
rw12 w12_src word12 50
vw13 w13_src 0 pwl(0 {vddd*(floor(word_frac/pow(2,13)) - 2*floor(word_frac/pow(2,14)))} {tfrac} {vddd*(floor(word_frac/pow(2,13)) - 2*floor(word_frac/pow(2,14)))} {tfrac+100p} {vddd*(floor(word_low/pow(2,13)) - 2*floor(word_low/pow(2,14)))}
+ {tstep} {vddd*(floor(word_low/pow(2,13)) - 2*floor(word_low/pow(2,14)))} {tstep+100p} {vddd*(floor(word_high/pow(2,13)) - 2*floor(word_high/pow(2,14)))})
rw13 w13_src word13 50
vw14 w14_src 0 pwl(0 {vddd*(floor(word_frac/pow(2,14)) - 2*floor(word_frac/pow(2,15)))} {tfrac} {vddd*(floor(word_frac/pow(2,14)) - 2*floor(word_frac/pow(2,15)))} {tfrac+100p} {vddd*(floor(word_low/pow(2,14)) - 2*floor(word_low/pow(2,15)))}
+ {tstep} {vddd*(floor(word_low/pow(2,14)) - 2*floor(word_low/pow(2,15)))} {tstep+100p} {vddd*(floor(word_high/pow(2,14)) - 2*floor(word_high/pow(2,15)))})
rw14 w14_src word14 50
vw15 w15_src 0 pwl(0 {vddd*(floor(word_frac/pow(2,15)) - 2*floor(word_frac/pow(2,16)))} {tfrac} {vddd*(floor(word_frac/pow(2,15)) - 2*floor(word_frac/pow(2,16)))} {tfrac+100p} {vddd*(floor(word_low/pow(2,15)) - 2*floor(word_low/pow(2,16)))}
+ {tstep} {vddd*(floor(word_low/pow(2,15)) - 2*floor(word_low/pow(2,16)))} {tstep+100p} {vddd*(floor(word_high/pow(2,15)) - 2*floor(word_high/pow(2,16)))})
rw15 w15_src word15 50
vt0 t0_src 0 {vdd*(floor(trim_code/pow(2,0)) - 2*floor(trim_code/pow(2,1)))}
rt0 t0_src trim0 50
vt1 t1_src 0 {vdd*(floor(trim_code/pow(2,1)) - 2*floor(trim_code/pow(2,2)))}
rt1 t1_src trim1 50
vt2 t2_src 0 {vdd*(floor(trim_code/pow(2,2)) - 2*floor(trim_code/pow(2,3)))}
rt2 t2_src trim2 50
vt3 t3_src 0 {vdd*(floor(trim_code/pow(2,3)) - 2*floor(trim_code/pow(2,4)))}
rt3 t3_src trim3 50

* ============================================================================
* Macro and board
* ============================================================================
xdut clk rst_n word0 word1 word2 word3 word4 word5 word6 word7
+ word8 word9 word10 word11 word12 word13 word14 word15
+ trim0 trim1 trim2 trim3 iref outp outn vdda 0 vddd 0 dt_macro
rbp outp 0 100k
cbp outp 0 10p
rbn outn 0 100k
cbn outn 0 10p

.control
set num_threads=1
tran 0.1n 0.2u
rusage all
wrdata slice.dat v(outp) v(outn) v(xdut.dacp) v(xdut.dacn) v(xdut.therm8) v(xdut.therm9) v(clk)
echo "step_v = 0"
.endc
.end
