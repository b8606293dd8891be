* trim.sp   block capture of a code step, trim procedure, cutoff at the returned code

* ============================================================================
* Models and parameters
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vddd=1.2
.param trim_code=7
.param code_from=13 code_to=18 t_lines=30n
* The capture's code step, 13 to 18 (48 mV differential at the output), is kept
* small so that the capture reads the small-signal cutoff that .ac gives. At ff,
* 125 C, 1.08 V with high passives the step from code 9 to 22 (125 mV) drives
* node x out of its sinks' range and the ratio error reads +1.99%; 11 to 20
* reads +1.00%, 12 to 19 +0.58%, 13 to 18 +0.23% and 15 to 17 -0.17% (the .ac
* ratio error alone), so the large-step error goes with the square of the step.
.include sg13g2_stdcell.spice
.include $ROOT/spice/dt_dac.spice
.include $ROOT/spice/dt_biquad.spice

* ============================================================================
* Supplies and reference
* ============================================================================
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
iref  iref_src iref 10u
riref iref_src 0 10meg
vsrc  iref_src 0 0

* ============================================================================
* Clock and thermometer lines through kit cells
* ============================================================================
* The latches are transparent while CLK is low. One rising edge at 20 ns
* closes them, the lines move from code 13 to code 18 at 30 ns, the falling
* edge at 40 ns loads the step, and the clock is then held low.
vclk  clk_src 0 pwl(0 0 20n 0 20.1n {vddd} 40n {vddd} 40.1n 0)
rclk  clk_src clk_in 50
xclkb clk clk_in vddd 0 sg13g2_buf_8
xwclk clk 0 cparasitic c=30f ; buffer to the array port, as in the macro
.include $ROOT/benches/parts/lines.inc

* ============================================================================
* Array, bias, filter and board
* ============================================================================
xdac therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ clk dacp dacn vbp vbc vdda 0 dt_dac
xbias iref vbp vbc vcmx vcmo vdda 0 dt_bias
xcore gm_vbp gm_vbn vdda 0 dt_gmcore
xf dacp dacn outp outn vcmx vcmo trim0 trim1 trim2 trim3 gm_vbp gm_vbn
+ vdda 0 dt_biquad
.include $ROOT/benches/parts/trim_code.inc
rbp outp 0 100k
cbp outp 0 10p
rbn outn 0 100k
cbn outn 0 10p

.nodeset v(gm_vbp)={vdd-0.55} v(gm_vbn)=0.3
.nodeset v(xcore.sense)={vdd-0.15} v(xcore.kick)=0 v(xcore.dio)=0.25
.nodeset v(vbp)={vdd-0.6} v(vbc)={vdd-0.85} v(iref)=0.5 v(vcmx)=0.24 v(vcmo)=0.28
.include $ROOT/benches/parts/filter_nodesets.inc

* The cell array's logic nets start at the levels of the code that the lines
* hold at the operating point, with the clock low. From there a plain Newton
* start converges (26 iterations at tt, against 1271 of gmin stepping without
* them). Newton limits raised: at ss, -40 C the first operating point needed
* more than the default iterations at the last gmin step.
.param array_code = {code_from}
.param array_clock = 0
.include $ROOT/benches/parts/array_nodesets.inc
.options itl1=500 itl2=500

* small-signal drive for the cutoff check, zero in the transient
iacp 0 dacp dc 0 ac 0.5
iacn 0 dacn dc 0 ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The level at code 22 serves the whole-macro step alone, which sets this to 1.
set block_levels = 0
option reltol=1e-3

* ---- capture at the nominal code --------------------------------------
* Steps of up to 5 ns: the 1 ns of the print step alone held the run to
* 3200 points. At ss_cold the fitted cutoff moved by 0.02% and the code not
* at all, in 55 s in place of 135 s.
tran 1n 3.2u 0 5n
wrdata capture.txt v(outp) v(outn)
shell PYTHONPATH=$ROOT python3 -m delta_tune.spicetrim capture.txt --code 7 --capture capture.csv --raw code.raw

* ---- returned code ----------------------------------------------------
* The procedure writes no raw file when it fails. load then leaves the
* transient plot current, where code and predicted_hz keep the values below.
* The prediction is kept in a variable, because the later analyses make new
* plots that do not see this one's vectors.
let code = -1
let predicted_hz = -1
load code.raw
let returned = code
set predicted = $&predicted_hz
echo "trim_code = $&returned"
let valid = 0
if (returned >= 0) & (returned <= 15) & (returned = floor(returned)) & (predicted_hz > 0)
  let valid = 1
end

* ---- cutoff at the returned code, then the block levels -------------
* The cutoff is read by .ac about the operating point at the capture's first
* code. The levels at codes 9 and 22 (the quarter and three-quarter words)
* are plain words, read by the whole-macro step alone, which also starts its
* filter from every node of the operating point at code 9 (block_op_9.raw).
* The trim code, the lines and the start levels of the array and the filter
* follow their parameters, so each is set by alterparam and the circuit is
* built again (the run keeps its sample's mismatch). An op after moving the
* trim code by alter left the filter's segment sources at the nominal code's
* start levels, and one after moving the lines left 13 cells at their old
* state; at ss, -40 C each then failed 500 Newton iterations and went through
* gmin stepping.
if valid = 1
  set returned_code = "$&returned"
  alterparam trim_code = $returned_code
  reset
  op

  ac dec 50 10k 10meg
  let gain = vdb(outp, outn)
  meas ac gain_dc find gain at=10k > /dev/null
  let corner_level = gain_dc - 3.0103
  meas ac fc when gain = corner_level > /dev/null
  let cutoff_mhz = fc/1e6
  let ratio_error = 100*(fc - $predicted)/$predicted
  echo "cutoff_mhz = $&cutoff_mhz"
  echo "ratio_error_pct = $&ratio_error"

  if $block_levels = 1
    * lines 0 to 8 high from the start: code 9
    alterparam code_from = 9
    alterparam code_to = 9
    alterparam array_code = 9
    reset
    op
    let outp_9 = v(outp)
    let outn_9 = v(outn)
    let xp_9 = v(xf.xb.xp)
    let xn_9 = v(xf.xb.xn)
    echo "block level at code 9: outp $&outp_9 outn $&outn_9 xp $&xp_9 xn $&xn_9"
    set filetype = ascii
    write block_op_9.raw

    * lines 0 to 21 high from the start: code 22
    alterparam code_from = 22
    alterparam code_to = 22
    alterparam array_code = 22
    reset
    op
    let outp_22 = v(outp)
    let outn_22 = v(outn)
    let xp_22 = v(xf.xb.xp)
    let xn_22 = v(xf.xb.xn)
    echo "block level at code 22: outp $&outp_22 outn $&outn_22 xp $&xp_22 xn $&xn_22"
  end
end
.endc
.end
