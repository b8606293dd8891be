* headroom.sp   saturation margin of the Gm1 pair and the x sinks at codes 1 and 30

* ============================================================================
* Models and parameters
* ============================================================================
* Margin is |vds| - |vdss| of the model's own saturation voltage, so a
* negative figure is a device in triode. The DAC holds code 1 and then code 30,
* the two ends that the modulator can reach.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param trim_code=6
.param dac_code=1
.include $ROOT/spice/dt_unit.spice
.include $ROOT/spice/dt_dac.spice
.include $ROOT/spice/dt_biquad.spice
.include $ROOT/benches/parts/front.inc

* ============================================================================
* Filter and board
* ============================================================================
xf dacp dacn outp outn vcmx vcmo trim0 trim1 trim2 trim3 gm_vbp gm_vbn
+ vdda 0 dt_biquad
rlp outp 0 100k
rln outn 0 100k
clp outp 0 10p
cln outn 0 10p

.control
set num_threads=1
op
let pair0 = 1
let sink0 = 1
let margin = abs(@n.xf.xb.xg1.xmpp14.nsg13_lv_pmos[vds]) - abs(@n.xf.xb.xg1.xmpp14.nsg13_lv_pmos[vdss])
if margin < pair0
  let pair0 = margin
end
let margin = abs(@n.xf.xb.xg1.xmpn14.nsg13_lv_pmos[vds]) - abs(@n.xf.xb.xg1.xmpn14.nsg13_lv_pmos[vdss])
if margin < pair0
  let pair0 = margin
end
let margin = abs(@n.xf.xb.xg1.xmfp14.nsg13_lv_nmos[vds]) - abs(@n.xf.xb.xg1.xmfp14.nsg13_lv_nmos[vdss])
if margin < sink0
  let sink0 = margin
end
let margin = abs(@n.xf.xb.xg1.xmfn14.nsg13_lv_nmos[vds]) - abs(@n.xf.xb.xg1.xmfn14.nsg13_lv_nmos[vdss])
if margin < sink0
  let sink0 = margin
end
let margin = abs(@n.xf.xb.xg2.xmfp14.nsg13_lv_nmos[vds]) - abs(@n.xf.xb.xg2.xmfp14.nsg13_lv_nmos[vdss])
if margin < sink0
  let sink0 = margin
end
let margin = abs(@n.xf.xb.xg2.xmfn14.nsg13_lv_nmos[vds]) - abs(@n.xf.xb.xg2.xmfn14.nsg13_lv_nmos[vdss])
if margin < sink0
  let sink0 = margin
end
let margin = abs(@n.xf.xb.xg3.xmfp14.nsg13_lv_nmos[vds]) - abs(@n.xf.xb.xg3.xmfp14.nsg13_lv_nmos[vdss])
if margin < sink0
  let sink0 = margin
end
let margin = abs(@n.xf.xb.xg3.xmfn14.nsg13_lv_nmos[vds]) - abs(@n.xf.xb.xg3.xmfn14.nsg13_lv_nmos[vdss])
if margin < sink0
  let sink0 = margin
end
alterparam dac_code = 30
reset
op
let pair1 = 1
let sink1 = 1
let margin = abs(@n.xf.xb.xg1.xmpp14.nsg13_lv_pmos[vds]) - abs(@n.xf.xb.xg1.xmpp14.nsg13_lv_pmos[vdss])
if margin < pair1
  let pair1 = margin
end
let margin = abs(@n.xf.xb.xg1.xmpn14.nsg13_lv_pmos[vds]) - abs(@n.xf.xb.xg1.xmpn14.nsg13_lv_pmos[vdss])
if margin < pair1
  let pair1 = margin
end
let margin = abs(@n.xf.xb.xg1.xmfp14.nsg13_lv_nmos[vds]) - abs(@n.xf.xb.xg1.xmfp14.nsg13_lv_nmos[vdss])
if margin < sink1
  let sink1 = margin
end
let margin = abs(@n.xf.xb.xg1.xmfn14.nsg13_lv_nmos[vds]) - abs(@n.xf.xb.xg1.xmfn14.nsg13_lv_nmos[vdss])
if margin < sink1
  let sink1 = margin
end
let margin = abs(@n.xf.xb.xg2.xmfp14.nsg13_lv_nmos[vds]) - abs(@n.xf.xb.xg2.xmfp14.nsg13_lv_nmos[vdss])
if margin < sink1
  let sink1 = margin
end
let margin = abs(@n.xf.xb.xg2.xmfn14.nsg13_lv_nmos[vds]) - abs(@n.xf.xb.xg2.xmfn14.nsg13_lv_nmos[vdss])
if margin < sink1
  let sink1 = margin
end
let margin = abs(@n.xf.xb.xg3.xmfp14.nsg13_lv_nmos[vds]) - abs(@n.xf.xb.xg3.xmfp14.nsg13_lv_nmos[vdss])
if margin < sink1
  let sink1 = margin
end
let margin = abs(@n.xf.xb.xg3.xmfn14.nsg13_lv_nmos[vds]) - abs(@n.xf.xb.xg3.xmfn14.nsg13_lv_nmos[vdss])
if margin < sink1
  let sink1 = margin
end
let pair_mv = 1000*op1.pair0
let sink_mv = 1000*op1.sink0
if pair1 < op1.pair0
  let pair_mv = 1000*pair1
end
if sink1 < op1.sink0
  let sink_mv = 1000*sink1
end
echo "pair_margin_mv = $&pair_mv"
echo "sink_margin_mv = $&sink_mv"
.endc
.end
