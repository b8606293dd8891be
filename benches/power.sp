* power.sp   analog supply power at mid code with the clock running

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
.param trim_code = 6

* Reset for three clocks, then 0x8000 (codes 15 and 16 in turn).
.param tclk      = 8.138e-9
.param trst      = {3*tclk}
.param tfrac     = {12*tclk}
.param tstep     = 1
.param word_frac = 32768
.param word_low  = 32768
.param word_high = 32768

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
vclk  clk_src 0 pulse(0 {vddd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk  clk_src clk 50
vrst  rst_src 0 pwl(0 0 {trst} 0 {trst+100p} {vddd})
rrst  rst_src rst_n 50

vw0  w0_src 0 pwl(0 {vddd*(floor(word_frac/1) - 2*floor(word_frac/2))} {tfrac} {vddd*(floor(word_frac/1) - 2*floor(word_frac/2))} {tfrac+100p} {vddd*(floor(word_low/1) - 2*floor(word_low/2))}
+ {tstep} {vddd*(floor(word_low/1) - 2*floor(word_low/2))} {tstep+100p} {vddd*(floor(word_high/1) - 2*floor(word_high/2))})
rw0  w0_src word0 50
vw1  w1_src 0 pwl(0 {vddd*(floor(word_frac/2) - 2*floor(word_frac/4))} {tfrac} {vddd*(floor(word_frac/2) - 2*floor(word_frac/4))} {tfrac+100p} {vddd*(floor(word_low/2) - 2*floor(word_low/4))}
+ {tstep} {vddd*(floor(word_low/2) - 2*floor(word_low/4))} {tstep+100p} {vddd*(floor(word_high/2) - 2*floor(word_high/4))})
rw1  w1_src word1 50
vw2  w2_src 0 pwl(0 {vddd*(floor(word_frac/4) - 2*floor(word_frac/8))} {tfrac} {vddd*(floor(word_frac/4) - 2*floor(word_frac/8))} {tfrac+100p} {vddd*(floor(word_low/4) - 2*floor(word_low/8))}
+ {tstep} {vddd*(floor(word_low/4) - 2*floor(word_low/8))} {tstep+100p} {vddd*(floor(word_high/4) - 2*floor(word_high/8))})
rw2  w2_src word2 50
vw3  w3_src 0 pwl(0 {vddd*(floor(word_frac/8) - 2*floor(word_frac/16))} {tfrac} {vddd*(floor(word_frac/8) - 2*floor(word_frac/16))} {tfrac+100p} {vddd*(floor(word_low/8) - 2*floor(word_low/16))}
+ {tstep} {vddd*(floor(word_low/8) - 2*floor(word_low/16))} {tstep+100p} {vddd*(floor(word_high/8) - 2*floor(word_high/16))})
rw3  w3_src word3 50
vw4  w4_src 0 pwl(0 {vddd*(floor(word_frac/16) - 2*floor(word_frac/32))} {tfrac} {vddd*(floor(word_frac/16) - 2*floor(word_frac/32))} {tfrac+100p} {vddd*(floor(word_low/16) - 2*floor(word_low/32))}
+ {tstep} {vddd*(floor(word_low/16) - 2*floor(word_low/32))} {tstep+100p} {vddd*(floor(word_high/16) - 2*floor(word_high/32))})
rw4  w4_src word4 50
vw5  w5_src 0 pwl(0 {vddd*(floor(word_frac/32) - 2*floor(word_frac/64))} {tfrac} {vddd*(floor(word_frac/32) - 2*floor(word_frac/64))} {tfrac+100p} {vddd*(floor(word_low/32) - 2*floor(word_low/64))}
+ {tstep} {vddd*(floor(word_low/32) - 2*floor(word_low/64))} {tstep+100p} {vddd*(floor(word_high/32) - 2*floor(word_high/64))})
rw5  w5_src word5 50
vw6  w6_src 0 pwl(0 {vddd*(floor(word_frac/64) - 2*floor(word_frac/128))} {tfrac} {vddd*(floor(word_frac/64) - 2*floor(word_frac/128))} {tfrac+100p} {vddd*(floor(word_low/64) - 2*floor(word_low/128))}
+ {tstep} {vddd*(floor(word_low/64) - 2*floor(word_low/128))} {tstep+100p} {vddd*(floor(word_high/64) - 2*floor(word_high/128))})
rw6  w6_src word6 50
vw7  w7_src 0 pwl(0 {vddd*(floor(word_frac/128) - 2*floor(word_frac/256))} {tfrac} {vddd*(floor(word_frac/128) - 2*floor(word_frac/256))} {tfrac+100p} {vddd*(floor(word_low/128) - 2*floor(word_low/256))}
+ {tstep} {vddd*(floor(word_low/128) - 2*floor(word_low/256))} {tstep+100p} {vddd*(floor(word_high/128) - 2*floor(word_high/256))})
rw7  w7_src word7 50
vw8  w8_src 0 pwl(0 {vddd*(floor(word_frac/256) - 2*floor(word_frac/512))} {tfrac} {vddd*(floor(word_frac/256) - 2*floor(word_frac/512))} {tfrac+100p} {vddd*(floor(word_low/256) - 2*floor(word_low/512))}
+ {tstep} {vddd*(floor(word_low/256) - 2*floor(word_low/512))} {tstep+100p} {vddd*(floor(word_high/256) - 2*floor(word_high/512))})
rw8  w8_src word8 50
vw9  w9_src 0 pwl(0 {vddd*(floor(word_frac/512) - 2*floor(word_frac/1024))} {tfrac} {vddd*(floor(word_frac/512) - 2*floor(word_frac/1024))} {tfrac+100p} {vddd*(floor(word_low/512) - 2*floor(word_low/1024))}
+ {tstep} {vddd*(floor(word_low/512) - 2*floor(word_low/1024))} {tstep+100p} {vddd*(floor(word_high/512) - 2*floor(word_high/1024))})
rw9  w9_src word9 50
vw10 w10_src 0 pwl(0 {vddd*(floor(word_frac/1024) - 2*floor(word_frac/2048))} {tfrac} {vddd*(floor(word_frac/1024) - 2*floor(word_frac/2048))} {tfrac+100p} {vddd*(floor(word_low/1024) - 2*floor(word_low/2048))}
+ {tstep} {vddd*(floor(word_low/1024) - 2*floor(word_low/2048))} {tstep+100p} {vddd*(floor(word_high/1024) - 2*floor(word_high/2048))})
rw10 w10_src word10 50
vw11 w11_src 0 pwl(0 {vddd*(floor(word_frac/2048) - 2*floor(word_frac/4096))} {tfrac} {vddd*(floor(word_frac/2048) - 2*floor(word_frac/4096))} {tfrac+100p} {vddd*(floor(word_low/2048) - 2*floor(word_low/4096))}
+ {tstep} {vddd*(floor(word_low/2048) - 2*floor(word_low/4096))} {tstep+100p} {vddd*(floor(word_high/2048) - 2*floor(word_high/4096))})
rw11 w11_src word11 50
vw12 w12_src 0 pwl(0 {vddd*(floor(word_frac/4096) - 2*floor(word_frac/8192))} {tfrac} {vddd*(floor(word_frac/4096) - 2*floor(word_frac/8192))} {tfrac+100p} {vddd*(floor(word_low/4096) - 2*floor(word_low/8192))}
+ {tstep} {vddd*(floor(word_low/4096) - 2*floor(word_low/8192))} {tstep+100p} {vddd*(floor(word_high/4096) - 2*floor(word_high/8192))})
rw12 w12_src word12 50
vw13 w13_src 0 pwl(0 {vddd*(floor(word_frac/8192) - 2*floor(word_frac/16384))} {tfrac} {vddd*(floor(word_frac/8192) - 2*floor(word_frac/16384))} {tfrac+100p} {vddd*(floor(word_low/8192) - 2*floor(word_low/16384))}
+ {tstep} {vddd*(floor(word_low/8192) - 2*floor(word_low/16384))} {tstep+100p} {vddd*(floor(word_high/8192) - 2*floor(word_high/16384))})
rw13 w13_src word13 50
vw14 w14_src 0 pwl(0 {vddd*(floor(word_frac/16384) - 2*floor(word_frac/32768))} {tfrac} {vddd*(floor(word_frac/16384) - 2*floor(word_frac/32768))} {tfrac+100p} {vddd*(floor(word_low/16384) - 2*floor(word_low/32768))}
+ {tstep} {vddd*(floor(word_low/16384) - 2*floor(word_low/32768))} {tstep+100p} {vddd*(floor(word_high/16384) - 2*floor(word_high/32768))})
rw14 w14_src word14 50
vw15 w15_src 0 pwl(0 {vddd*(floor(word_frac/32768) - 2*floor(word_frac/65536))} {tfrac} {vddd*(floor(word_frac/32768) - 2*floor(word_frac/65536))} {tfrac+100p} {vddd*(floor(word_low/32768) - 2*floor(word_low/65536))}
+ {tstep} {vddd*(floor(word_low/32768) - 2*floor(word_low/65536))} {tstep+100p} {vddd*(floor(word_high/32768) - 2*floor(word_high/65536))})
rw15 w15_src word15 50
vt0 t0_src 0 {vdd*(floor(trim_code/1) - 2*floor(trim_code/2))}
rt0 t0_src trim0 1k
vt1 t1_src 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
rt1 t1_src trim1 1k
vt2 t2_src 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
rt2 t2_src trim2 1k
vt3 t3_src 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
rt3 t3_src trim3 1k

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
set xtrtol=7
option reltol=1e-3
tran 1n 0.3u 0 1n
meas tran supply avg i(vdda) from=0.1u to=0.3u > /dev/null
meas tran rail avg v(vdda) from=0.1u to=0.3u > /dev/null
let pa_mw = -1000*supply*rail
if pa_mw > 0.1
  echo "pa_mw = $&pa_mw"
end
.endc
.end
