* cm_loop.sp   phase margin and error of both common-mode loops

* ============================================================================
* Models and parameters
* ============================================================================
* Each loop is broken by the Tian method where the amplifier diode drives the
* loop sinks. The probe sources are zero at DC, so the operating point is that
* of the closed loops. The loops are run at trim codes 0, 6 and 15, because
* the sinks switch with the tails.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param trim_code=0
.param dac_code=16
.include $ROOT/spice/dt_unit.spice
.include $ROOT/spice/dt_dac.spice
.include $ROOT/spice/dt_biquad.spice
.include $ROOT/benches/parts/front.inc

* ============================================================================
* Filter with both loops brought out, and the board
* ============================================================================
xf dacp dacn outp outn vcmx vcmo trim0 trim1 trim2 trim3 gm_vbp gm_vbn
+ cmxamp cmxsink cmoamp cmosink vdda 0 dt_biquad_cmfb
rlp outp 0 100k
rln outn 0 100k
clp outp 0 10p
cln outn 0 10p

* Tian probes
vpx cmxsink cmxamp dc 0 ac 0
ipx 0 cmxamp dc 0 ac 0
vpo cmosink cmoamp dc 0 ac 0
ipo 0 cmoamp dc 0 ac 0

.control
set num_threads=1
* ---- trim code 0 ----
op
let ex = 1000*((v(xf.xp) + v(xf.xn))/2 - v(vcmx))
let eo = 1000*((v(outp) + v(outn))/2 - v(vcmo))
echo "cm_error_mv = $&ex"
echo "cm_error_mv = $&eo"
alter vpx acmag=1
ac dec 40 10k 1g
alter vpx acmag=0
alter ipx acmag=1
ac dec 40 10k 1g
alter ipx acmag=0
let tv = -ac1.v(cmxamp)/ac1.v(cmxsink)
let iy = -ac2.i(vpx)
let ti = (1 - iy)/iy
let tl = (tv*ti - 1)/(2 + tv + ti)
let tlm = abs(tl)
let tlp = 180/pi*cph(tl)
let fx0 = -1
let px0 = 0
meas ac fx0 when tlm=1 fall=1
meas ac px0 find tlp when tlm=1 fall=1
if fx0 > 0
  let pmx0 = 180 + px0
  echo "pm_deg = $&pmx0"
end
alter vpo acmag=1
ac dec 40 10k 1g
alter vpo acmag=0
alter ipo acmag=1
ac dec 40 10k 1g
alter ipo acmag=0
let tv = -ac3.v(cmoamp)/ac3.v(cmosink)
let iy = -ac4.i(vpo)
let ti = (1 - iy)/iy
let tl = (tv*ti - 1)/(2 + tv + ti)
let tlm = abs(tl)
let tlp = 180/pi*cph(tl)
let fo0 = -1
let po0 = 0
meas ac fo0 when tlm=1 fall=1
meas ac po0 find tlp when tlm=1 fall=1
if fo0 > 0
  let pmo0 = 180 + po0
  echo "pm_deg = $&pmo0"
end
* ---- trim code 6 ----
alterparam trim_code = 6
reset
op
let ex = 1000*((v(xf.xp) + v(xf.xn))/2 - v(vcmx))
let eo = 1000*((v(outp) + v(outn))/2 - v(vcmo))
echo "cm_error_mv = $&ex"
echo "cm_error_mv = $&eo"
alter vpx acmag=1
ac dec 40 10k 1g
alter vpx acmag=0
alter ipx acmag=1
ac dec 40 10k 1g
alter ipx acmag=0
let tv = -ac5.v(cmxamp)/ac5.v(cmxsink)
let iy = -ac6.i(vpx)
let ti = (1 - iy)/iy
let tl = (tv*ti - 1)/(2 + tv + ti)
let tlm = abs(tl)
let tlp = 180/pi*cph(tl)
let fx6 = -1
let px6 = 0
meas ac fx6 when tlm=1 fall=1
meas ac px6 find tlp when tlm=1 fall=1
if fx6 > 0
  let pmx6 = 180 + px6
  echo "pm_deg = $&pmx6"
end
alter vpo acmag=1
ac dec 40 10k 1g
alter vpo acmag=0
alter ipo acmag=1
ac dec 40 10k 1g
alter ipo acmag=0
let tv = -ac7.v(cmoamp)/ac7.v(cmosink)
let iy = -ac8.i(vpo)
let ti = (1 - iy)/iy
let tl = (tv*ti - 1)/(2 + tv + ti)
let tlm = abs(tl)
let tlp = 180/pi*cph(tl)
let fo6 = -1
let po6 = 0
meas ac fo6 when tlm=1 fall=1
meas ac po6 find tlp when tlm=1 fall=1
if fo6 > 0
  let pmo6 = 180 + po6
  echo "pm_deg = $&pmo6"
end
* ---- trim code 15 ----
alterparam trim_code = 15
reset
op
let ex = 1000*((v(xf.xp) + v(xf.xn))/2 - v(vcmx))
let eo = 1000*((v(outp) + v(outn))/2 - v(vcmo))
echo "cm_error_mv = $&ex"
echo "cm_error_mv = $&eo"
alter vpx acmag=1
ac dec 40 10k 1g
alter vpx acmag=0
alter ipx acmag=1
ac dec 40 10k 1g
alter ipx acmag=0
let tv = -ac9.v(cmxamp)/ac9.v(cmxsink)
let iy = -ac10.i(vpx)
let ti = (1 - iy)/iy
let tl = (tv*ti - 1)/(2 + tv + ti)
let tlm = abs(tl)
let tlp = 180/pi*cph(tl)
let fx15 = -1
let px15 = 0
meas ac fx15 when tlm=1 fall=1
meas ac px15 find tlp when tlm=1 fall=1
if fx15 > 0
  let pmx15 = 180 + px15
  echo "pm_deg = $&pmx15"
end
alter vpo acmag=1
ac dec 40 10k 1g
alter vpo acmag=0
alter ipo acmag=1
ac dec 40 10k 1g
alter ipo acmag=0
let tv = -ac11.v(cmoamp)/ac11.v(cmosink)
let iy = -ac12.i(vpo)
let ti = (1 - iy)/iy
let tl = (tv*ti - 1)/(2 + tv + ti)
let tlm = abs(tl)
let tlp = 180/pi*cph(tl)
let fo15 = -1
let po15 = 0
meas ac fo15 when tlm=1 fall=1
meas ac po15 find tlp when tlm=1 fall=1
if fo15 > 0
  let pmo15 = 180 + po15
  echo "pm_deg = $&pmo15"
end
.endc
.end
