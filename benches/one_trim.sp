* one_trim.sp   one trim at 27 C and 1.2 V, cutoff over temperature and supply

* ============================================================================
* Models and parameters
* ============================================================================
* The block is captured and trimmed at the configuration's own corner (27 C,
* 1.2 V), as a tester does once per part. The cutoff at the returned code is
* then read by .ac at the part's other operating points, with the same sample.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vddd=1.2
.param trim_code=7
.param code_from=13 code_to=18 t_lines=30n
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
* Clock and thermometer lines through kit cells
* ============================================================================
* As in the trim bench: the rising edge at 20 ns closes the latches, the
* lines move from code 13 to code 18 at 30 ns, the falling edge at 40 ns
* loads the step.
vclk  clk_src 0 pwl(0 0 20n 0 20.1n {vddd} 40n {vddd} 40.1n 0)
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
.param array_code = {code_from}
.param array_clock = 0
.include $ROOT/benches/parts/array_nodesets.inc
.options itl1=500 itl2=500

iacp 0 dacp dc 0 ac 0.5
iacn 0 dacn dc 0 ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-3

* ---- capture and trim at 27 C, 1.2 V ----------------------------------
tran 1n 3.2u 0 5n
wrdata capture.txt v(outp) v(outn)
shell PYTHONPATH=$ROOT python3 -m delta_tune.spicetrim capture.txt --code 7 --capture capture.csv --raw code.raw
let code = -1
let predicted_hz = -1
load code.raw
let returned = code
echo "trim_code = $&returned"
let valid = 0
if (returned >= 0) & (returned <= 15) & (returned = floor(returned))
  let valid = 1
end

* ---- cutoff at the returned code, capture point first ----------------
* The supply points are new circuits (alterparam, reset), which also take
* the temperature back to the corner's. The temperature points change the
* option alone, without reset, because reset restores the corner's
* temperature: ngspice then gave the same cutoff as a run made at that
* temperature from the start (1.06421 MHz at -40 C, tt, either way). The
* 1% rows hold the points on the two axes through 27 C and 1.2 V; the
* four corners of the range are judged against 1 MHz alone.
if valid = 1
  set returned_code = "$&returned"
  alterparam trim_code = $returned_code
  setplot const
  let reference = -1
  foreach supply 1.2 1.08 1.32
    alterparam vdd = $supply
    alterparam vddd = $supply
    reset
    foreach temperature 27 -40 125
      option temp = $temperature
      op
      ac dec 50 10k 10meg
      let gain = vdb(outp, outn)
      meas ac gain_dc find gain at=10k > /dev/null
      let corner_level = gain_dc - 3.0103
      meas ac fc when gain = corner_level > /dev/null
      set cutoff_text = "$&fc"
      setplot const
      let point_hz = $cutoff_text
      if reference < 0
        let reference = point_hz
      end
      let drift = 100*(point_hz - reference)/reference
      let cutoff_mhz = point_hz/1e6
      echo "cutoff_mhz = $&cutoff_mhz"
      echo "point $supply V, $temperature C: cutoff $&cutoff_mhz MHz, drift from 27 C and 1.2 V $&drift %"
      if ($supply = 1.2) | ($temperature = 27)
        if ($supply <> 1.2) | ($temperature <> 27)
          echo "drift_pct = $&drift"
        end
      end
    end
  end
end
.endc
.end
