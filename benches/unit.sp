* unit.sp   one DAC cell: switch crossing, common node and saturation margins

* ============================================================================
* Models and parameters
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vddd=1.2
.param tclk=8.138n
.include sg13g2_stdcell.spice
.include $ROOT/spice/dt_unit.spice

* ============================================================================
* Supplies and reference
* ============================================================================
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
iref  iref_src iref 10u
riref iref_src 0 10meg
vsrc  iref_src 0 0
xbias iref vbp vbc vcmx vcmo vdda 0 dt_bias

* ============================================================================
* Clock and data through kit cells
* ============================================================================
vclk  clk_src 0 pulse(0 {vddd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk  clk_src clk_in 50
xclkb clk clk_in vddd 0 sg13g2_buf_4
vdat  dat_src 0 pulse(0 {vddd} {0.2*tclk} 100p 100p {2*tclk-100p} {4*tclk})
rdat  dat_src dat_in 50
xdatb dat dat_in vddd 0 sg13g2_buf_1
xwdat dat 0 cparasitic c=20f

* ============================================================================
* Cell under test, the other 30 cells and the rppd loads
* ============================================================================
* The other cells are current sources on each load: others_p on OUTP and the
* rest on OUTN. The control block runs the cell at both ends of the code range.
.param unit_current = 10u
.param others_p = 1
xcell dat clk dacp dacn vbp vbc vdda 0 dt_unit_wired
iothp vdda dacp {others_p*unit_current}
iothn vdda dacn {(30 - others_p)*unit_current}
xrp dacp 0 0 rppd w=2e-6 l=7.7e-6 b=0 m=1
xrn dacn 0 0 rppd w=2e-6 l=7.7e-6 b=0 m=1
xwp dacp 0 cparasitic c=80f
xwn dacn 0 cparasitic c=80f

.control
set num_threads=1

* Every probe into the cell is named from this one prefix.
set cell = xcell

* ---- load cases -----------------------------------------------------------
* With 1 other cell on OUTP, OUTN carries 30 cells while the cell under test
* steers there (code 1, code 2 on its other half-period). With 29, OUTP
* carries 30 (code 30, and 29). The worst of the two cases is printed.
set cases = 0
set worst_cross = -1
set worst_common = -1
set least_source = 1
set least_cascode = 1
foreach others 1 29
  alterparam others_p = $others
  reset

  * probes, set again after each reset, which drops them
  save all
  save @n.{$cell}.xsource.xm1.nsg13_lv_pmos[vds] @n.{$cell}.xsource.xm1.nsg13_lv_pmos[vdss]
  save @n.{$cell}.xsource.xm2.nsg13_lv_pmos[vds] @n.{$cell}.xsource.xm2.nsg13_lv_pmos[vdss]
  tran 5p 97.66n

  * crossing and common node, leaving out the first two clocks while the
  * bias settles
  let vc1 = -1
  let vc2 = -1
  let vc3 = -1
  let vc4 = -1
  let vcom = -1
  meas tran vc1 find v({$cell}.swp) when v({$cell}.swp)=v({$cell}.swn) cross=1 from=16.28n > /dev/null
  meas tran vc2 find v({$cell}.swp) when v({$cell}.swp)=v({$cell}.swn) cross=2 from=16.28n > /dev/null
  meas tran vc3 find v({$cell}.swp) when v({$cell}.swp)=v({$cell}.swn) cross=3 from=16.28n > /dev/null
  meas tran vc4 find v({$cell}.swp) when v({$cell}.swp)=v({$cell}.swn) cross=4 from=16.28n > /dev/null
  meas tran vcom max v({$cell}.xsource.common) from=16.28n > /dev/null

  * abs(vds) - abs(vdsat) of the cell source and of its cascode, at the
  * worst point of the run, switching edges included
  let source_margin = abs(@n.{$cell}.xsource.xm1.nsg13_lv_pmos[vds]) - abs(@n.{$cell}.xsource.xm1.nsg13_lv_pmos[vdss])
  let cascode_margin = abs(@n.{$cell}.xsource.xm2.nsg13_lv_pmos[vds]) - abs(@n.{$cell}.xsource.xm2.nsg13_lv_pmos[vdss])
  let source_low = -1
  let cascode_low = -1
  meas tran source_low min source_margin from=16.28n > /dev/null
  meas tran cascode_low min cascode_margin from=16.28n > /dev/null

  * A cell that never switched has no crossing and adds no case.
  if (vc1 > -1) & (vc2 > -1) & (vc3 > -1) & (vc4 > -1) & (vcom > 0)
    let worst = vc1
    if vc2 > worst
      let worst = vc2
    end
    if vc3 > worst
      let worst = vc3
    end
    if vc4 > worst
      let worst = vc4
    end
    let source_mv = 1000*source_low
    let cascode_mv = 1000*cascode_low
    echo "$others other cells on OUTP: crossing $&worst V, common node $&vcom V, source $&source_mv mV, cascode $&cascode_mv mV"

    * Control variables carry the worst values across the plots of the cases.
    if worst > $worst_cross
      set worst_cross = "$&worst"
    end
    if vcom > $worst_common
      set worst_common = "$&vcom"
    end
    if source_low < $least_source
      set least_source = "$&source_low"
    end
    if cascode_low < $least_cascode
      set least_cascode = "$&cascode_low"
    end
    let counted = $cases + 1
    set cases = "$&counted"
  end
end

* ---- figures ----------------------------------------------------------------
* Printed only when both cases switched.
if $cases = 2
  let source_mv = 1000*$least_source
  let cascode_mv = 1000*$least_cascode
  echo "cross_v = $worst_cross"
  echo "common_v = $worst_common"
  echo "source_margin_mv = $&source_mv"
  echo "cascode_margin_mv = $&cascode_mv"
end
.endc
.end
