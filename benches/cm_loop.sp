* cm_loop.sp   phase margin and error of both common-mode loops

* ============================================================================
* Models and parameters
* ============================================================================
* Each loop is broken by the Tian method where the amplifier diode drives the
* loop sinks. The probe sources are zero at DC, so the operating point is that
* of the closed loops. The loops are run at trim codes 0, 7 and 15, because
* the sinks switch with the tails.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param trim_code=0
.param dac_code=16
.include $ROOT/spice/dt_dac.spice
.include $ROOT/spice/dt_biquad.spice
.include $ROOT/benches/parts/front.inc

* ============================================================================
* Filter with both loops brought out, and the board
* ============================================================================
* The filter sits one level down, as xf.xb, so that the block benches'
* starting levels reach its nodes; the zero-volt sources name the sink side
* of each loop cmx and cmo, as in dt_biquad.
.subckt cm_loop_filter inp inn outp outn vcmx vcmo t0 t1 t2 t3 vbp vbn
+ cmxamp cmxsink cmoamp cmosink vdda vssa
xb inp inn outp outn vcmx vcmo t0 t1 t2 t3 vbp vbn cmxamp cmx cmoamp cmo
+ vdda vssa dt_biquad_cmfb
vsinkx cmx cmxsink 0
vsinko cmo cmosink 0
.ends cm_loop_filter

xf dacp dacn outp outn vcmx vcmo trim0 trim1 trim2 trim3 gm_vbp gm_vbn
+ cmxamp cmxsink cmoamp cmosink vdda 0 cm_loop_filter
rlp outp 0 100k
rln outn 0 100k
clp outp 0 10p
cln outn 0 10p

* Tian probes
vpx cmxsink cmxamp dc 0 ac 0
ipx 0 cmxamp dc 0 ac 0
vpo cmosink cmoamp dc 0 ac 0
ipo 0 cmoamp dc 0 ac 0

* Starting levels as in the block benches (those of the array are in
* front.inc), and both amplifier outputs near their levels. Without them the
* operating point failed gmin and source stepping and fell back to a
* transient start.
.include $ROOT/benches/parts/filter_nodesets.inc
.nodeset v(cmxamp)=0.325 v(cmoamp)=0.325

.control
set num_threads=1

foreach code 0 7 15
  alterparam trim_code = $code
  reset
  op
  * node x against its own reference, the output against VCMO
  let ex = 1000*((v(xf.xb.xp) + v(xf.xb.xn))/2 - v(xf.xb.xref))
  let eo = 1000*((v(outp) + v(outn))/2 - v(vcmo))
  echo "cm_error_mv = $&ex"
  echo "cm_error_mv = $&eo"

  * ---- x loop, then output loop -------------------------------------------
  foreach loop x o
    set amp = cm{$loop}amp
    set sink = cm{$loop}sink
    alter vp{$loop} acmag=1
    ac dec 40 10k 1g
    set voltage_run = $curplot
    alter vp{$loop} acmag=0
    alter ip{$loop} acmag=1
    ac dec 40 10k 1g
    alter ip{$loop} acmag=0
    let tv = -{$voltage_run}.v($amp)/{$voltage_run}.v($sink)
    let iy = -i(vp{$loop})
    let ti = (1 - iy)/iy
    let tl = (tv*ti - 1)/(2 + tv + ti)
    let tlm = abs(tl)
    let tlp = 180/pi*cph(tl)
    * a failed measure keeps the value of the previous pass, so reset both
    let fu = -1
    let pu = 0
    meas ac fu when tlm=1 fall=1
    meas ac pu find tlp when tlm=1 fall=1
    if fu gt 0
      let pm = 180 + pu
      echo "pm_deg = $&pm"
    else
      echo "$loop loop at code $code: no unity crossing, no margin printed"
    end
  end
end
.endc
.end
