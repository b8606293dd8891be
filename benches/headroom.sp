* headroom.sp   saturation margin of every transconductor device at codes 1 and 30

* ============================================================================
* Models and parameters
* ============================================================================
* Margin is |vds| - |vdss| of the model's own saturation voltage, so a
* negative figure is a device in triode. The DAC holds code 30 and then code 1,
* the two ends that the modulator can reach. Only the segments that the trim
* code switches on are judged; the others carry no current.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param trim_code=7
.param dac_code=30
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

* starting levels of the filter (those of the array are in front.inc); the
* op needs more than the default iterations at its last gmin step when cold
.include $ROOT/benches/parts/filter_nodesets.inc
.options itl1=500 itl2=500

.control
set num_threads=1

* ---- device groups ----------------------------------------------------------
* One entry per transconductor cell and device kind, with its model and the
* figure that it counts in: 0 tails, 1 Gm1 pair (gates on the DAC), 2 fixed
* sinks on node x (Gm1 to Gm3), 3 loop sinks, 4 pairs of Gm2 to Gm4, 5 fixed
* sinks on the output (Gm4).
set stages = ( xg1  xg1  xg1  xg1  xg1b xg1b xg1b xg1b xg2  xg2  xg2  xg2  xg2b xg2b xg2b xg2b )
set kinds  = ( mt   mp   mf   ml   mt   mp   mf   ml   mt   mp   mf   ml   mt   mp   mf   ml   )
set models = ( pmos pmos nmos nmos pmos pmos nmos nmos pmos pmos nmos nmos pmos pmos nmos nmos )
set groups = ( 0    1    2    3    0    1    2    3    0    4    2    3    0    4    2    3    )
set stages = ( $stages xg3  xg3  xg3  xg3  xg4  xg4  xg4  xg4 )
set kinds  = ( $kinds  mt   mp   mf   ml   mt   mp   mf   ml  )
set models = ( $models pmos pmos nmos nmos pmos pmos nmos nmos )
set groups = ( $groups 0    4    2    3    0    4    5    3   )

* Results live in a plot of their own, because every op makes a new one.
setplot new
set results = $curplot
let worst = vector(6)*0 + 10
let least = 10
set lowest = none
set high_end = 0
set low_end = 0

* ---- both ends of the DAC range ---------------------------------------------
* The deck starts at code 30. Code 1 is then set by alterparam, so that the
* lines and the start levels of the array's logic nets follow it, and its
* operating point starts afresh.
foreach code 30 1
  if $code = 1
    alterparam dac_code = 1
    reset
  end
  op
  let vd = v(outp) - v(outn)
  let trim = vector(4)
  let trim[0] = v(trim0) gt 0.5*v(vdda)
  let trim[1] = v(trim1) gt 0.5*v(vdda)
  let trim[2] = v(trim2) gt 0.5*v(vdda)
  let trim[3] = v(trim3) gt 0.5*v(vdda)
  if $code eq 30
    set high_end = "$&vd"
  else
    set low_end = "$&vd"
  end
  set operating_point = $curplot
  setplot $results

  let entry = 0
  repeat 24
    let entry = entry + 1
    set stage = $stages[$&entry]
    set kind = $kinds[$&entry]
    set model = $models[$&entry]
    let group = $groups[$&entry]
    * segment 16 always conducts; 8, 4, 2 and 1 follow TRIM[3:0]
    let bit = 4
    foreach seg 16 8 4 2 1
      let on = 1
      if bit lt 4
        let on = {$operating_point}.trim[bit]
      end
      let bit = bit - 1
      if on gt 0
        foreach side p n
          set device = xf.xb.{$stage}.x{$kind}{$side}{$seg}
          let margin = abs(@n.{$device}.nsg13_lv_{$model}[vds]) - abs(@n.{$device}.nsg13_lv_{$model}[vdss])
          if margin lt worst[group]
            let worst[group] = margin
          end
          if margin lt least
            let least = margin
            set lowest = "$device at code $code"
          end
        end
      end
    end
  end
end

* ---- alive guard -------------------------------------------------------------
* The output must move by about 29 codes x 20 mV x the DC gain (0.43 at tt,
* 0.25 V) between the two ends; only then are the margins printed.
setplot $results
let span = $high_end - $low_end
echo "output span from code 1 to code 30: $&span V"
if (span gt 0.14) & (span lt 0.45)
  let margin_mv = 1000*worst
  let pair_mv = margin_mv[1]
  let sink_mv = margin_mv[2]
  let gm_pair_mv = margin_mv[4]
  let tail_mv = margin_mv[0]
  let out_sink_mv = margin_mv[5]
  let loop_mv = margin_mv[3]
  echo "pair_margin_mv = $&pair_mv"
  echo "sink_margin_mv = $&sink_mv"
  echo "gm_pair_margin_mv = $&gm_pair_mv"
  echo "gm_tail_margin_mv = $&tail_mv"
  echo "out_sink_margin_mv = $&out_sink_mv"
  echo "loop_sink_margin_mv = $&loop_mv"
  let least_mv = 1000*least
  echo "least margin of any device: $lowest, $&least_mv mV"
else
  echo "the filter output does not follow the DAC code; no margin is printed"
end
.endc
.end
