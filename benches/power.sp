* power.sp   analog supply power at mid code with the clock running

* ============================================================================
* Models and parameters
* ============================================================================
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

* Reset for three clocks, then 0x8000 (codes 15 and 16 in turn).
.param tclk      = 8.138e-9
.param trst      = {3*tclk}
.param tback     = {4*tclk}
.param tfrac     = {12*tclk}
.param tstep     = 1
.param word_back = 32768
.param word_frac = 32768
.param word_low  = 32768
.param word_high = 32768

* ============================================================================
* Supplies and reference
* ============================================================================
* IREF carries a small-signal part for the alive check alone. It moves every
* cell current, and the one-cell imbalance of the reset code puts a
* differential signal on the DAC nodes.
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
iref  iref_src iref dc 10u ac 1u
riref iref_src 0 10meg
vsrc  iref_src 0 0

* ============================================================================
* Clock, reset, word and trim through a real source impedance
* ============================================================================
vclk  clk_src 0 pulse(0 {vddd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk  clk_src clk 50
vrst  rst_src 0 pwl(0 0 {trst} 0 {trst+100p} {vddd})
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

* Start levels. At the operating point the logic's outputs are all low and
* the clock is low, so every latch passes code 0.
.param array_code = 0
.param array_clock = 0
.include $ROOT/benches/parts/macro_nodesets.inc

.control
set num_threads=1
set xtrtol=7
option reltol=1e-3

* ---- both cell-selection modes ---------------------------------------
* The thermometer code switches about one cell a clock at mid code, data-
* weighted averaging about 30, so each mode has its own power figure. Each
* mode is a new circuit (alterparam, reset) from the same operating point.
foreach mode 0 1
  alterparam dem = $mode
  reset

  * The filter must pass the DAC signal with about its designed gain of
  * 0.49 at the operating point of reset before the power means anything.
  * The gain is kept in a variable, because the transient makes a new plot.
  ac lin 1 10k 10k
  let gain = abs(v(outp, outn))/abs(v(xdut.dacp, xdut.dacn))
  set alive_gain = $&gain
  echo "gain $alive_gain from the DAC nodes at 10 kHz, DEM $mode"

  * The mean is taken over 12 clocks, six periods of the mid-code pattern
  * (codes 15 and 16 in turn, and in DEM mode a pointer that comes back every
  * two clocks). Over 0.1 to 0.3 us the DEM figure at tt was 1.8615 mW, over
  * 0.1 to 0.2 us 1.8625 mW, in two thirds of the run time.
  tran 1n 0.2u 0 1n
  meas tran supply avg i(vdda) from=0.1u to=0.2u > /dev/null
  meas tran rail avg v(vdda) from=0.1u to=0.2u > /dev/null
  let pa_mw = -1000*supply*rail
  if ($alive_gain > 0.3) & ($alive_gain < 0.8) & (pa_mw > 0.1)
    echo "pa_mw = $&pa_mw"
  end
  echo "analog supply power with DEM $mode: $&pa_mw mW"
end
.endc
.end
