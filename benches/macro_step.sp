* macro_step.sp   whole macro, word step from 1/4 to 3/4 of full scale

* ============================================================================
* Models and parameters
* ============================================================================
* The macro_step command bench sets trim_code from this corner's block capture
* and starts the filter nodes at the quarter-scale levels of that capture.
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

* Word sequence: reset for three clocks, a fractional word that leaves the error
* states nonzero, the quarter-scale word, then the three-quarter word at tstep.
.param tclk      = 8.138e-9
.param trst      = {3*tclk}
.param tfrac     = {12*tclk}
.param tstep     = 200e-9
.param word_frac = 17749
.param word_low  = 16384
.param word_high = 49152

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

* ============================================================================
* Latch checker
* ============================================================================
* Compares, at every rising edge, the 31 latch outputs of the array with the
* thermometer lines that the logic drove one clock earlier.
Achk_in [
+ xdut.clk_int rst_n
+ xdut.therm30 xdut.therm29 xdut.therm28 xdut.therm27 xdut.therm26 xdut.therm25 xdut.therm24 xdut.therm23 xdut.therm22 xdut.therm21 xdut.therm20 xdut.therm19 xdut.therm18 xdut.therm17 xdut.therm16
+ xdut.therm15 xdut.therm14 xdut.therm13 xdut.therm12 xdut.therm11 xdut.therm10 xdut.therm9 xdut.therm8 xdut.therm7 xdut.therm6 xdut.therm5 xdut.therm4 xdut.therm3 xdut.therm2 xdut.therm1 xdut.therm0
+ xdut.xdac.xu30.q xdut.xdac.xu29.q xdut.xdac.xu28.q xdut.xdac.xu27.q xdut.xdac.xu26.q xdut.xdac.xu25.q xdut.xdac.xu24.q xdut.xdac.xu23.q xdut.xdac.xu22.q xdut.xdac.xu21.q xdut.xdac.xu20.q xdut.xdac.xu19.q xdut.xdac.xu18.q xdut.xdac.xu17.q xdut.xdac.xu16.q
+ xdut.xdac.xu15.q xdut.xdac.xu14.q xdut.xdac.xu13.q xdut.xdac.xu12.q xdut.xdac.xu11.q xdut.xdac.xu10.q xdut.xdac.xu9.q xdut.xdac.xu8.q xdut.xdac.xu7.q xdut.xdac.xu6.q xdut.xdac.xu5.q xdut.xdac.xu4.q xdut.xdac.xu3.q xdut.xdac.xu2.q xdut.xdac.xu1.q xdut.xdac.xu0.q
+ ] [
+ clk_d rst_n_d
+ therm30_d therm29_d therm28_d therm27_d therm26_d therm25_d therm24_d therm23_d therm22_d therm21_d therm20_d therm19_d therm18_d therm17_d therm16_d therm15_d therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d
+ latch30_d latch29_d latch28_d latch27_d latch26_d latch25_d latch24_d latch23_d latch22_d latch21_d latch20_d latch19_d latch18_d latch17_d latch16_d latch15_d latch14_d latch13_d latch12_d latch11_d latch10_d latch9_d latch8_d latch7_d latch6_d latch5_d latch4_d latch3_d latch2_d latch1_d latch0_d
+ ] check_in
.model check_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p
Achk [
+ clk_d rst_n_d
+ therm30_d therm29_d therm28_d therm27_d therm26_d therm25_d therm24_d therm23_d therm22_d therm21_d therm20_d therm19_d therm18_d therm17_d therm16_d therm15_d therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d
+ latch30_d latch29_d latch28_d latch27_d latch26_d latch25_d latch24_d latch23_d latch22_d latch21_d latch20_d latch19_d latch18_d latch17_d latch16_d latch15_d latch14_d latch13_d latch12_d latch11_d latch10_d latch9_d latch8_d latch7_d latch6_d latch5_d latch4_d latch3_d latch2_d latch1_d latch0_d
+ ] [
+ count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ ] check_rtl
.model check_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dt_latch_check.vvp"] delay=10p irreversible=2
Achk_out [
+ count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ ] [
+ count7 count6 count5 count4 count3 count2 count1 count0
+ ] check_out
.model check_out dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=10p t_fall=10p

.control
set num_threads=1
set xtrtol=7
option reltol=1e-3
let tstep = 200e-9
let tend = tstep + 1.6e-6
tran 1n $&tend 0 1n

* settled levels before and after the step
* The command bench replaces the first measure with the settled quarter-scale
* level of the trimmed block, because the reset code disturbs the record.
let vd = v(outp) - v(outn)
let before_from = tstep - 40e-9
let final_from = tend - 40e-9
meas tran level_before avg vd from=$&before_from to=$&tstep > /dev/null
meas tran level_final avg vd from=$&final_from to=$&tend > /dev/null
let step = level_final - level_before
let band = 0.01*abs(step)
let error = abs(vd - level_final)
let settled_at = -1
meas tran settled_at when error=$&band fall=last > /dev/null
let settle = (settled_at - tstep)*1e6

* checker count, read at the end and during reset (must read 255 there)
let reset_time = 2.5*8.138e-9
let final_time = tend - 0.5e-9
let reset_count = 0
let final_count = 0
let bit = 0
repeat 8
  let level = -1
  meas tran level find v(count$&bit) at=$&reset_time > /dev/null
  if level > 0.9
    let reset_count = reset_count + 2^bit
  end
  if level < 0 | (level > 0.1 & level < 0.9)
    let reset_count = -1000
  end
  let level = -1
  meas tran level find v(count$&bit) at=$&final_time > /dev/null
  if level > 0.9
    let final_count = final_count + 2^bit
  end
  if level < 0 | (level > 0.1 & level < 0.9)
    let final_count = -1000
  end
  let bit = bit + 1
end

* a flat output or a dead checker prints nothing
if (abs(step) > 0.02) & (settled_at > tstep)
  echo "settle_us = $&settle"
  echo "step_v = $&step"
end
if (reset_count = 255) & (final_count >= 0)
  echo "latch_mismatches = $&final_count"
end
set wr_singlescale
set wr_vecnames
wrdata macro_step.txt v(outp) v(outn)
.endc
.end
