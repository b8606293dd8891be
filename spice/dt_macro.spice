* ============================================================================
* dt_macro.spice   delta-tune analog macro with its logic
* ============================================================================

.subckt dt_macro CLK RST_N
+ WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7
+ WORD8 WORD9 WORD10 WORD11 WORD12 WORD13 WORD14 WORD15
+ TRIM0 TRIM1 TRIM2 TRIM3 DEM IREF OUTP OUTN VDDA VSSA VDDD VSSD

* clock tree ------------------------------------------------------------------
* One kit buffer drives the latch row and the logic, so both see one edge.
* buf_8 because the row clock load is about 31 latches and 160 fF of wire,
* which the extracted array carries. The wire here runs from the buffer to
* the array's clock port and the logic, about 150 um at 0.2 fF/um.
xclkbuf clk_int CLK VDDD VSSD sg13g2_buf_8
xwclkin CLK     VSSD cparasitic c=20f
xwclk   clk_int VSSD cparasitic c=30f

* modulator and thermometer decoder -----------------------------------------
xlogic clk_int RST_N
+ WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7
+ WORD8 WORD9 WORD10 WORD11 WORD12 WORD13 WORD14 WORD15 DEM
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ VDDD VSSD dt_logic

* thermometer lines along the cell row, about 120 um each at 0.2 fF/um
xwt0  therm0  VSSD cparasitic c=25f
xwt1  therm1  VSSD cparasitic c=25f
xwt2  therm2  VSSD cparasitic c=25f
xwt3  therm3  VSSD cparasitic c=25f
xwt4  therm4  VSSD cparasitic c=25f
xwt5  therm5  VSSD cparasitic c=25f
xwt6  therm6  VSSD cparasitic c=25f
xwt7  therm7  VSSD cparasitic c=25f
xwt8  therm8  VSSD cparasitic c=25f
xwt9  therm9  VSSD cparasitic c=25f
xwt10 therm10 VSSD cparasitic c=25f
xwt11 therm11 VSSD cparasitic c=25f
xwt12 therm12 VSSD cparasitic c=25f
xwt13 therm13 VSSD cparasitic c=25f
xwt14 therm14 VSSD cparasitic c=25f
xwt15 therm15 VSSD cparasitic c=25f
xwt16 therm16 VSSD cparasitic c=25f
xwt17 therm17 VSSD cparasitic c=25f
xwt18 therm18 VSSD cparasitic c=25f
xwt19 therm19 VSSD cparasitic c=25f
xwt20 therm20 VSSD cparasitic c=25f
xwt21 therm21 VSSD cparasitic c=25f
xwt22 therm22 VSSD cparasitic c=25f
xwt23 therm23 VSSD cparasitic c=25f
xwt24 therm24 VSSD cparasitic c=25f
xwt25 therm25 VSSD cparasitic c=25f
xwt26 therm26 VSSD cparasitic c=25f
xwt27 therm27 VSSD cparasitic c=25f
xwt28 therm28 VSSD cparasitic c=25f
xwt29 therm29 VSSD cparasitic c=25f
xwt30 therm30 VSSD cparasitic c=25f

* unit-cell array -----------------------------------------------------------
xdac therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ clk_int dacp dacn vbp vbc VDDA VSSA dt_dac

* bias ----------------------------------------------------------------------
xbias IREF vbp vbc vcmx vcmo VDDA VSSA dt_bias
xcore gm_vbp gm_vbn VDDA VSSA dt_gmcore
xwiref IREF VSSA cparasitic c=50f

* filter --------------------------------------------------------------------
xfilter dacp dacn OUTP OUTN vcmx vcmo TRIM0 TRIM1 TRIM2 TRIM3 gm_vbp gm_vbn
+ VDDA VSSA dt_biquad
.ends dt_macro
