* noise.sp   in-band differential output noise, DAC at mid code

* ============================================================================
* Models and parameters
* ============================================================================
* ngspice devices are silent in transient, so the noise of the clocked DAC is
* estimated here from .noise with every cell static at mid code and the
* latches transparent.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param trim_code=6
.param dac_code=16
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

* input reference for .noise only, zero at DC
iin 0 dacp dc 0 ac 1u

.control
set num_threads=1
noise v(outp,outn) iin lin 1 100k 100k 1
setplot noise1
let vn = -1
let vn = 1e9*onoise_spectrum
if vn > 0
  echo "vn_nv = $&vn"
end

* ---- noise power by group ---------------------------------------
let gm1_pair = 0
let gm1_pair = gm1_pair + onoise_n.xf.xb.xg1.xmpp14.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg1.xmpn14.nsg13_lv_pmos^2
let gm1_pair = gm1_pair + onoise_n.xf.xb.xg1.xmpp8.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg1.xmpn8.nsg13_lv_pmos^2
let gm1_pair = gm1_pair + onoise_n.xf.xb.xg1.xmpp4.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg1.xmpn4.nsg13_lv_pmos^2
let gm1_pair = gm1_pair + onoise_n.xf.xb.xg1.xmpp2.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg1.xmpn2.nsg13_lv_pmos^2
let gm1_pair = gm1_pair + onoise_n.xf.xb.xg1.xmpp1.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg1.xmpn1.nsg13_lv_pmos^2
let gm1_tails = 0
let gm1_tails = gm1_tails + onoise_n.xf.xb.xg1.xmtp14.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg1.xmtn14.nsg13_lv_pmos^2
let gm1_tails = gm1_tails + onoise_n.xf.xb.xg1.xmtp8.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg1.xmtn8.nsg13_lv_pmos^2
let gm1_tails = gm1_tails + onoise_n.xf.xb.xg1.xmtp4.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg1.xmtn4.nsg13_lv_pmos^2
let gm1_tails = gm1_tails + onoise_n.xf.xb.xg1.xmtp2.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg1.xmtn2.nsg13_lv_pmos^2
let gm1_tails = gm1_tails + onoise_n.xf.xb.xg1.xmtp1.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg1.xmtn1.nsg13_lv_pmos^2
let gm1_resistors = 0
let gm1_resistors = gm1_resistors + onoise_n.xf.xb.xg1.xr14.nr1^2
let gm1_resistors = gm1_resistors + onoise_n.xf.xb.xg1.xr8.nr1^2
let gm1_resistors = gm1_resistors + onoise_n.xf.xb.xg1.xr4.nr1^2
let gm1_resistors = gm1_resistors + onoise_n.xf.xb.xg1.xr2.nr1^2
let gm1_resistors = gm1_resistors + onoise_n.xf.xb.xg1.xr1.nr1^2
let gm1_fixed_sinks = 0
let gm1_fixed_sinks = gm1_fixed_sinks + onoise_n.xf.xb.xg1.xmfp14.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg1.xmfn14.nsg13_lv_nmos^2
let gm1_fixed_sinks = gm1_fixed_sinks + onoise_n.xf.xb.xg1.xmfp8.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg1.xmfn8.nsg13_lv_nmos^2
let gm1_fixed_sinks = gm1_fixed_sinks + onoise_n.xf.xb.xg1.xmfp4.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg1.xmfn4.nsg13_lv_nmos^2
let gm1_fixed_sinks = gm1_fixed_sinks + onoise_n.xf.xb.xg1.xmfp2.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg1.xmfn2.nsg13_lv_nmos^2
let gm1_fixed_sinks = gm1_fixed_sinks + onoise_n.xf.xb.xg1.xmfp1.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg1.xmfn1.nsg13_lv_nmos^2
let gm1_loop_sinks = 0
let gm1_loop_sinks = gm1_loop_sinks + onoise_n.xf.xb.xg1.xmlp14.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg1.xmln14.nsg13_lv_nmos^2
let gm1_loop_sinks = gm1_loop_sinks + onoise_n.xf.xb.xg1.xmlp8.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg1.xmln8.nsg13_lv_nmos^2
let gm1_loop_sinks = gm1_loop_sinks + onoise_n.xf.xb.xg1.xmlp4.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg1.xmln4.nsg13_lv_nmos^2
let gm1_loop_sinks = gm1_loop_sinks + onoise_n.xf.xb.xg1.xmlp2.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg1.xmln2.nsg13_lv_nmos^2
let gm1_loop_sinks = gm1_loop_sinks + onoise_n.xf.xb.xg1.xmlp1.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg1.xmln1.nsg13_lv_nmos^2

let gm2_pair = 0
let gm2_pair = gm2_pair + onoise_n.xf.xb.xg2.xmpp14.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg2.xmpn14.nsg13_lv_pmos^2
let gm2_pair = gm2_pair + onoise_n.xf.xb.xg2.xmpp8.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg2.xmpn8.nsg13_lv_pmos^2
let gm2_pair = gm2_pair + onoise_n.xf.xb.xg2.xmpp4.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg2.xmpn4.nsg13_lv_pmos^2
let gm2_pair = gm2_pair + onoise_n.xf.xb.xg2.xmpp2.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg2.xmpn2.nsg13_lv_pmos^2
let gm2_pair = gm2_pair + onoise_n.xf.xb.xg2.xmpp1.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg2.xmpn1.nsg13_lv_pmos^2
let gm2_tails = 0
let gm2_tails = gm2_tails + onoise_n.xf.xb.xg2.xmtp14.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg2.xmtn14.nsg13_lv_pmos^2
let gm2_tails = gm2_tails + onoise_n.xf.xb.xg2.xmtp8.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg2.xmtn8.nsg13_lv_pmos^2
let gm2_tails = gm2_tails + onoise_n.xf.xb.xg2.xmtp4.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg2.xmtn4.nsg13_lv_pmos^2
let gm2_tails = gm2_tails + onoise_n.xf.xb.xg2.xmtp2.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg2.xmtn2.nsg13_lv_pmos^2
let gm2_tails = gm2_tails + onoise_n.xf.xb.xg2.xmtp1.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg2.xmtn1.nsg13_lv_pmos^2
let gm2_resistors = 0
let gm2_resistors = gm2_resistors + onoise_n.xf.xb.xg2.xr14.nr1^2
let gm2_resistors = gm2_resistors + onoise_n.xf.xb.xg2.xr8.nr1^2
let gm2_resistors = gm2_resistors + onoise_n.xf.xb.xg2.xr4.nr1^2
let gm2_resistors = gm2_resistors + onoise_n.xf.xb.xg2.xr2.nr1^2
let gm2_resistors = gm2_resistors + onoise_n.xf.xb.xg2.xr1.nr1^2
let gm2_fixed_sinks = 0
let gm2_fixed_sinks = gm2_fixed_sinks + onoise_n.xf.xb.xg2.xmfp14.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg2.xmfn14.nsg13_lv_nmos^2
let gm2_fixed_sinks = gm2_fixed_sinks + onoise_n.xf.xb.xg2.xmfp8.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg2.xmfn8.nsg13_lv_nmos^2
let gm2_fixed_sinks = gm2_fixed_sinks + onoise_n.xf.xb.xg2.xmfp4.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg2.xmfn4.nsg13_lv_nmos^2
let gm2_fixed_sinks = gm2_fixed_sinks + onoise_n.xf.xb.xg2.xmfp2.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg2.xmfn2.nsg13_lv_nmos^2
let gm2_fixed_sinks = gm2_fixed_sinks + onoise_n.xf.xb.xg2.xmfp1.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg2.xmfn1.nsg13_lv_nmos^2
let gm2_loop_sinks = 0
let gm2_loop_sinks = gm2_loop_sinks + onoise_n.xf.xb.xg2.xmlp14.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg2.xmln14.nsg13_lv_nmos^2
let gm2_loop_sinks = gm2_loop_sinks + onoise_n.xf.xb.xg2.xmlp8.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg2.xmln8.nsg13_lv_nmos^2
let gm2_loop_sinks = gm2_loop_sinks + onoise_n.xf.xb.xg2.xmlp4.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg2.xmln4.nsg13_lv_nmos^2
let gm2_loop_sinks = gm2_loop_sinks + onoise_n.xf.xb.xg2.xmlp2.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg2.xmln2.nsg13_lv_nmos^2
let gm2_loop_sinks = gm2_loop_sinks + onoise_n.xf.xb.xg2.xmlp1.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg2.xmln1.nsg13_lv_nmos^2

let gm3_pair = 0
let gm3_pair = gm3_pair + onoise_n.xf.xb.xg3.xmpp14.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg3.xmpn14.nsg13_lv_pmos^2
let gm3_pair = gm3_pair + onoise_n.xf.xb.xg3.xmpp8.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg3.xmpn8.nsg13_lv_pmos^2
let gm3_pair = gm3_pair + onoise_n.xf.xb.xg3.xmpp4.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg3.xmpn4.nsg13_lv_pmos^2
let gm3_pair = gm3_pair + onoise_n.xf.xb.xg3.xmpp2.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg3.xmpn2.nsg13_lv_pmos^2
let gm3_pair = gm3_pair + onoise_n.xf.xb.xg3.xmpp1.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg3.xmpn1.nsg13_lv_pmos^2
let gm3_tails = 0
let gm3_tails = gm3_tails + onoise_n.xf.xb.xg3.xmtp14.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg3.xmtn14.nsg13_lv_pmos^2
let gm3_tails = gm3_tails + onoise_n.xf.xb.xg3.xmtp8.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg3.xmtn8.nsg13_lv_pmos^2
let gm3_tails = gm3_tails + onoise_n.xf.xb.xg3.xmtp4.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg3.xmtn4.nsg13_lv_pmos^2
let gm3_tails = gm3_tails + onoise_n.xf.xb.xg3.xmtp2.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg3.xmtn2.nsg13_lv_pmos^2
let gm3_tails = gm3_tails + onoise_n.xf.xb.xg3.xmtp1.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg3.xmtn1.nsg13_lv_pmos^2
let gm3_resistors = 0
let gm3_resistors = gm3_resistors + onoise_n.xf.xb.xg3.xr14.nr1^2
let gm3_resistors = gm3_resistors + onoise_n.xf.xb.xg3.xr8.nr1^2
let gm3_resistors = gm3_resistors + onoise_n.xf.xb.xg3.xr4.nr1^2
let gm3_resistors = gm3_resistors + onoise_n.xf.xb.xg3.xr2.nr1^2
let gm3_resistors = gm3_resistors + onoise_n.xf.xb.xg3.xr1.nr1^2
let gm3_fixed_sinks = 0
let gm3_fixed_sinks = gm3_fixed_sinks + onoise_n.xf.xb.xg3.xmfp14.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg3.xmfn14.nsg13_lv_nmos^2
let gm3_fixed_sinks = gm3_fixed_sinks + onoise_n.xf.xb.xg3.xmfp8.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg3.xmfn8.nsg13_lv_nmos^2
let gm3_fixed_sinks = gm3_fixed_sinks + onoise_n.xf.xb.xg3.xmfp4.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg3.xmfn4.nsg13_lv_nmos^2
let gm3_fixed_sinks = gm3_fixed_sinks + onoise_n.xf.xb.xg3.xmfp2.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg3.xmfn2.nsg13_lv_nmos^2
let gm3_fixed_sinks = gm3_fixed_sinks + onoise_n.xf.xb.xg3.xmfp1.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg3.xmfn1.nsg13_lv_nmos^2
let gm3_loop_sinks = 0
let gm3_loop_sinks = gm3_loop_sinks + onoise_n.xf.xb.xg3.xmlp14.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg3.xmln14.nsg13_lv_nmos^2
let gm3_loop_sinks = gm3_loop_sinks + onoise_n.xf.xb.xg3.xmlp8.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg3.xmln8.nsg13_lv_nmos^2
let gm3_loop_sinks = gm3_loop_sinks + onoise_n.xf.xb.xg3.xmlp4.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg3.xmln4.nsg13_lv_nmos^2
let gm3_loop_sinks = gm3_loop_sinks + onoise_n.xf.xb.xg3.xmlp2.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg3.xmln2.nsg13_lv_nmos^2
let gm3_loop_sinks = gm3_loop_sinks + onoise_n.xf.xb.xg3.xmlp1.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg3.xmln1.nsg13_lv_nmos^2

let gm4_pair = 0
let gm4_pair = gm4_pair + onoise_n.xf.xb.xg4.xmpp14.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg4.xmpn14.nsg13_lv_pmos^2
let gm4_pair = gm4_pair + onoise_n.xf.xb.xg4.xmpp8.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg4.xmpn8.nsg13_lv_pmos^2
let gm4_pair = gm4_pair + onoise_n.xf.xb.xg4.xmpp4.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg4.xmpn4.nsg13_lv_pmos^2
let gm4_pair = gm4_pair + onoise_n.xf.xb.xg4.xmpp2.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg4.xmpn2.nsg13_lv_pmos^2
let gm4_pair = gm4_pair + onoise_n.xf.xb.xg4.xmpp1.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg4.xmpn1.nsg13_lv_pmos^2
let gm4_tails = 0
let gm4_tails = gm4_tails + onoise_n.xf.xb.xg4.xmtp14.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg4.xmtn14.nsg13_lv_pmos^2
let gm4_tails = gm4_tails + onoise_n.xf.xb.xg4.xmtp8.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg4.xmtn8.nsg13_lv_pmos^2
let gm4_tails = gm4_tails + onoise_n.xf.xb.xg4.xmtp4.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg4.xmtn4.nsg13_lv_pmos^2
let gm4_tails = gm4_tails + onoise_n.xf.xb.xg4.xmtp2.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg4.xmtn2.nsg13_lv_pmos^2
let gm4_tails = gm4_tails + onoise_n.xf.xb.xg4.xmtp1.nsg13_lv_pmos^2 + onoise_n.xf.xb.xg4.xmtn1.nsg13_lv_pmos^2
let gm4_resistors = 0
let gm4_resistors = gm4_resistors + onoise_n.xf.xb.xg4.xr14.nr1^2
let gm4_resistors = gm4_resistors + onoise_n.xf.xb.xg4.xr8.nr1^2
let gm4_resistors = gm4_resistors + onoise_n.xf.xb.xg4.xr4.nr1^2
let gm4_resistors = gm4_resistors + onoise_n.xf.xb.xg4.xr2.nr1^2
let gm4_resistors = gm4_resistors + onoise_n.xf.xb.xg4.xr1.nr1^2
let gm4_fixed_sinks = 0
let gm4_fixed_sinks = gm4_fixed_sinks + onoise_n.xf.xb.xg4.xmfp14.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg4.xmfn14.nsg13_lv_nmos^2
let gm4_fixed_sinks = gm4_fixed_sinks + onoise_n.xf.xb.xg4.xmfp8.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg4.xmfn8.nsg13_lv_nmos^2
let gm4_fixed_sinks = gm4_fixed_sinks + onoise_n.xf.xb.xg4.xmfp4.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg4.xmfn4.nsg13_lv_nmos^2
let gm4_fixed_sinks = gm4_fixed_sinks + onoise_n.xf.xb.xg4.xmfp2.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg4.xmfn2.nsg13_lv_nmos^2
let gm4_fixed_sinks = gm4_fixed_sinks + onoise_n.xf.xb.xg4.xmfp1.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg4.xmfn1.nsg13_lv_nmos^2
let gm4_loop_sinks = 0
let gm4_loop_sinks = gm4_loop_sinks + onoise_n.xf.xb.xg4.xmlp14.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg4.xmln14.nsg13_lv_nmos^2
let gm4_loop_sinks = gm4_loop_sinks + onoise_n.xf.xb.xg4.xmlp8.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg4.xmln8.nsg13_lv_nmos^2
let gm4_loop_sinks = gm4_loop_sinks + onoise_n.xf.xb.xg4.xmlp4.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg4.xmln4.nsg13_lv_nmos^2
let gm4_loop_sinks = gm4_loop_sinks + onoise_n.xf.xb.xg4.xmlp2.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg4.xmln2.nsg13_lv_nmos^2
let gm4_loop_sinks = gm4_loop_sinks + onoise_n.xf.xb.xg4.xmlp1.nsg13_lv_nmos^2 + onoise_n.xf.xb.xg4.xmln1.nsg13_lv_nmos^2

let x_cm_amplifier = onoise_n.xf.xb.xax.xmt.nsg13_lv_pmos^2 + onoise_n.xf.xb.xax.xma.nsg13_lv_pmos^2
let x_cm_amplifier = x_cm_amplifier + onoise_n.xf.xb.xax.xmb.nsg13_lv_pmos^2 + onoise_n.xf.xb.xax.xmda.nsg13_lv_nmos^2
let x_cm_amplifier = x_cm_amplifier + onoise_n.xf.xb.xax.xmdb.nsg13_lv_nmos^2
let x_cm_amplifier = x_cm_amplifier + onoise_n.xf.xb.xax.xr1.nr1^2 + onoise_n.xf.xb.xax.xr2.nr1^2
let out_cm_amplifier = onoise_n.xf.xb.xao.xmt.nsg13_lv_pmos^2 + onoise_n.xf.xb.xao.xma.nsg13_lv_pmos^2
let out_cm_amplifier = out_cm_amplifier + onoise_n.xf.xb.xao.xmb.nsg13_lv_pmos^2 + onoise_n.xf.xb.xao.xmda.nsg13_lv_nmos^2
let out_cm_amplifier = out_cm_amplifier + onoise_n.xf.xb.xao.xmdb.nsg13_lv_nmos^2
let out_cm_amplifier = out_cm_amplifier + onoise_n.xf.xb.xao.xr1.nr1^2 + onoise_n.xf.xb.xao.xr2.nr1^2
let bias_core = onoise_n.xcore.xmp1.nsg13_lv_pmos^2 + onoise_n.xcore.xmp2.nsg13_lv_pmos^2
let bias_core = bias_core + onoise_n.xcore.xmp3.nsg13_lv_pmos^2 + onoise_n.xcore.xmn1.nsg13_lv_nmos^2
let bias_core = bias_core + onoise_n.xcore.xmn2.nsg13_lv_nmos^2 + onoise_n.xcore.xmn3.nsg13_lv_nmos^2
let bias_core = bias_core + onoise_n.xcore.xrc.nr1^2
let dac_loads = onoise_n.xdac.xrloadp.nr1^2 + onoise_n.xdac.xrloadn.nr1^2

* ---- three largest groups -----------------------------------------
* Each pass reports the largest group left and then removes it.
set groups = ( gm1_pair gm1_tails gm1_resistors gm1_fixed_sinks gm1_loop_sinks )
set groups = ( $groups gm2_pair gm2_tails gm2_resistors gm2_fixed_sinks gm2_loop_sinks )
set groups = ( $groups gm3_pair gm3_tails gm3_resistors gm3_fixed_sinks gm3_loop_sinks )
set groups = ( $groups gm4_pair gm4_tails gm4_resistors gm4_fixed_sinks gm4_loop_sinks )
set groups = ( $groups x_cm_amplifier out_cm_amplifier bias_core dac_loads )
let total = onoise_spectrum^2
let rank = 0
repeat 3
  let rank = rank + 1
  let best = -1
  set largest = none
  foreach group $groups
    if $group > best
      let best = $group
      set largest = $group
    end
  end
  if best > 0
    let density = 1e9*sqrt(best)
    let share = 100*best/total
    echo "largest contributor $&rank: $largest, $&density nV/rtHz, $&share % of the noise power"
    let $largest = -1
  end
end
.endc
.end
