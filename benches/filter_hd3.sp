* filter_hd3.sp   HD3 of the filter alone, 100 kHz at 0.3 V peak differential
.param vdd=1.2
.param trim_code=7

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include $ROOT/spice/dt_biquad.spice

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

* ---- common-mode references from the bias block ------------------
IREF IREF_SRC IREF 10u
RIREF IREF_SRC 0 10meg
VIREF IREF_SRC 0 0
XBIAS IREF VBPC VBC VCMX VCMO VDDA VSSA dt_bias

* ---- tone from the DAC load, 0.3 V peak differential --------------
* Sine currents into the 1k loads give a source of 1k impedance that
* swings each side from 5 mV to 305 mV. The currents below hold only for
* 1 kOhm: the control block rescales them to the corner's load.
IDP VDDA INP dc 155u sin(155u 150u 100k 0 0 0)
IDN VDDA INN dc 155u sin(155u 150u 100k 0 0 180)
XRP INP VSSA VSSA rppd w=2e-6 l=7.7e-6 m=1 b=0 ; 1k DAC load, as in dt_dac
XRN INN VSSA VSSA rppd w=2e-6 l=7.7e-6 m=1 b=0 ; 1k DAC load, as in dt_dac

* ---- filter, bias core and board load -----------------------------
XCORE VBP VBN VDDA VSSA dt_gmcore
XF INP INN OUTP OUTN VCMX VCMO T0 T1 T2 T3 VBP VBN VDDA VSSA dt_biquad
RLP OUTP VSSA 100k
RLN OUTN VSSA 100k
CLP OUTP VSSA 10p
CLN OUTN VSSA 10p

.options method=gear reltol=1e-4

.control
set num_threads=1

* sentinels, so that a failed run prints nothing
let h1 = -1
let span = 0
let hd3 = 1
let least_share = -1
let input_peak = 0
let load = 0

* ---- tone scaled to the corner's load -----------------------------
* The row is set by voltage, while the rppd loads follow the resistor
* corner (about 0.95 kOhm at bcs). Each load is read from an operating
* point at the tone's mean current, and both currents are scaled so that
* each side still swings from 5 mV to 305 mV through the same loads.
op
let load_p = v(inp)/155e-6
let load_n = v(inn)/155e-6
let load = (load_p + load_n)/2
if (load > 500) & (load < 2000)
  let mean_current = 0.155/load
  let peak_current = 0.150/load
  alter @idp[sin] = [ $&mean_current $&peak_current 100e3 0 0 0 ]
  alter @idn[sin] = [ $&mean_current $&peak_current 100e3 0 0 180 ]
  alter @idp[dc] = $&mean_current
  alter @idn[dc] = $&mean_current
end

* ---- four whole periods after 20 us of settling ------------------
* The pair halves of the always-on segment of the first Gm1 cell are saved,
* because every unit of every segment carries the same current.
save v(outp) v(outn) v(inp) v(inn) @n.xf.xb.xg1.xmpp16.nsg13_lv_pmos[ids] @n.xf.xb.xg1.xmpn16.nsg13_lv_pmos[ids]
tran 10n 60u 20u 10n
let half_p = abs(@n.xf.xb.xg1.xmpp16.nsg13_lv_pmos[ids])
let half_n = abs(@n.xf.xb.xg1.xmpn16.nsg13_lv_pmos[ids])
let least_p = vecmin(half_p)/mean(half_p)
let least_n = vecmin(half_n)/mean(half_n)
let least_share = 100*least_p
if least_n < least_p
  let least_share = 100*least_n
end
linearize v(outp) v(outn) v(inp) v(inn)
let vd = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let npts = length(vd)

* Fourier sums with trapezoid end weights over exactly four periods
let weight = unitvec(npts)
let weight[0] = 0.5
let weight[npts-1] = 0.5
let wt = 2*pi*100e3*time
let a1 = mean(weight*vd*cos(wt))
let b1 = mean(weight*vd*sin(wt))
let a3 = mean(weight*vd*cos(3*wt))
let b3 = mean(weight*vd*sin(3*wt))
let h1 = sqrt(a1^2 + b1^2)
let h3 = sqrt(a3^2 + b3^2)
let span = time[npts-1] - time[0]

* input fundamental, peak differential
let ai = mean(weight*vin*cos(wt))
let bi = mean(weight*vin*sin(wt))
let input_peak = 2*sqrt(ai^2 + bi^2)*npts/(npts - 1)
echo "load $&load Ohm, input tone $&input_peak V peak differential"

* print only for a full window, a live output and the tone within 0.5%
if (span > 39.9e-6) & (span < 40.1e-6) & (h1 > 1e-3)
  if abs(input_peak - 0.3) < 1.5e-3
    let hd3 = 20*log10(h3/h1)
  end
end
if hd3 < 0
  echo "hd3_dbc = $&hd3"
  echo "gm1_least_half_pct = $&least_share"
  echo "input_peak_v = $&input_peak"
end
.endc
.end
