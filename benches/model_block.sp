* model_block.sp   node admittances of the biquad and its cutoff, for the model

* ============================================================================
* Models and parameters
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vddd=1.2
.param trim_code=7
.param code_from=9 code_to=9 t_lines=30n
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
* Static clock and thermometer lines at code 9
* ============================================================================
* The clock stays low, so every latch is transparent and shows its line.
vclk  clk_src 0 0
rclk  clk_src clk_in 50
xclkb clk clk_in vddd 0 sg13g2_buf_8
xwclk clk 0 cparasitic c=30f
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

* As in the trim bench: the array's logic nets start at the levels of the
* code that the lines hold, with the clock low, and a plain Newton start
* converges from there; more iterations at the last gmin step when cold.
.param array_code = {code_from}
.param array_clock = 0
.include $ROOT/benches/parts/array_nodesets.inc
.options itl1=500 itl2=500

* ============================================================================
* Small-signal drives
* ============================================================================
* Differential currents into the DAC nodes, into node x and into the output,
* one pair switched on for each analysis. Node x lies inside the filter, and
* its flattened name reaches it. None of them carries DC current.
iacp  0 dacp      dc 0 ac 0.5
iacn  0 dacn      dc 0 ac 0.5 180
ixp   0 xf.xb.xp  dc 0 ac 0
ixn   0 xf.xb.xn  dc 0 ac 0
iop   0 outp      dc 0 ac 0
ion   0 outn      dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- operating point, for the transconductor sweeps -------------------
op
echo "node dacp = $&v(dacp)"
echo "node dacn = $&v(dacn)"
echo "node xp = $&v(xf.xb.xp)"
echo "node xn = $&v(xf.xb.xn)"
echo "node outp = $&v(outp)"
echo "node outn = $&v(outn)"
echo "node cmx = $&v(xf.cmx)"
echo "node cmo = $&v(xf.cmo)"
echo "node gm_vbp = $&v(gm_vbp)"
echo "node gm_vbn = $&v(gm_vbn)"

* ---- transistors' cutoff ----------------------------------------------
ac dec 50 10k 10meg
let gain = vdb(outp, outn)
meas ac gain_dc find gain at=10k > /dev/null
let corner_level = gain_dc - 3.0103
meas ac fc when gain = corner_level > /dev/null
echo "transistor_cutoff_hz = $&fc"

* ---- two-port of nodes x and o ----------------------------------------
* A unit current into x and then into o; the four voltages give the
* impedance matrix, whose inverse holds each node's own admittance.
alter @iacp[acmag] = 0
alter @iacn[acmag] = 0
alter @ixp[acmag] = 0.5
alter @ixn[acmag] = 0.5
alter @ixn[acphase] = 180
ac lin 1 1meg 1meg
wrdata inject_x.txt v(xf.xb.xp, xf.xb.xn) v(outp, outn)
alter @ixp[acmag] = 0
alter @ixn[acmag] = 0
alter @iop[acmag] = 0.5
alter @ion[acmag] = 0.5
alter @ion[acphase] = 180
ac lin 1 1meg 1meg
wrdata inject_o.txt v(xf.xb.xp, xf.xb.xn) v(outp, outn)
.endc
.end
