delta-tune logic co-simulation demo

* ============================================================================
* cosim_demo.sp        Logic co-simulation with kit buffers and checker
* ============================================================================

.param vdd  = 1.2
.param vddd = 1.2
.param tclk = {1/122.88e6}

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include $ROOT/spice/dt_logic.spice

.options method=gear

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vvddd VDDD 0 {vddd}
Vvssd VSSD 0 0

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------

* Rising edge k starts at (k + 0.5) tclk. buf_4 stands in for the clock
* driver of the unit-cell row.
Vclk    clk_source 0 PULSE(0 {vddd} {0.5*tclk} 100p 100p {0.5*tclk-100p} {tclk})
Rclk    clk_source clk_in 50
Xclkbuf CLK clk_in VDDD VSSD sg13g2_buf_4
XCWclk  CLK 0 cparasitic c=5f

* ----------------------------------------------------------------------------
* Reset and word
* ----------------------------------------------------------------------------

* Inputs change a quarter period after rising edges 4, 24 and 48. Reset is
* released after edge 4, then the word runs 0x5555 for 20 clocks, 0x4000 for
* 24 clocks and 0xC000 to the end.
.param t1 = {4.75*tclk}
.param t2 = {24.75*tclk}
.param t3 = {48.75*tclk}

Vrst   rst_source 0 PWL(0 0 {t1} 0 {t1+100p} {vddd})
Rrst   rst_source RST_N 50

Vword15   word_15   0 PWL(0 {vddd} {t1} {vddd} {t1+100p} 0 {t3} 0 {t3+100p} {vddd})
Vword14   word_14   0 PWL(0 0 {t1} 0 {t1+100p} {vddd})
Vwordeven word_even 0 PWL(0 0 {t1} 0 {t1+100p} {vddd} {t2} {vddd} {t2+100p} 0)
Vwordlow  word_low  0 0

Rword15 word_15   WORD15 50
Rword14 word_14   WORD14 50
Rword0  word_even WORD0  50
Rword2  word_even WORD2  50
Rword4  word_even WORD4  50
Rword6  word_even WORD6  50
Rword8  word_even WORD8  50
Rword10 word_even WORD10 50
Rword12 word_even WORD12 50
Rword1  word_low  WORD1  50
Rword3  word_low  WORD3  50
Rword5  word_low  WORD5  50
Rword7  word_low  WORD7  50
Rword9  word_low  WORD9  50
Rword11 word_low  WORD11 50
Rword13 word_low  WORD13 50

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

Xlogic CLK RST_N
+ WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7 WORD8 WORD9 WORD10 WORD11
+ WORD12 WORD13 WORD14 WORD15
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9
+ THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18
+ THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27
+ THERM28 THERM29 THERM30
+ VDDD VSSD dt_logic

* ----------------------------------------------------------------------------
* Line loads
* ----------------------------------------------------------------------------

* Wire load and an inverter in place of each unit-cell latch input
XCW0  THERM0  0 cparasitic c=5f
XCW1  THERM1  0 cparasitic c=5f
XCW2  THERM2  0 cparasitic c=5f
XCW3  THERM3  0 cparasitic c=5f
XCW4  THERM4  0 cparasitic c=5f
XCW5  THERM5  0 cparasitic c=5f
XCW6  THERM6  0 cparasitic c=5f
XCW7  THERM7  0 cparasitic c=5f
XCW8  THERM8  0 cparasitic c=5f
XCW9  THERM9  0 cparasitic c=5f
XCW10 THERM10 0 cparasitic c=5f
XCW11 THERM11 0 cparasitic c=5f
XCW12 THERM12 0 cparasitic c=5f
XCW13 THERM13 0 cparasitic c=5f
XCW14 THERM14 0 cparasitic c=5f
XCW15 THERM15 0 cparasitic c=5f
XCW16 THERM16 0 cparasitic c=5f
XCW17 THERM17 0 cparasitic c=5f
XCW18 THERM18 0 cparasitic c=5f
XCW19 THERM19 0 cparasitic c=5f
XCW20 THERM20 0 cparasitic c=5f
XCW21 THERM21 0 cparasitic c=5f
XCW22 THERM22 0 cparasitic c=5f
XCW23 THERM23 0 cparasitic c=5f
XCW24 THERM24 0 cparasitic c=5f
XCW25 THERM25 0 cparasitic c=5f
XCW26 THERM26 0 cparasitic c=5f
XCW27 THERM27 0 cparasitic c=5f
XCW28 THERM28 0 cparasitic c=5f
XCW29 THERM29 0 cparasitic c=5f
XCW30 THERM30 0 cparasitic c=5f

Xlat0  lat0  THERM0  VDDD VSSD sg13g2_inv_1
Xlat1  lat1  THERM1  VDDD VSSD sg13g2_inv_1
Xlat2  lat2  THERM2  VDDD VSSD sg13g2_inv_1
Xlat3  lat3  THERM3  VDDD VSSD sg13g2_inv_1
Xlat4  lat4  THERM4  VDDD VSSD sg13g2_inv_1
Xlat5  lat5  THERM5  VDDD VSSD sg13g2_inv_1
Xlat6  lat6  THERM6  VDDD VSSD sg13g2_inv_1
Xlat7  lat7  THERM7  VDDD VSSD sg13g2_inv_1
Xlat8  lat8  THERM8  VDDD VSSD sg13g2_inv_1
Xlat9  lat9  THERM9  VDDD VSSD sg13g2_inv_1
Xlat10 lat10 THERM10 VDDD VSSD sg13g2_inv_1
Xlat11 lat11 THERM11 VDDD VSSD sg13g2_inv_1
Xlat12 lat12 THERM12 VDDD VSSD sg13g2_inv_1
Xlat13 lat13 THERM13 VDDD VSSD sg13g2_inv_1
Xlat14 lat14 THERM14 VDDD VSSD sg13g2_inv_1
Xlat15 lat15 THERM15 VDDD VSSD sg13g2_inv_1
Xlat16 lat16 THERM16 VDDD VSSD sg13g2_inv_1
Xlat17 lat17 THERM17 VDDD VSSD sg13g2_inv_1
Xlat18 lat18 THERM18 VDDD VSSD sg13g2_inv_1
Xlat19 lat19 THERM19 VDDD VSSD sg13g2_inv_1
Xlat20 lat20 THERM20 VDDD VSSD sg13g2_inv_1
Xlat21 lat21 THERM21 VDDD VSSD sg13g2_inv_1
Xlat22 lat22 THERM22 VDDD VSSD sg13g2_inv_1
Xlat23 lat23 THERM23 VDDD VSSD sg13g2_inv_1
Xlat24 lat24 THERM24 VDDD VSSD sg13g2_inv_1
Xlat25 lat25 THERM25 VDDD VSSD sg13g2_inv_1
Xlat26 lat26 THERM26 VDDD VSSD sg13g2_inv_1
Xlat27 lat27 THERM27 VDDD VSSD sg13g2_inv_1
Xlat28 lat28 THERM28 VDDD VSSD sg13g2_inv_1
Xlat29 lat29 THERM29 VDDD VSSD sg13g2_inv_1
Xlat30 lat30 THERM30 VDDD VSSD sg13g2_inv_1

* ----------------------------------------------------------------------------
* Checker
* ----------------------------------------------------------------------------

* The inverter outputs are inverted back at the checker input. The demo has no
* latches, so the check here only shows that every line settles in time.
Achk_in [
+ CLK RST_N THERM30 THERM29 THERM28 THERM27 THERM26 THERM25 THERM24 THERM23
+ THERM22 THERM21 THERM20 THERM19 THERM18 THERM17 THERM16 THERM15 THERM14
+ THERM13 THERM12 THERM11 THERM10 THERM9 THERM8 THERM7 THERM6 THERM5 THERM4
+ THERM3 THERM2 THERM1 THERM0 lat30 lat29 lat28 lat27 lat26 lat25 lat24 lat23
+ lat22 lat21 lat20 lat19 lat18 lat17 lat16 lat15 lat14 lat13 lat12 lat11
+ lat10 lat9 lat8 lat7 lat6 lat5 lat4 lat3 lat2 lat1 lat0
+ ] [
+ clk_d rst_n_d therm30_d therm29_d therm28_d therm27_d therm26_d therm25_d
+ therm24_d therm23_d therm22_d therm21_d therm20_d therm19_d therm18_d
+ therm17_d therm16_d therm15_d therm14_d therm13_d therm12_d therm11_d
+ therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d
+ therm2_d therm1_d therm0_d lat30_d lat29_d lat28_d lat27_d lat26_d lat25_d
+ lat24_d lat23_d lat22_d lat21_d lat20_d lat19_d lat18_d lat17_d lat16_d
+ lat15_d lat14_d lat13_d lat12_d lat11_d lat10_d lat9_d lat8_d lat7_d lat6_d
+ lat5_d lat4_d lat3_d lat2_d lat1_d lat0_d
+ ] check_in

.model check_in adc_bridge
+ in_low     = {0.5*vddd}
+ in_high    = {0.5*vddd}
+ rise_delay = 10p
+ fall_delay = 10p

Achk [
+ clk_d rst_n_d therm30_d therm29_d therm28_d therm27_d therm26_d therm25_d
+ therm24_d therm23_d therm22_d therm21_d therm20_d therm19_d therm18_d
+ therm17_d therm16_d therm15_d therm14_d therm13_d therm12_d therm11_d
+ therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d
+ therm2_d therm1_d therm0_d ~lat30_d ~lat29_d ~lat28_d ~lat27_d ~lat26_d
+ ~lat25_d ~lat24_d ~lat23_d ~lat22_d ~lat21_d ~lat20_d ~lat19_d ~lat18_d
+ ~lat17_d ~lat16_d ~lat15_d ~lat14_d ~lat13_d ~lat12_d ~lat11_d ~lat10_d
+ ~lat9_d ~lat8_d ~lat7_d ~lat6_d ~lat5_d ~lat4_d ~lat3_d ~lat2_d ~lat1_d
+ ~lat0_d
+ ] [
+ count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ ] check_rtl

* One line, as for the logic. ngspice still lowers the case of sim_args.
.model check_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dt_latch_check.vvp"] delay=10p irreversible=2

Achk_out [
+ count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ ] [
+ count7 count6 count5 count4 count3 count2 count1 count0
+ ] check_out

.model check_out dac_bridge
+ out_low    = 0
+ out_high   = 1
+ out_undef  = 0.5
+ input_load = 1f
+ t_rise     = 10p
+ t_fall     = 10p

.control
set num_threads = 1
let clocks = 76
let tclk = 1/122.88e6
let tstop = clocks * tclk

* ----------------------------------------------------------------------------
* Transient, timed
* ----------------------------------------------------------------------------

* The quotes keep the redirection away from the ngspice parser.
shell 'date +%s.%N > cosim_demo.start'
tran 20p $&tstop 0 1n
shell 'date +%s.%N > cosim_demo.stop'

fopen start_file cosim_demo.start
fread start_text $start_file start_length
fclose $start_file
fopen stop_file cosim_demo.stop
fread stop_text $stop_file stop_length
fclose $stop_file
let time_per_clock_ms = 1000 * ($stop_text - $start_text) / clocks

let supply = v(VDDD)[0]
let half = supply / 2

* ----------------------------------------------------------------------------
* Both models alive
* ----------------------------------------------------------------------------

* d_cosim only warns when a library cannot be loaded, and the run goes on with
* its outputs low. So the lines must show code 16 during reset, and the checker
* reads 255 there. Every figure starts at -1 and keeps that value unless all
* of its samples were read. Samples go through meas, whose own printout is
* sent to /dev/null so that only the figures at the end appear.
let reset_time = 3 * tclk
let final_time = tstop - 0.1n

let reset_code = 0
let line = 0
repeat 31
  let level = -1
  meas tran level find v(THERM$&line) at=$&reset_time > /dev/null
  if level < 0
    let reset_code = -1000
  end
  let reset_code = reset_code + level / supply
  let line = line + 1
end
let alive = 0
if reset_code > 15.9 & reset_code < 16.1
  let alive = 1
end

* ----------------------------------------------------------------------------
* Checker count
* ----------------------------------------------------------------------------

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
if reset_count <> 255
  let alive = 0
end
let mismatches = -1
if alive > 0 & final_count >= 0
  let mismatches = final_count
end

* ----------------------------------------------------------------------------
* Delay from CLK to the lines
* ----------------------------------------------------------------------------

* THERM15 falls after edge 6, the first code after reset release, and
* THERM17 rises for the first time after edge 51, the first 0xC000 code.
let clk_to_therm_fall = -1
let clk_to_therm_rise = -1
meas tran clk_to_therm_fall trig v(CLK) val=$&half rise=7 targ v(THERM15) val=$&half fall=1 > /dev/null
meas tran clk_to_therm_rise trig v(CLK) val=$&half rise=52 targ v(THERM17) val=$&half rise=1 > /dev/null
let clk_to_therm_fall_ps = -1
let clk_to_therm_rise_ps = -1
if alive > 0 & clk_to_therm_fall > 0 & clk_to_therm_rise > 0
  let clk_to_therm_fall_ps = clk_to_therm_fall * 1e12
  let clk_to_therm_rise_ps = clk_to_therm_rise * 1e12
end

* ----------------------------------------------------------------------------
* Mean code just before the rising edges
* ----------------------------------------------------------------------------

* The word sampled at edge k reaches the lines after edge k + 2, so the codes
* of 0x4000 stand before edges 28 to 51 and those of 0xC000 before 52 to 75.
let sum_4000 = 0
let sum_c000 = 0
let edge = 28
repeat 48
  let sample_time = (edge + 0.5) * tclk - 0.5n
  let code = 0
  let line = 0
  repeat 31
    let level = -1
    meas tran level find v(THERM$&line) at=$&sample_time > /dev/null
    if level < 0
      let code = -1000
    end
    let code = code + level / supply
    let line = line + 1
  end
  if edge < 52
    let sum_4000 = sum_4000 + code
  else
    let sum_c000 = sum_c000 + code
  end
  let edge = edge + 1
end
let mean_4000 = -1
let mean_c000 = -1
if alive > 0 & sum_4000 >= 0 & sum_c000 >= 0
  let mean_4000 = sum_4000 / 24
  let mean_c000 = sum_c000 / 24
end

echo clocks = $&clocks
echo time_per_clock_ms = $&time_per_clock_ms
echo mismatches = $&mismatches
echo clk_to_therm_rise_ps = $&clk_to_therm_rise_ps
echo clk_to_therm_fall_ps = $&clk_to_therm_fall_ps
echo mean_code_4000 = $&mean_4000
echo mean_code_c000 = $&mean_c000
.endc

.end
