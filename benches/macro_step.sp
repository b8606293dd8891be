* macro_step.sp   whole macro, word step from 1/4 to 3/4 of full scale

* ============================================================================
* Models and parameters
* ============================================================================
* The macro_step command bench sets trim_code from this corner's block capture,
* the DAC hold levels and the logic delay, and starts every node of the filter
* at the block's operating point at code 9 by .ic.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vddd=1.2
.include sg13g2_stdcell.spice
.include $ROOT/spice/dt_dac.spice
.include $ROOT/spice/dt_biquad.spice
.include $ROOT/spice/dt_logic.spice
.include $ROOT/spice/dt_macro.spice
.param trim_code = 7
.param dem       = 0

* Start and word sequence. The clock is high at the operating point, so the
* array holds start_code (9, the quarter-scale code) from its nodesets. Reset
* is asserted just after t = 0 for three clocks. A fractional word then leaves
* the error states nonzero, the quarter-scale word follows at tfrac, and the
* three-quarter word at tstep. The DAC hold below keeps the reset code and the
* fractional word away from the filter, so no take-back word is needed and
* word_back equals word_frac.
.param start_code = 9
.param tclk      = 8.138e-9
.param trst      = {3*tclk}
.param tback     = {4*tclk}
.param tfrac     = {9*tclk}
.param tstep     = 200e-9
.param word_back = 17749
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
vdem  dem 0 {dem*vddd}

* ============================================================================
* Macro and board
* ============================================================================
xdut clk rst_n word0 word1 word2 word3 word4 word5 word6 word7
+ word8 word9 word10 word11 word12 word13 word14 word15
+ trim0 trim1 trim2 trim3 dem iref outp outn vdda 0 vddd 0 dt_macro
rbp outp 0 100k
cbp outp 0 10p
rbn outn 0 100k
cbn outn 0 10p

* ============================================================================
* DAC hold
* ============================================================================
* Switches hold the DAC nodes at the block's levels at code 9 until trelease,
* so the filter stays at its operating point while the logic leaves reset.
* The quarter-scale word settles into the code cycle 9, 9, 8, 10. The hold
* ends three quarters through a clock at code 10, mid high phase with the
* latches closed: from there the running sum of the code less 9 averages zero
* over the cycle, so the release puts no net charge into node x. The switches
* reach the macro's DAC nets by their flattened names (xdut.dacp), which
* ngspice joins like any other node.
.param dac_hold_p = 0
.param dac_hold_n = 0
.param trelease   = {16.75*tclk}
vholdp  hold_p    0 {dac_hold_p}
vholdn  hold_n    0 {dac_hold_n}
vhold   hold_ctl  0 pwl(0 1 {trelease} 1 {trelease+100p} 0)
sholdp  xdut.dacp hold_p hold_ctl 0 dac_hold
sholdn  xdut.dacn hold_n hold_ctl 0 dac_hold
.model dac_hold sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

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

* ---- waveforms for the command bench ----------------------------------
* The bench measures the levels, the settling and the latches from these.
set wr_singlescale
set wr_vecnames
wrdata macro_step.txt v(outp) v(outn)
wrdata node_x.txt v(xdut.xfilter.xb.xp) v(xdut.xfilter.xb.xn)
wrdata latch_timing.txt v(xdut.clk_int) $thermometer_lines $latch_outputs
.endc
.end
