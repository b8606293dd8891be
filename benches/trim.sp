* trim.sp   block capture of a code step, trim procedure, cutoff at the returned code

* ============================================================================
* Models and parameters
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vddd=1.2
.param trim_code=6
.include sg13g2_stdcell.spice
.include $ROOT/spice/dt_unit.spice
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
* closes them, the lines move from code 9 to code 22 at 30 ns, the falling
* edge at 40 ns loads the step, and the clock is then held low.
vclk  clk_src 0 pwl(0 0 20n 0 20.1n {vddd} 40n {vddd} 40.1n 0)
rclk  clk_src clk_in 50
xclkb clk clk_in vddd 0 sg13g2_buf_8
xwclk clk 0 cparasitic c=150f

vt0  t0_src 0 {vddd}
rt0  t0_src t0_in 50
xtb0  therm0 t0_in vddd 0 sg13g2_buf_2
xwt0  therm0 0 cparasitic c=25f
vt1  t1_src 0 {vddd}
rt1  t1_src t1_in 50
xtb1  therm1 t1_in vddd 0 sg13g2_buf_2
xwt1  therm1 0 cparasitic c=25f
vt2  t2_src 0 {vddd}
rt2  t2_src t2_in 50
xtb2  therm2 t2_in vddd 0 sg13g2_buf_2
xwt2  therm2 0 cparasitic c=25f
vt3  t3_src 0 {vddd}
rt3  t3_src t3_in 50
xtb3  therm3 t3_in vddd 0 sg13g2_buf_2
xwt3  therm3 0 cparasitic c=25f
vt4  t4_src 0 {vddd}
rt4  t4_src t4_in 50
xtb4  therm4 t4_in vddd 0 sg13g2_buf_2
xwt4  therm4 0 cparasitic c=25f
vt5  t5_src 0 {vddd}
rt5  t5_src t5_in 50
xtb5  therm5 t5_in vddd 0 sg13g2_buf_2
xwt5  therm5 0 cparasitic c=25f
vt6  t6_src 0 {vddd}
rt6  t6_src t6_in 50
xtb6  therm6 t6_in vddd 0 sg13g2_buf_2
xwt6  therm6 0 cparasitic c=25f
vt7  t7_src 0 {vddd}
rt7  t7_src t7_in 50
xtb7  therm7 t7_in vddd 0 sg13g2_buf_2
xwt7  therm7 0 cparasitic c=25f
vt8  t8_src 0 {vddd}
rt8  t8_src t8_in 50
xtb8  therm8 t8_in vddd 0 sg13g2_buf_2
xwt8  therm8 0 cparasitic c=25f
vt9  t9_src 0 pwl(0 0 30n 0 30.1n {vddd})
rt9  t9_src t9_in 50
xtb9  therm9 t9_in vddd 0 sg13g2_buf_2
xwt9  therm9 0 cparasitic c=25f
vt10 t10_src 0 pwl(0 0 30n 0 30.1n {vddd})
rt10 t10_src t10_in 50
xtb10 therm10 t10_in vddd 0 sg13g2_buf_2
xwt10 therm10 0 cparasitic c=25f
vt11 t11_src 0 pwl(0 0 30n 0 30.1n {vddd})
rt11 t11_src t11_in 50
xtb11 therm11 t11_in vddd 0 sg13g2_buf_2
xwt11 therm11 0 cparasitic c=25f
vt12 t12_src 0 pwl(0 0 30n 0 30.1n {vddd})
rt12 t12_src t12_in 50
xtb12 therm12 t12_in vddd 0 sg13g2_buf_2
xwt12 therm12 0 cparasitic c=25f
vt13 t13_src 0 pwl(0 0 30n 0 30.1n {vddd})
rt13 t13_src t13_in 50
xtb13 therm13 t13_in vddd 0 sg13g2_buf_2
xwt13 therm13 0 cparasitic c=25f
vt14 t14_src 0 pwl(0 0 30n 0 30.1n {vddd})
rt14 t14_src t14_in 50
xtb14 therm14 t14_in vddd 0 sg13g2_buf_2
xwt14 therm14 0 cparasitic c=25f
vt15 t15_src 0 pwl(0 0 30n 0 30.1n {vddd})
rt15 t15_src t15_in 50
xtb15 therm15 t15_in vddd 0 sg13g2_buf_2
xwt15 therm15 0 cparasitic c=25f
vt16 t16_src 0 pwl(0 0 30n 0 30.1n {vddd})
rt16 t16_src t16_in 50
xtb16 therm16 t16_in vddd 0 sg13g2_buf_2
xwt16 therm16 0 cparasitic c=25f
vt17 t17_src 0 pwl(0 0 30n 0 30.1n {vddd})
rt17 t17_src t17_in 50
xtb17 therm17 t17_in vddd 0 sg13g2_buf_2
xwt17 therm17 0 cparasitic c=25f
vt18 t18_src 0 pwl(0 0 30n 0 30.1n {vddd})
rt18 t18_src t18_in 50
xtb18 therm18 t18_in vddd 0 sg13g2_buf_2
xwt18 therm18 0 cparasitic c=25f
vt19 t19_src 0 pwl(0 0 30n 0 30.1n {vddd})
rt19 t19_src t19_in 50
xtb19 therm19 t19_in vddd 0 sg13g2_buf_2
xwt19 therm19 0 cparasitic c=25f
vt20 t20_src 0 pwl(0 0 30n 0 30.1n {vddd})
rt20 t20_src t20_in 50
xtb20 therm20 t20_in vddd 0 sg13g2_buf_2
xwt20 therm20 0 cparasitic c=25f
vt21 t21_src 0 pwl(0 0 30n 0 30.1n {vddd})
rt21 t21_src t21_in 50
xtb21 therm21 t21_in vddd 0 sg13g2_buf_2
xwt21 therm21 0 cparasitic c=25f
vt22 t22_src 0 0
rt22 t22_src t22_in 50
xtb22 therm22 t22_in vddd 0 sg13g2_buf_2
xwt22 therm22 0 cparasitic c=25f
vt23 t23_src 0 0
rt23 t23_src t23_in 50
xtb23 therm23 t23_in vddd 0 sg13g2_buf_2
xwt23 therm23 0 cparasitic c=25f
vt24 t24_src 0 0
rt24 t24_src t24_in 50
xtb24 therm24 t24_in vddd 0 sg13g2_buf_2
xwt24 therm24 0 cparasitic c=25f
vt25 t25_src 0 0
rt25 t25_src t25_in 50
xtb25 therm25 t25_in vddd 0 sg13g2_buf_2
xwt25 therm25 0 cparasitic c=25f
vt26 t26_src 0 0
rt26 t26_src t26_in 50
xtb26 therm26 t26_in vddd 0 sg13g2_buf_2
xwt26 therm26 0 cparasitic c=25f
vt27 t27_src 0 0
rt27 t27_src t27_in 50
xtb27 therm27 t27_in vddd 0 sg13g2_buf_2
xwt27 therm27 0 cparasitic c=25f
vt28 t28_src 0 0
rt28 t28_src t28_in 50
xtb28 therm28 t28_in vddd 0 sg13g2_buf_2
xwt28 therm28 0 cparasitic c=25f
vt29 t29_src 0 0
rt29 t29_src t29_in 50
xtb29 therm29 t29_in vddd 0 sg13g2_buf_2
xwt29 therm29 0 cparasitic c=25f
vt30 t30_src 0 0
rt30 t30_src t30_in 50
xtb30 therm30 t30_in vddd 0 sg13g2_buf_2
xwt30 therm30 0 cparasitic c=25f

* ============================================================================
* Array, bias, filter and board
* ============================================================================
xdac therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ clk dacp dacn vbp vbc vdda 0 dt_dac
xbias iref vbp vbc vcmx vcmo vdda 0 dt_bias
xcore gm_vbp gm_vbn vdda 0 dt_gmcore
.nodeset v(gm_vbp)={vdd-0.55} v(gm_vbn)=0.3
.nodeset v(vbp)={vdd-0.6} v(vbc)={vdd-0.85} v(iref)=0.5
xfilter dacp dacn outp outn vcmx vcmo trim0 trim1 trim2 trim3 gm_vbp gm_vbn
+ vdda 0 dt_biquad
vtr0 tr0_src 0 {vdd*(floor(trim_code/1) - 2*floor(trim_code/2))}
vtr1 tr1_src 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtr2 tr2_src 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtr3 tr3_src 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
rtr0 tr0_src trim0 1k
rtr1 tr1_src trim1 1k
rtr2 tr2_src trim2 1k
rtr3 tr3_src trim3 1k
rbp outp 0 100k
cbp outp 0 10p
rbn outn 0 100k
cbn outn 0 10p

* small-signal drive for the cutoff check, zero in the transient
iacp 0 dacp dc 0 ac 0.5
iacn 0 dacn dc 0 ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-3

* capture at the nominal code
tran 1n 3.2u
wrdata capture.txt v(outp) v(outn)
shell PYTHONPATH=$ROOT python3 -m delta_tune.spicetrim capture.txt --code 6 --capture capture.csv --raw code.raw

* cutoff at the returned code, same sample
load code.raw
let returned = code
echo "trim_code = $&returned"
alterparam trim_code = $&returned
reset

* quarter-scale levels at the returned code, for the whole-macro step
op
let quarter_outp = v(outp)
let quarter_outn = v(outn)
let quarter_xp = v(xfilter.xb.xp)
let quarter_xn = v(xfilter.xb.xn)
echo "quarter_outp = $&quarter_outp"
echo "quarter_outn = $&quarter_outn"
echo "quarter_xp = $&quarter_xp"
echo "quarter_xn = $&quarter_xn"
ac dec 50 10k 10meg
let gain = vdb(outp, outn)
meas ac gain_dc find gain at=10k
let corner_level = gain_dc - 3.0103
meas ac fc when gain = corner_level
let cutoff_mhz = fc/1e6
echo "cutoff_mhz = $&cutoff_mhz"
.endc
.end
