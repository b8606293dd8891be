* noise.sp   in-band differential output noise, DAC at mid code

* ============================================================================
* Models and parameters
* ============================================================================
* ngspice devices are silent in transient, so the noise of the clocked DAC is
* estimated here from .noise with every cell static at mid code and the
* latches transparent. The noise is read at trim codes 0, 7 and 15, because
* a corner whose cutoff runs high returns a low code, with less Gm.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param trim_code=7
.param dac_code=16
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

* input for .ac and .noise only, zero at DC
iin 0 dacp dc 0 ac 1u

.control
set num_threads=1

* ---- noise groups -------------------------------------------------------
* Stage names start with a letter, because braces read a leading 1b as the
* number 1.
set stages = ( g1 g1b g2 g2b g3 g4 )
set segments = ( 16 8 4 2 1 )
set groups = ( )
foreach stage $stages
  set groups = ( $groups {$stage}_pair {$stage}_tails {$stage}_resistors {$stage}_fixed_sinks {$stage}_loop_sinks )
end
set groups = ( $groups x_cm_amplifier out_cm_amplifier x_reference bias_core dac_loads )

foreach code 0 7 15
  alterparam trim_code = $code
  reset

  * The spectrum runs from 100 Hz at 10 points a decade, so that points 10,
  * 20 and 30 are 1 kHz, 10 kHz and 100 kHz, where the rows read it. The
  * datasheet plots the spectrum.
  noise v(outp,outn) iin dec 10 100 10meg 1
  * noise leaves its integrated plot current; the spectrum is the one before
  setplot previous
  let vn = vector(4) - 1
  let index = 0
  foreach point 0 10 20 30
    if abs(frequency[$point]/(100*10^(index)) - 1) < 1e-6
      let vn[index] = 1e9*onoise_spectrum[$point]
    end
    let index = index + 1
  end
  * kept as text, because the .ac run below leaves this plot
  let least = vecmin(vn)
  set least_text = $&least
  let vn_100 = vn[0]
  let vn_1k = vn[1]
  let vn_10k = vn[2]
  let vn_100k = vn[3]
  set vn_100_text = $&vn_100
  set vn_1k_text = $&vn_1k
  set vn_10k_text = $&vn_10k
  set vn_100k_text = $&vn_100k

  * ---- noise power by group ---------------------------------------------
  foreach stage $stages
    let {$stage}_pair = 0
    let {$stage}_tails = 0
    let {$stage}_resistors = 0
    let {$stage}_fixed_sinks = 0
    let {$stage}_loop_sinks = 0
    foreach segment $segments
      let {$stage}_pair = {$stage}_pair + onoise_n.xf.xb.x{$stage}.xmpp{$segment}.nsg13_lv_pmos^2 + onoise_n.xf.xb.x{$stage}.xmpn{$segment}.nsg13_lv_pmos^2
      let {$stage}_tails = {$stage}_tails + onoise_n.xf.xb.x{$stage}.xmtp{$segment}.nsg13_lv_pmos^2 + onoise_n.xf.xb.x{$stage}.xmtn{$segment}.nsg13_lv_pmos^2
      let {$stage}_resistors = {$stage}_resistors + onoise_n.xf.xb.x{$stage}.xr{$segment}.nr1^2
      let {$stage}_fixed_sinks = {$stage}_fixed_sinks + onoise_n.xf.xb.x{$stage}.xmfp{$segment}.nsg13_lv_nmos^2 + onoise_n.xf.xb.x{$stage}.xmfn{$segment}.nsg13_lv_nmos^2
      let {$stage}_loop_sinks = {$stage}_loop_sinks + onoise_n.xf.xb.x{$stage}.xmlp{$segment}.nsg13_lv_nmos^2 + onoise_n.xf.xb.x{$stage}.xmln{$segment}.nsg13_lv_nmos^2
    end
  end
  let x_cm_amplifier = 0
  foreach device xmt.nsg13_lv_pmos xma.nsg13_lv_pmos xmb.nsg13_lv_pmos xmda.nsg13_lv_nmos xmdb.nsg13_lv_nmos xr1.nr1 xr2.nr1
    let x_cm_amplifier = x_cm_amplifier + onoise_n.xf.xb.xax.{$device}^2
  end
  let out_cm_amplifier = 0
  foreach device xmt.nsg13_lv_pmos xma.nsg13_lv_pmos xmb.nsg13_lv_pmos xmda.nsg13_lv_nmos xmdb.nsg13_lv_nmos xr1.nr1 xr2.nr1
    let out_cm_amplifier = out_cm_amplifier + onoise_n.xf.xb.xao.{$device}^2
  end
  let x_reference = onoise_n.xf.xb.xmrp.nsg13_lv_pmos^2 + onoise_n.xf.xb.xmrn.nsg13_lv_nmos^2 + onoise_n.xf.xb.xrr.nr1^2
  let bias_core = 0
  foreach device xmp1.nsg13_lv_pmos xmp2.nsg13_lv_pmos xmp3.nsg13_lv_pmos xmn1.nsg13_lv_nmos xmn2.nsg13_lv_nmos xmn3.nsg13_lv_nmos xrc.nr1
    let bias_core = bias_core + onoise_n.xcore.{$device}^2
  end
  let dac_loads = onoise_n.xdac.xrloadp.nr1^2 + onoise_n.xdac.xrloadn.nr1^2

  * ---- largest groups at 1 kHz -----------------------------------------
  * Each pass reports the largest group left and then removes it.
  set wr_singlescale
  set wr_vecnames
  wrdata noise_code{$code}.txt onoise_spectrum $groups
  let total = onoise_spectrum[10]^2
  let counted = 0
  foreach group $groups
    * $group[10] would pick a word of the variable, so the vector is copied first
    let whole = $group
    let at_$group = whole[10]
    let counted = counted + whole[10]
  end
  let unnamed = 100*(1 - counted/total)
  echo "code $code: $&unnamed % of the noise power at 1 kHz is outside the named groups"
  let rank = 0
  repeat 6
    let rank = rank + 1
    let best = -1
    set largest = none
    foreach group $groups
      if at_$group > best
        let best = at_$group
        set largest = $group
      end
    end
    if best > 0
      let density = 1e9*sqrt(best)
      let share = 100*best/total
      echo "code $code, contributor $&rank at 1 kHz: $largest, $&density nV/rtHz, $&share % of the noise power"
      let at_$largest = -1
    end
  end

  * ---- alive ------------------------------------------------------------
  * The filter must pass the DAC signal with about its designed gain of 0.49
  * before its noise means anything.
  * The response over the decade to 10 MHz is kept for the datasheet.
  ac dec 10 10k 10meg
  wrdata response_code{$code}.txt v(outp, outn) v(dacp, dacn)
  let gain = abs(v(outp, outn)[0])/abs(v(dacp, dacn)[0])
  echo "code $code: gain $&gain from the DAC nodes at 10 kHz"
  if (gain > 0.3) & (gain < 0.8) & ($least_text > 0)
    echo "vn_nv = $vn_100k_text"
    echo "vn_10k_nv = $vn_10k_text"
    echo "vn_1k_nv = $vn_1k_text"
    echo "vn_100_nv = $vn_100_text"
  end
end
.endc
.end
