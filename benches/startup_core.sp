delta-tune bias core, start-up on a supply ramp
* ------------------------------------------------------------------
* startup_core.sp    core current after a 10 us supply ramp
* ------------------------------------------------------------------
* The design current comes from an operating point with the core held
* conducting by .nodeset. The transient starts from zero (uic) with
* every source ramped along with VDDA.
.param vdd=1.2
.param trim_code=6

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include /tmp/filter/xschem/dt_gm.spice
.include /tmp/filter/xschem/dt_gm1.spice
.include /tmp/filter/xschem/dt_cmamp.spice
.include /tmp/filter/xschem/dt_gmcore.spice
.include ../spice/dt_biquad.spice

* ---- trim code to static levels -----------------------------------
.param t0 = {trim_code - 2*floor(trim_code/2)}
.param t1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param t2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param t3 = {floor(trim_code/8)}

* ---- supplies and trim, ramped over 10 us --------------------------
VDD VDDA 0 dc {vdd} pwl(0 0 10u {vdd})
VSS VSSA 0 0
VT0 T0 VSSA dc {t0*vdd} pwl(0 0 10u {t0*vdd})
VT1 T1 VSSA dc {t1*vdd} pwl(0 0 10u {t1*vdd})
VT2 T2 VSSA dc {t2*vdd} pwl(0 0 10u {t2*vdd})
VT3 T3 VSSA dc {t3*vdd} pwl(0 0 10u {t3*vdd})

* ---- common-mode references, 10 uA into rppd ----------------------
IRX VDDA VCMX dc 10u pwl(0 0 10u 10u)
XRX VCMX VSSA VSSA rppd w=0.5e-6 l=32.8e-6 m=1 b=0 ; 17k, 0.17 V
IRO VDDA VCMO dc 10u pwl(0 0 10u 10u)
XRO VCMO VSSA VSSA rppd w=0.5e-6 l=52.3e-6 m=1 b=0 ; 27k, 0.27 V

* ---- DAC at mid code ----------------------------------------------
IDP VDDA INP dc 155u pwl(0 0 10u 155u)
IDN VDDA INN dc 155u pwl(0 0 10u 155u)
XRP INP VSSA VSSA rppd w=2e-6 l=7.44e-6 m=1 b=0 ; 1k DAC load
XRN INN VSSA VSSA rppd w=2e-6 l=7.44e-6 m=1 b=0 ; 1k DAC load

* ---- core, loaded by the filter it biases -------------------------
VSENSE VDDA VDDCORE 0
XCORE VBP VBN VDDCORE VSSA dt_gmcore
XF INP INN OUTP OUTN VCMX VCMO T0 T1 T2 T3 VBP VBN VDDA VSSA dt_biquad
RLP OUTP VSSA 100k
RLN OUTN VSSA 100k
CLP OUTP VSSA 10p
CLN OUTN VSSA 10p

.nodeset v(VBP)={vdd-0.55} v(VBN)=0.3

.options method=gear reltol=1e-4

.control
set num_threads=1

* ---- design current ------------------------------------------------
op
let idesign = i(vsense)

* ---- ramp from zero ----------------------------------------------
tran 20n 20u uic
let iend = -1
meas tran iend find i(vsense) at=20u
let idesign = -1
let idesign = op1.idesign

if (idesign > 0) & (iend > 0)
  let ratio = iend/idesign
  echo "bias_ratio = $&ratio"
end
.endc
.end
