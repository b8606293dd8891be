* ============================================================================
* front.inc   supplies, reference, bias and the DAC held at a static code
* ============================================================================
* Needs .param vdd, dac_code and trim_code. Leaves the nodes vdda, dacp, dacn,
* vcmx, vcmo, gm_vbp, gm_vbn and trim0..trim3 for the filter.

vdda  vdda 0 {vdd}
iref  iref_src iref 10u
riref iref_src 0 10meg
vsrc  iref_src 0 0

xbias iref vbp vbc vcmx vcmo vdda 0 dt_bias
xcore gm_vbp gm_vbn vdda 0 dt_gmcore

* Without these the operating point failed gmin and source stepping at ss,
* -40 C and fell back to a transient start.
.nodeset v(gm_vbp)={vdd-0.55} v(gm_vbn)=0.3
.nodeset v(xcore.sense)={vdd-0.15} v(xcore.kick)=0 v(xcore.dio)=0.25
.nodeset v(vbp)={vdd-0.6} v(vbc)={vdd-0.85} v(iref)=0.5 v(vcmx)=0.24 v(vcmo)=0.28

* static thermometer code, clock low so that every latch is transparent
vclk clk 0 0
vd0  d0_src 0 {dac_code > 0 ? vdd : 0}
rd0  d0_src d0 1k
vd1  d1_src 0 {dac_code > 1 ? vdd : 0}
rd1  d1_src d1 1k
vd2  d2_src 0 {dac_code > 2 ? vdd : 0}
rd2  d2_src d2 1k
vd3  d3_src 0 {dac_code > 3 ? vdd : 0}
rd3  d3_src d3 1k
vd4  d4_src 0 {dac_code > 4 ? vdd : 0}
rd4  d4_src d4 1k
vd5  d5_src 0 {dac_code > 5 ? vdd : 0}
rd5  d5_src d5 1k
vd6  d6_src 0 {dac_code > 6 ? vdd : 0}
rd6  d6_src d6 1k
vd7  d7_src 0 {dac_code > 7 ? vdd : 0}
rd7  d7_src d7 1k
vd8  d8_src 0 {dac_code > 8 ? vdd : 0}
rd8  d8_src d8 1k
vd9  d9_src 0 {dac_code > 9 ? vdd : 0}
rd9  d9_src d9 1k
vd10 d10_src 0 {dac_code > 10 ? vdd : 0}
rd10 d10_src d10 1k
vd11 d11_src 0 {dac_code > 11 ? vdd : 0}
rd11 d11_src d11 1k
vd12 d12_src 0 {dac_code > 12 ? vdd : 0}
rd12 d12_src d12 1k
vd13 d13_src 0 {dac_code > 13 ? vdd : 0}
rd13 d13_src d13 1k
vd14 d14_src 0 {dac_code > 14 ? vdd : 0}
rd14 d14_src d14 1k
vd15 d15_src 0 {dac_code > 15 ? vdd : 0}
rd15 d15_src d15 1k
vd16 d16_src 0 {dac_code > 16 ? vdd : 0}
rd16 d16_src d16 1k
vd17 d17_src 0 {dac_code > 17 ? vdd : 0}
rd17 d17_src d17 1k
vd18 d18_src 0 {dac_code > 18 ? vdd : 0}
rd18 d18_src d18 1k
vd19 d19_src 0 {dac_code > 19 ? vdd : 0}
rd19 d19_src d19 1k
vd20 d20_src 0 {dac_code > 20 ? vdd : 0}
rd20 d20_src d20 1k
vd21 d21_src 0 {dac_code > 21 ? vdd : 0}
rd21 d21_src d21 1k
vd22 d22_src 0 {dac_code > 22 ? vdd : 0}
rd22 d22_src d22 1k
vd23 d23_src 0 {dac_code > 23 ? vdd : 0}
rd23 d23_src d23 1k
vd24 d24_src 0 {dac_code > 24 ? vdd : 0}
rd24 d24_src d24 1k
vd25 d25_src 0 {dac_code > 25 ? vdd : 0}
rd25 d25_src d25 1k
vd26 d26_src 0 {dac_code > 26 ? vdd : 0}
rd26 d26_src d26 1k
vd27 d27_src 0 {dac_code > 27 ? vdd : 0}
rd27 d27_src d27 1k
vd28 d28_src 0 {dac_code > 28 ? vdd : 0}
rd28 d28_src d28 1k
vd29 d29_src 0 {dac_code > 29 ? vdd : 0}
rd29 d29_src d29 1k
vd30 d30_src 0 {dac_code > 30 ? vdd : 0}
rd30 d30_src d30 1k
xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30
+ clk dacp dacn vbp vbc vdda 0 dt_dac

* start levels of the array's logic nets at this code, clock low
.param array_code = {dac_code}
.param array_clock = 0
.include $ROOT/benches/parts/array_nodesets.inc

* static trim code
.include $ROOT/benches/parts/trim_code.inc
