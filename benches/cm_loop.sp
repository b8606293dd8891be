delta-tune filter, common-mode loops
* ------------------------------------------------------------------
* cm_loop.sp    phase margin and error of both common-mode loops
* ------------------------------------------------------------------
* Each loop is broken by the Tian method where the amplifier diode
* drives the loop sinks. The probe sources are zero at DC, so the
* operating point is that of the closed loops.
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

* ---- DAC at mid code ----------------------------------------------
IDP VDDA INP 155u
IDN VDDA INN 155u
XRP INP VSSA VSSA rppd w=2e-6 l=7.44e-6 m=1 b=0 ; 1k DAC load
XRN INN VSSA VSSA rppd w=2e-6 l=7.44e-6 m=1 b=0 ; 1k DAC load

* ---- filter with both loops brought out ---------------------------
XCORE VBP VBN VDDA VSSA dt_gmcore
XF INP INN OUTP OUTN VCMX VCMO T0 T1 T2 T3 VBP VBN CMXAMP CMXSINK CMOAMP CMOSINK
+ VDDA VSSA dt_biquad_cmfb
RLP OUTP VSSA 100k
RLN OUTN VSSA 100k
CLP OUTP VSSA 10p
CLN OUTN VSSA 10p

* ---- Tian probes ----------------------------------------------------
VPX CMXSINK CMXAMP dc 0 ac 0
IPX 0 CMXAMP dc 0 ac 0
VPO CMOSINK CMOAMP dc 0 ac 0
IPO 0 CMOAMP dc 0 ac 0

.control
set num_threads=1

* ---- operating point and common-mode errors -----------------------
let ex = 1e6
let eo = 1e6
op
let ex = 1000*((v(xf.xp) + v(xf.xn))/2 - v(vcmx))
let eo = 1000*((v(outp) + v(outn))/2 - v(vcmo))
if (abs(ex) < 1e3) & (abs(eo) < 1e3)
  echo "cm_error_mv = $&ex"
  echo "cm_error_mv = $&eo"
end

* ---- x loop ---------------------------------------------------------
alter VPX acmag=1
ac dec 40 10k 1g
alter VPX acmag=0
alter IPX acmag=1
ac dec 40 10k 1g
alter IPX acmag=0
let tv = -ac1.v(cmxamp)/ac1.v(cmxsink)
let iy = -ac2.i(vpx)
let ti = (1 - iy)/iy
let tx = (tv*ti - 1)/(2 + tv + ti)
let txm = abs(tx)
let txp = 180/pi*cph(tx)
let fx = -1
let phx = 0
meas ac fx when txm=1 fall=1
meas ac phx find txp when txm=1 fall=1
if fx > 0
  let pmx = 180 + phx
  echo "pm_deg = $&pmx"
end

* ---- output loop ----------------------------------------------------
alter VPO acmag=1
ac dec 40 10k 1g
alter VPO acmag=0
alter IPO acmag=1
ac dec 40 10k 1g
alter IPO acmag=0
let tv = -ac3.v(cmoamp)/ac3.v(cmosink)
let iy = -ac4.i(vpo)
let ti = (1 - iy)/iy
let to = (tv*ti - 1)/(2 + tv + ti)
let tom = abs(to)
let top = 180/pi*cph(to)
let fo = -1
let pho = 0
meas ac fo when tom=1 fall=1
meas ac pho find top when tom=1 fall=1
if fo > 0
  let pmo = 180 + pho
  echo "pm_deg = $&pmo"
end
.endc
.end
