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
.include $ROOT/spice/dt_dac.spice
.include $ROOT/spice/dt_biquad.spice
.include $ROOT/spice/dt_logic.spice
.include $ROOT/spice/dt_macro.spice
.param trim_code = 6

* Start and word sequence. The clock is high at the operating point, so the
* array holds start_code (9, the quarter-scale code) from its nodesets, and
* the filter starts at the block's level for that code by .ic. Reset is
* asserted just after t = 0, for three clocks, and then 0x0000 for eight
* clocks takes back the charge that the reset code (16) put into the filter,
* so that the window before tstep sits at the quarter-scale level. A
* fractional word leaves the error states nonzero before the quarter-scale
* word, and the three-quarter word follows at tstep.
.param start_code = 9
.param tclk      = 8.138e-9
.param trst      = {3*tclk}
.param tback     = {11*tclk}
.param tfrac     = {17*tclk}
.param tstep     = 200e-9
.param word_back = 0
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
vclk  clk_src 0 pulse({vddd} 0 0 100p 100p {tclk/2-100p} {tclk})
rclk  clk_src clk 50
vrst  rst_src 0 pwl(0 {vddd} 100p {vddd} 200p 0 {trst} 0 {trst+100p} {vddd})
rrst  rst_src rst_n 50
.include $ROOT/benches/parts/word.inc
.include $ROOT/benches/parts/trim_code.inc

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
* Latch outputs
* ============================================================================
* Start state and probe names of the array's latch outputs. The command bench
* checks them against the thermometer lines from the waveforms.
.include $ROOT/benches/parts/latch_outputs.inc

* The other nets of the array start at the levels of start_code with the clock
* high (its latch outputs by .ic above), and the rest of the macro as in the
* block benches.
.param array_code = {start_code}
.param array_clock = 1
.include $ROOT/benches/parts/macro_nodesets.inc

* The KLU solver: at tt, in a trial with steps of up to 2 ns, the run took
* 15.6 minutes in place of 18.9, with the same figures to 1e-4 of each. The
* 2 ns steps themselves saved no time and moved the hold margin by 14 ps, so
* the steps stay at 1 ns.
*
* Trapezoidal integration in place of the configuration's gear: over the first
* 400 ns at tt it took 9760 Newton iterations in place of 12452 (2438 accepted
* steps against 2945) and 22% less time, and moved the output by at most
* 0.033 mV, 0.03% of the step.
.options klu method=trap

.control
set num_threads=1
set xtrtol=7
option reltol=1e-3
let tstep = 200e-9
let tend = tstep + 1.6e-6
tran 1n $&tend 0 1n

* ---- levels -----------------------------------------------------------
* The block's static levels at codes 9 and 22 come from the block capture at
* this corner and the returned trim code. The command bench sets them here.
let block_low = 0
let block_high = 0
let vd = v(outp) - v(outn)
let before_from = tstep - 40e-9
let final_from = tend - 40e-9
let level_before = 0
let level_final = 0
meas tran level_before avg vd from=$&before_from to=$&tstep > /dev/null
meas tran level_final avg vd from=$&final_from to=$&tend > /dev/null
let block_step = block_high - block_low
let step = level_final - level_before

* ---- settling ---------------------------------------------------------
* Settling is judged against the block's static level at code 22, which a
* slow tail in the last 40 ns of the record does not move.
let band = 0.01*abs(block_step)
let error = abs(vd - block_high)
let last_error = error[length(error) - 1]
let settled_at = -1
if last_error < band
  meas tran settled_at when error=$&band fall=last > /dev/null
end
let settle = (settled_at - tstep)*1e6

* ---- figures ----------------------------------------------------------
* A flat output or a missing block level prints nothing.
if (abs(block_step) > 0.02) & (abs(step) > 0.02) & (settled_at > tstep)
  let final_error = 100*abs(level_final - block_high)/abs(block_step)
  let start_error = 100*abs(level_before - block_low)/abs(block_step)
  echo "settle_us = $&settle"
  echo "step_v = $&step"
  echo "final_error_pct = $&final_error"
  echo "start_error_pct = $&start_error"
end
set wr_singlescale
set wr_vecnames
wrdata macro_step.txt v(outp) v(outn)
wrdata latch_timing.txt v(xdut.clk_int) $thermometer_lines $latch_outputs
.endc
.end
