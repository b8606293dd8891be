delta-tune filter, cutoff, Q and DC gain
* ------------------------------------------------------------------
* filter_ac.sp    biquad cutoff, Q and DC gain by .ac
* ------------------------------------------------------------------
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

* ---- supplies and trim --------------------------------------------
VDD VDDA 0 {vdd}
VSS VSSA 0 0
VT0 T0 VSSA {t0*vdd}
VT1 T1 VSSA {t1*vdd}
VT2 T2 VSSA {t2*vdd}
VT3 T3 VSSA {t3*vdd}

* ---- common-mode references, 10 uA into rppd ----------------------
IRX VDDA VCMX 10u
XRX VCMX VSSA VSSA rppd w=0.5e-6 l=32.8e-6 m=1 b=0 ; 17k, 0.17 V
IRO VDDA VCMO 10u
XRO VCMO VSSA VSSA rppd w=0.5e-6 l=52.3e-6 m=1 b=0 ; 27k, 0.27 V

* ---- DAC at mid code: 15.5 cells of 10 uA per side into 1k --------
IDP VDDA INP dc 155u ac 0.5m
IDN VDDA INN dc 155u ac 0.5m 180
XRP INP VSSA VSSA rppd w=2e-6 l=7.44e-6 m=1 b=0 ; 1k DAC load
XRN INN VSSA VSSA rppd w=2e-6 l=7.44e-6 m=1 b=0 ; 1k DAC load

* ---- filter, bias core and board load -----------------------------
XCORE VBP VBN VDDA VSSA dt_gmcore
XF INP INN OUTP OUTN VCMX VCMO T0 T1 T2 T3 VBP VBN VDDA VSSA dt_biquad
RLP OUTP VSSA 100k
RLN OUTN VSSA 100k
CLP OUTP VSSA 10p
CLN OUTN VSSA 10p

.control
set num_threads=1
ac dec 100 1k 100meg

let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let hmag = abs(h)
let hphase = 180/pi*cph(h)

* sentinels, so that a failed measurement prints nothing
let dcg = -1
let fc = -1
let f90 = -1
let h90 = -1
meas ac dcg find hmag at=1k
let h3db = dcg/sqrt(2)
meas ac fc when hmag=h3db fall=1
meas ac f90 when hphase=-90 fall=1
meas ac h90 find hmag when hphase=-90 fall=1

if dcg > 0
  echo "dc_gain = $&dcg"
end
if fc > 0
  let fcm = fc/1e6
  echo "cutoff_mhz = $&fcm"
end
if (f90 > 0) & (h90 > 0) & (dcg > 0)
  let q = h90/dcg
  echo "q = $&q"
end
.endc
.end
