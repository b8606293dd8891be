* startup.sp   bias currents, start-up branch and output common mode after a 10 us supply ramp

* ============================================================================
* Models and parameters
* ============================================================================
* The constant-gm core is compared with its own operating point, found with the
* core held conducting by .nodeset, and the cell current with IREF times the
* mirror ratio (31 cells of one IREF each). The transient starts without uic,
* so its first point is the operating point with every source at zero and the
* nodesets give no initial voltage.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param trim_code=7
.param dac_code=16
.param t_ramp=10u
.include $ROOT/spice/dt_dac.spice
.include $ROOT/spice/dt_biquad.spice

* ============================================================================
* Supplies and reference, ramped over 10 us
* ============================================================================
vdda  vdda 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
iref  iref_src iref dc 10u pwl(0 0 {t_ramp} 10u)
riref iref_src 0 10meg
vsrc  iref_src 0 0

* ============================================================================
* Bias, core and array, each with its own supply sense
* ============================================================================
vscore vdda vdd_core 0
vsdac  vdda vdd_dac 0
xbias iref vbp vbc vcmx vcmo vdda 0 dt_bias
xcore gm_vbp gm_vbn vdd_core 0 dt_gmcore
.include $ROOT/benches/parts/ramped_code.inc

* ============================================================================
* Filter and board
* ============================================================================
xf dacp dacn outp outn vcmx vcmo trim0 trim1 trim2 trim3 gm_vbp gm_vbn
+ vdda 0 dt_biquad
rlp outp 0 100k
rln outn 0 100k
clp outp 0 10p
cln outn 0 10p

.nodeset v(gm_vbp)={vdd-0.55} v(gm_vbn)=0.3
.nodeset v(xcore.sense)={vdd-0.15} v(xcore.kick)=0 v(xcore.dio)=0.25
.nodeset v(vbp)={vdd-0.6} v(vbc)={vdd-0.85} v(iref)=0.5 v(vcmx)=0.24 v(vcmo)=0.28

* The design operating point failed every stepping method at ss_cold without
* the bias nodesets; the larger limits are kept as a second guard. The filter
* starts at its levels as in the block benches (the array's logic nets are
* set in ramped_code.inc); without them the op at ss_cold went through gmin
* stepping.
.include $ROOT/benches/parts/filter_nodesets.inc
.options itl1=500 itl2=300

.control
set num_threads=1

* ---- design currents ----------------------------------------------------
op
let core_design = i(vscore)
let sink_design = @n.xcore.xmn3.nsg13_lv_nmos[ids]

* ---- ramp from zero -----------------------------------------------------
* The start-up of dt_gmcore holds its injector MS3 on until the sense pair
* MS2/MS6 sees the core near its ratio; both sense branches draw a small
* constant current by design, and the injector must have let go 10 us after
* the ramp. The injector current is judged against the core's.
save i(vscore) i(vsdac) v(outp) v(outn) v(vcmo) v(gm_vbp) v(gm_vbn) v(vbp) v(vbc)
save v(iref) v(vcmx) v(dacp) v(dacn) v(xf.xb.xp) v(xf.xb.xn) v(xcore.nc) v(xcore.sense)
save @n.xcore.xms3.nsg13_lv_nmos[ids] @n.xcore.xmn3.nsg13_lv_nmos[ids]
save @n.xcore.xms2.nsg13_lv_pmos[ids] @n.xcore.xms6.nsg13_lv_pmos[ids]
tran 20n 20u
let core_end = -1
let sink_end = -1
let dac_end = -1
let cm_end = -1
let cmn_end = -1
let cmref = -1
let inject_end = -1
let sense_a = 1
let sense_b = 1
meas tran core_end find i(vscore) at=20u > /dev/null
meas tran sink_end find @n.xcore.xmn3.nsg13_lv_nmos[ids] at=20u > /dev/null
meas tran dac_end find i(vsdac) at=20u > /dev/null
meas tran cm_end find v(outp) at=20u > /dev/null
meas tran cmn_end find v(outn) at=20u > /dev/null
meas tran cmref find v(vcmo) at=20u > /dev/null
meas tran inject_end find @n.xcore.xms3.nsg13_lv_nmos[ids] at=20u > /dev/null
meas tran sense_a find @n.xcore.xms2.nsg13_lv_pmos[ids] at=20u > /dev/null
meas tran sense_b find @n.xcore.xms6.nsg13_lv_pmos[ids] at=20u > /dev/null

* start level, the highest of the saved nodes at the first point
let start_level = abs(v(gm_vbp)[0])
foreach node gm_vbn vbp vbc iref vcmx vcmo outp outn dacp dacn xf.xb.xp xf.xb.xn xcore.nc xcore.sense
  let level = abs(v($node)[0])
  if level > start_level
    let start_level = level
  end
end
let start_level_mv = 1000*start_level

let core_design = op1.core_design
let sink_design = op1.sink_design
let dac_design = 31*10u
if (core_design > 0) & (sink_design > 0) & (core_end > 0) & (sink_end > 0) & (dac_end > 0) & (cmref > 0)
  let core_ratio = core_end/core_design
  let sink_ratio = sink_end/sink_design
  let dac_ratio = dac_end/dac_design
  let cm_error = 1000*((cm_end + cmn_end)/2 - cmref)
  let leak = 100*abs(inject_end)/core_end
  let sense_pct = 100*(abs(sense_a) + abs(sense_b))/core_end
  echo "start-up sense branches at $&sense_pct % of the core current"
  echo "bias_ratio = $&dac_ratio"
  echo "bias_ratio = $&core_ratio"
  echo "bias_ratio = $&sink_ratio"
  echo "cm_error_mv = $&cm_error"
  echo "startup_leak_pct = $&leak"
  echo "start_level_mv = $&start_level_mv"
end
.endc
.end
