* ============================================================================
* dt_logic.spice       Modulator and decoder RTL with kit output buffers
* ============================================================================

.subckt dt_logic CLK RST_N
+ WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7 WORD8 WORD9 WORD10 WORD11
+ WORD12 WORD13 WORD14 WORD15 DEM
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9
+ THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18
+ THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27
+ THERM28 THERM29 THERM30
+ VDDD VSSD

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------

* Nodes run MSB first into din = {DEM, WORD[15:0], RST_N, CLK}
Ain [
+ %vd(DEM VSSD)
+ %vd(WORD15 VSSD) %vd(WORD14 VSSD) %vd(WORD13 VSSD) %vd(WORD12 VSSD)
+ %vd(WORD11 VSSD) %vd(WORD10 VSSD) %vd(WORD9 VSSD) %vd(WORD8 VSSD)
+ %vd(WORD7 VSSD) %vd(WORD6 VSSD) %vd(WORD5 VSSD) %vd(WORD4 VSSD)
+ %vd(WORD3 VSSD) %vd(WORD2 VSSD) %vd(WORD1 VSSD) %vd(WORD0 VSSD)
+ %vd(RST_N VSSD) %vd(CLK VSSD)
+ ] [
+ dem_d
+ word15_d word14_d word13_d word12_d word11_d word10_d word9_d word8_d
+ word7_d word6_d word5_d word4_d word3_d word2_d word1_d word0_d rst_n_d
+ clk_d
+ ] dt_logic_in

* Single threshold at mid-supply, so no input ever reads as unknown
.model dt_logic_in adc_bridge
+ in_low     = {0.5*vddd}
+ in_high    = {0.5*vddd}
+ rise_delay = 10p
+ fall_delay = 10p

* ----------------------------------------------------------------------------
* RTL
* ----------------------------------------------------------------------------

Alogic [
+ dem_d
+ word15_d word14_d word13_d word12_d word11_d word10_d word9_d word8_d
+ word7_d word6_d word5_d word4_d word3_d word2_d word1_d word0_d rst_n_d
+ clk_d
+ ] [
+ therm30_d therm29_d therm28_d therm27_d therm26_d therm25_d therm24_d
+ therm23_d therm22_d therm21_d therm20_d therm19_d therm18_d therm17_d
+ therm16_d therm15_d therm14_d therm13_d therm12_d therm11_d therm10_d
+ therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d
+ therm1_d therm0_d
+ ] dt_logic_rtl

* The input bridge (10 ps), this delay and half the output edge (25 ps) add
* up to the clock-to-output time of sg13g2_dfrbpq_1 in the typical Liberty
* (155 ps). The whole-macro step bench sets the value of its own corner. The
* card stays on one line, because ngspice keeps the case of a path only on a
* line that names d_cosim.
.model dt_logic_rtl d_cosim simulation="$ROOT/build/cosim/dt_logic_cosim.so" delay=120p irreversible=1

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------

Aout [
+ therm30_d therm29_d therm28_d therm27_d therm26_d therm25_d therm24_d
+ therm23_d therm22_d therm21_d therm20_d therm19_d therm18_d therm17_d
+ therm16_d therm15_d therm14_d therm13_d therm12_d therm11_d therm10_d
+ therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d
+ therm1_d therm0_d
+ ] [
+ %vd(therm30_a VSSD) %vd(therm29_a VSSD) %vd(therm28_a VSSD)
+ %vd(therm27_a VSSD) %vd(therm26_a VSSD) %vd(therm25_a VSSD)
+ %vd(therm24_a VSSD) %vd(therm23_a VSSD) %vd(therm22_a VSSD)
+ %vd(therm21_a VSSD) %vd(therm20_a VSSD) %vd(therm19_a VSSD)
+ %vd(therm18_a VSSD) %vd(therm17_a VSSD) %vd(therm16_a VSSD)
+ %vd(therm15_a VSSD) %vd(therm14_a VSSD) %vd(therm13_a VSSD)
+ %vd(therm12_a VSSD) %vd(therm11_a VSSD) %vd(therm10_a VSSD)
+ %vd(therm9_a VSSD) %vd(therm8_a VSSD) %vd(therm7_a VSSD) %vd(therm6_a VSSD)
+ %vd(therm5_a VSSD) %vd(therm4_a VSSD) %vd(therm3_a VSSD) %vd(therm2_a VSSD)
+ %vd(therm1_a VSSD) %vd(therm0_a VSSD)
+ ] dt_logic_out

* 50 ps edges, about those of a kit flip-flop output
.model dt_logic_out dac_bridge
+ out_low    = 0
+ out_high   = {vddd}
+ out_undef  = {0.5*vddd}
+ input_load = 1f
+ t_rise     = 50p
+ t_fall     = 50p

* ----------------------------------------------------------------------------
* Line drivers
* ----------------------------------------------------------------------------

* buf_2 because each line runs the length of the unit-cell row
Xbuf0  THERM0  therm0_a  VDDD VSSD sg13g2_buf_2
Xbuf1  THERM1  therm1_a  VDDD VSSD sg13g2_buf_2
Xbuf2  THERM2  therm2_a  VDDD VSSD sg13g2_buf_2
Xbuf3  THERM3  therm3_a  VDDD VSSD sg13g2_buf_2
Xbuf4  THERM4  therm4_a  VDDD VSSD sg13g2_buf_2
Xbuf5  THERM5  therm5_a  VDDD VSSD sg13g2_buf_2
Xbuf6  THERM6  therm6_a  VDDD VSSD sg13g2_buf_2
Xbuf7  THERM7  therm7_a  VDDD VSSD sg13g2_buf_2
Xbuf8  THERM8  therm8_a  VDDD VSSD sg13g2_buf_2
Xbuf9  THERM9  therm9_a  VDDD VSSD sg13g2_buf_2
Xbuf10 THERM10 therm10_a VDDD VSSD sg13g2_buf_2
Xbuf11 THERM11 therm11_a VDDD VSSD sg13g2_buf_2
Xbuf12 THERM12 therm12_a VDDD VSSD sg13g2_buf_2
Xbuf13 THERM13 therm13_a VDDD VSSD sg13g2_buf_2
Xbuf14 THERM14 therm14_a VDDD VSSD sg13g2_buf_2
Xbuf15 THERM15 therm15_a VDDD VSSD sg13g2_buf_2
Xbuf16 THERM16 therm16_a VDDD VSSD sg13g2_buf_2
Xbuf17 THERM17 therm17_a VDDD VSSD sg13g2_buf_2
Xbuf18 THERM18 therm18_a VDDD VSSD sg13g2_buf_2
Xbuf19 THERM19 therm19_a VDDD VSSD sg13g2_buf_2
Xbuf20 THERM20 therm20_a VDDD VSSD sg13g2_buf_2
Xbuf21 THERM21 therm21_a VDDD VSSD sg13g2_buf_2
Xbuf22 THERM22 therm22_a VDDD VSSD sg13g2_buf_2
Xbuf23 THERM23 therm23_a VDDD VSSD sg13g2_buf_2
Xbuf24 THERM24 therm24_a VDDD VSSD sg13g2_buf_2
Xbuf25 THERM25 therm25_a VDDD VSSD sg13g2_buf_2
Xbuf26 THERM26 therm26_a VDDD VSSD sg13g2_buf_2
Xbuf27 THERM27 therm27_a VDDD VSSD sg13g2_buf_2
Xbuf28 THERM28 therm28_a VDDD VSSD sg13g2_buf_2
Xbuf29 THERM29 therm29_a VDDD VSSD sg13g2_buf_2
Xbuf30 THERM30 therm30_a VDDD VSSD sg13g2_buf_2

.ends dt_logic
