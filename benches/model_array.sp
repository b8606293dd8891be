* model_array.sp   unit currents and loads of the drawn array, for the model

* ============================================================================
* Models and parameters
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* The bias generator is a fixture of this testbench, not part of the array:
* its schematic feeds every cell the same VBP and VBC.
.include $ROOT/build/xschem/dt_bias.spice

* ============================================================================
* Supplies, reference and bias
* ============================================================================
vdda  vdda 0 {vdd}
iref  iref_src iref 10u
riref iref_src 0 10meg
vsrc  iref_src 0 0
xbias iref vbp vbc vcmx vcmo vdda 0 dt_bias

* ============================================================================
* Static thermometer code from the swept source
* ============================================================================
* A DC sweep, because a transient leaves each cell's own switching residue in
* its step. Each line sits at a rail at integer codes, so every step of the
* sweep turns on one more cell. The clock is held low and every latch is
* transparent.
vcode code 0 0
vclk  clk  0 0

bd0  d0  0 v={vdd}*0.5*(1+tanh(40*(v(code)-0.5)))
bd1  d1  0 v={vdd}*0.5*(1+tanh(40*(v(code)-1.5)))
bd2  d2  0 v={vdd}*0.5*(1+tanh(40*(v(code)-2.5)))
bd3  d3  0 v={vdd}*0.5*(1+tanh(40*(v(code)-3.5)))
bd4  d4  0 v={vdd}*0.5*(1+tanh(40*(v(code)-4.5)))
bd5  d5  0 v={vdd}*0.5*(1+tanh(40*(v(code)-5.5)))
bd6  d6  0 v={vdd}*0.5*(1+tanh(40*(v(code)-6.5)))
bd7  d7  0 v={vdd}*0.5*(1+tanh(40*(v(code)-7.5)))
bd8  d8  0 v={vdd}*0.5*(1+tanh(40*(v(code)-8.5)))
bd9  d9  0 v={vdd}*0.5*(1+tanh(40*(v(code)-9.5)))
bd10 d10 0 v={vdd}*0.5*(1+tanh(40*(v(code)-10.5)))
bd11 d11 0 v={vdd}*0.5*(1+tanh(40*(v(code)-11.5)))
bd12 d12 0 v={vdd}*0.5*(1+tanh(40*(v(code)-12.5)))
bd13 d13 0 v={vdd}*0.5*(1+tanh(40*(v(code)-13.5)))
bd14 d14 0 v={vdd}*0.5*(1+tanh(40*(v(code)-14.5)))
bd15 d15 0 v={vdd}*0.5*(1+tanh(40*(v(code)-15.5)))
bd16 d16 0 v={vdd}*0.5*(1+tanh(40*(v(code)-16.5)))
bd17 d17 0 v={vdd}*0.5*(1+tanh(40*(v(code)-17.5)))
bd18 d18 0 v={vdd}*0.5*(1+tanh(40*(v(code)-18.5)))
bd19 d19 0 v={vdd}*0.5*(1+tanh(40*(v(code)-19.5)))
bd20 d20 0 v={vdd}*0.5*(1+tanh(40*(v(code)-20.5)))
bd21 d21 0 v={vdd}*0.5*(1+tanh(40*(v(code)-21.5)))
bd22 d22 0 v={vdd}*0.5*(1+tanh(40*(v(code)-22.5)))
bd23 d23 0 v={vdd}*0.5*(1+tanh(40*(v(code)-23.5)))
bd24 d24 0 v={vdd}*0.5*(1+tanh(40*(v(code)-24.5)))
bd25 d25 0 v={vdd}*0.5*(1+tanh(40*(v(code)-25.5)))
bd26 d26 0 v={vdd}*0.5*(1+tanh(40*(v(code)-26.5)))
bd27 d27 0 v={vdd}*0.5*(1+tanh(40*(v(code)-27.5)))
bd28 d28 0 v={vdd}*0.5*(1+tanh(40*(v(code)-28.5)))
bd29 d29 0 v={vdd}*0.5*(1+tanh(40*(v(code)-29.5)))
bd30 d30 0 v={vdd}*0.5*(1+tanh(40*(v(code)-30.5)))

* ============================================================================
* Drawn array and its loads
* ============================================================================
xarray d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30
+ clk dacp dacn vbp vbc vdda 0 dt_array
* the loads of dt_dac, each returned through a current sense
xrloadp dacp loadp 0 rppd w=2e-6 l=7.7e-6 b=0 m=1
xrloadn dacn loadn 0 rppd w=2e-6 l=7.7e-6 b=0 m=1
vsensep loadp 0 0
vsensen loadn 0 0

* Each code flips one cell's latch and driver, whose old state then no
* longer exists, so every point ends in gmin stepping. Go there at once
* (noopiter) and after 20 iterations of the plain step (itl2): the currents
* move by about 2 ppm against the default limits, in under 60% of the time.
* The KLU solver was tried: 18% faster on a sample at 125 C, but at -40 C its
* gmin stepping met singular matrices and most runs never ended.
.options noopiter itl2=20

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcode 0 31 1
wrdata array_sweep.txt v(dacp) v(dacn) i(vsensep) i(vsensen)
.endc
.end
