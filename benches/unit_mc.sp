* unit_mc.sp   unit current mismatch of the 31-cell array

* ============================================================================
* Models and parameters
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.08
.include $ROOT/spice/dt_unit.spice
.include $ROOT/spice/dt_dac.spice

* ============================================================================
* Supplies, reference and bias
* ============================================================================
vdda  vdda 0 {vdd}
iref  iref_src iref 10u
riref iref_src 0 10meg
vsrc  iref_src 0 0
xbias iref vbp vbc vcmx vcmo vdda 0 dt_bias

* ============================================================================
* Thermometer code rising one cell every 1.5 ns
* ============================================================================
* The clock is held low, so every latch is transparent. Each step is read
* 1.45 ns after its edge; the settling left is the same for every cell and
* cancels in sigma/mean.
vclk clk 0 0

vd0  d0  0 pwl(0 0 1.5n 0 1.6n {vdd})
vd1  d1  0 pwl(0 0 3.0n 0 3.1n {vdd})
vd2  d2  0 pwl(0 0 4.5n 0 4.6n {vdd})
vd3  d3  0 pwl(0 0 6.0n 0 6.1n {vdd})
vd4  d4  0 pwl(0 0 7.5n 0 7.6n {vdd})
vd5  d5  0 pwl(0 0 9.0n 0 9.1n {vdd})
vd6  d6  0 pwl(0 0 10.5n 0 10.6n {vdd})
vd7  d7  0 pwl(0 0 12.0n 0 12.1n {vdd})
vd8  d8  0 pwl(0 0 13.5n 0 13.6n {vdd})
vd9  d9  0 pwl(0 0 15.0n 0 15.1n {vdd})
vd10 d10 0 pwl(0 0 16.5n 0 16.6n {vdd})
vd11 d11 0 pwl(0 0 18.0n 0 18.1n {vdd})
vd12 d12 0 pwl(0 0 19.5n 0 19.6n {vdd})
vd13 d13 0 pwl(0 0 21.0n 0 21.1n {vdd})
vd14 d14 0 pwl(0 0 22.5n 0 22.6n {vdd})
vd15 d15 0 pwl(0 0 24.0n 0 24.1n {vdd})
vd16 d16 0 pwl(0 0 25.5n 0 25.6n {vdd})
vd17 d17 0 pwl(0 0 27.0n 0 27.1n {vdd})
vd18 d18 0 pwl(0 0 28.5n 0 28.6n {vdd})
vd19 d19 0 pwl(0 0 30.0n 0 30.1n {vdd})
vd20 d20 0 pwl(0 0 31.5n 0 31.6n {vdd})
vd21 d21 0 pwl(0 0 33.0n 0 33.1n {vdd})
vd22 d22 0 pwl(0 0 34.5n 0 34.6n {vdd})
vd23 d23 0 pwl(0 0 36.0n 0 36.1n {vdd})
vd24 d24 0 pwl(0 0 37.5n 0 37.6n {vdd})
vd25 d25 0 pwl(0 0 39.0n 0 39.1n {vdd})
vd26 d26 0 pwl(0 0 40.5n 0 40.6n {vdd})
vd27 d27 0 pwl(0 0 42.0n 0 42.1n {vdd})
vd28 d28 0 pwl(0 0 43.5n 0 43.6n {vdd})
vd29 d29 0 pwl(0 0 45.0n 0 45.1n {vdd})
vd30 d30 0 pwl(0 0 46.5n 0 46.6n {vdd})

* ============================================================================
* Array
* ============================================================================
xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30
+ clk dacp dacn vbp vbc vdda 0 dt_dac

.control
set num_threads=1
tran 0.1n 48n
let vdiff = v(dacp) - v(dacn)
meas tran level0 find vdiff at=1.45n
meas tran level1 find vdiff at=2.95n
meas tran level2 find vdiff at=4.45n
meas tran level3 find vdiff at=5.95n
meas tran level4 find vdiff at=7.45n
meas tran level5 find vdiff at=8.95n
meas tran level6 find vdiff at=10.45n
meas tran level7 find vdiff at=11.95n
meas tran level8 find vdiff at=13.45n
meas tran level9 find vdiff at=14.95n
meas tran level10 find vdiff at=16.45n
meas tran level11 find vdiff at=17.95n
meas tran level12 find vdiff at=19.45n
meas tran level13 find vdiff at=20.95n
meas tran level14 find vdiff at=22.45n
meas tran level15 find vdiff at=23.95n
meas tran level16 find vdiff at=25.45n
meas tran level17 find vdiff at=26.95n
meas tran level18 find vdiff at=28.45n
meas tran level19 find vdiff at=29.95n
meas tran level20 find vdiff at=31.45n
meas tran level21 find vdiff at=32.95n
meas tran level22 find vdiff at=34.45n
meas tran level23 find vdiff at=35.95n
meas tran level24 find vdiff at=37.45n
meas tran level25 find vdiff at=38.95n
meas tran level26 find vdiff at=40.45n
meas tran level27 find vdiff at=41.95n
meas tran level28 find vdiff at=43.45n
meas tran level29 find vdiff at=44.95n
meas tran level30 find vdiff at=46.45n
meas tran level31 find vdiff at=47.95n
let steps = vector(31)
let steps[0] = level1 - level0
let steps[1] = level2 - level1
let steps[2] = level3 - level2
let steps[3] = level4 - level3
let steps[4] = level5 - level4
let steps[5] = level6 - level5
let steps[6] = level7 - level6
let steps[7] = level8 - level7
let steps[8] = level9 - level8
let steps[9] = level10 - level9
let steps[10] = level11 - level10
let steps[11] = level12 - level11
let steps[12] = level13 - level12
let steps[13] = level14 - level13
let steps[14] = level15 - level14
let steps[15] = level16 - level15
let steps[16] = level17 - level16
let steps[17] = level18 - level17
let steps[18] = level19 - level18
let steps[19] = level20 - level19
let steps[20] = level21 - level20
let steps[21] = level22 - level21
let steps[22] = level23 - level22
let steps[23] = level24 - level23
let steps[24] = level25 - level24
let steps[25] = level26 - level25
let steps[26] = level27 - level26
let steps[27] = level28 - level27
let steps[28] = level29 - level28
let steps[29] = level30 - level29
let steps[30] = level31 - level30
let avg = mean(steps)
let dev = steps - avg
let sigma_pct = 100*sqrt(mean(dev*dev)*31/30)/avg
if avg > 0.015
  echo "sigma_pct = $&sigma_pct"
end
.endc
.end
