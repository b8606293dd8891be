* unit.sp   one DAC cell: switch crossing and common node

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
* Cell under test, loaded by 30 idle cells and the rppd loads
* ============================================================================
xcell dat clk dacp dacn vbp vbc vdda 0 dt_unit
iidle vdda dacn 150u
xrp dacp 0 0 rppd w=2e-6 l=7.7e-6 b=0 m=1
xrn dacn 0 0 rppd w=2e-6 l=7.7e-6 b=0 m=1
xwp dacp 0 cparasitic c=80f
xwn dacn 0 cparasitic c=80f

.control
set num_threads=1
tran 5p 97.66n



meas tran vc1 find v(xcell.swp) when v(xcell.swp)=v(xcell.swn) cross=1 from=16.28n
meas tran vc2 find v(xcell.swp) when v(xcell.swp)=v(xcell.swn) cross=2 from=16.28n
meas tran vc3 find v(xcell.swp) when v(xcell.swp)=v(xcell.swn) cross=3 from=16.28n
meas tran vc4 find v(xcell.swp) when v(xcell.swp)=v(xcell.swn) cross=4 from=16.28n
meas tran vcom max v(xcell.xsource.common) from=16.28n
if (vc1 > -1) & (vc2 > -1) & (vc3 > -1) & (vc4 > -1)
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
  echo "cross_v = $&worst"
  echo "common_v = $&vcom"
end
.endc
.end
