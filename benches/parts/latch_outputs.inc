* ============================================================================
* latch_outputs.inc   latch outputs of the array: start state and probes
* ============================================================================
* Every probe into the array of the whole-macro bench is named here, as the
* labels of the extracted array (xu5_q). On the schematic array the same net
* is xu5.q. Needs .param vddd and start_code.

* The clock is high at the operating point, so every latch holds the state
* set here: start_code, the code of the filter's own starting level. A
* nodeset was not enough, because gmin stepping led every latch to its input.
.ic v(xdut.xdac.xarray.xu0_q)={0 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu1_q)={1 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu2_q)={2 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu3_q)={3 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu4_q)={4 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu5_q)={5 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu6_q)={6 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu7_q)={7 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu8_q)={8 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu9_q)={9 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu10_q)={10 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu11_q)={11 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu12_q)={12 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu13_q)={13 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu14_q)={14 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu15_q)={15 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu16_q)={16 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu17_q)={17 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu18_q)={18 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu19_q)={19 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu20_q)={20 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu21_q)={21 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu22_q)={22 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu23_q)={23 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu24_q)={24 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu25_q)={25 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu26_q)={26 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu27_q)={27 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu28_q)={28 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu29_q)={29 < start_code ? vddd : 0}
.ic v(xdut.xdac.xarray.xu30_q)={30 < start_code ? vddd : 0}


* probe lists for the command bench's waveform file
.control
set thermometer_lines = ( v(xdut.therm0) v(xdut.therm1) v(xdut.therm2) v(xdut.therm3) v(xdut.therm4) v(xdut.therm5) v(xdut.therm6) v(xdut.therm7) v(xdut.therm8) v(xdut.therm9) v(xdut.therm10) v(xdut.therm11) v(xdut.therm12) v(xdut.therm13) v(xdut.therm14) v(xdut.therm15) v(xdut.therm16) v(xdut.therm17) v(xdut.therm18) v(xdut.therm19) v(xdut.therm20) v(xdut.therm21) v(xdut.therm22) v(xdut.therm23) v(xdut.therm24) v(xdut.therm25) v(xdut.therm26) v(xdut.therm27) v(xdut.therm28) v(xdut.therm29) v(xdut.therm30) )
set latch_outputs = ( v(xdut.xdac.xarray.xu0_q) v(xdut.xdac.xarray.xu1_q) v(xdut.xdac.xarray.xu2_q) v(xdut.xdac.xarray.xu3_q) v(xdut.xdac.xarray.xu4_q) v(xdut.xdac.xarray.xu5_q) v(xdut.xdac.xarray.xu6_q) v(xdut.xdac.xarray.xu7_q) v(xdut.xdac.xarray.xu8_q) v(xdut.xdac.xarray.xu9_q) v(xdut.xdac.xarray.xu10_q) v(xdut.xdac.xarray.xu11_q) v(xdut.xdac.xarray.xu12_q) v(xdut.xdac.xarray.xu13_q) v(xdut.xdac.xarray.xu14_q) v(xdut.xdac.xarray.xu15_q) v(xdut.xdac.xarray.xu16_q) v(xdut.xdac.xarray.xu17_q) v(xdut.xdac.xarray.xu18_q) v(xdut.xdac.xarray.xu19_q) v(xdut.xdac.xarray.xu20_q) v(xdut.xdac.xarray.xu21_q) v(xdut.xdac.xarray.xu22_q) v(xdut.xdac.xarray.xu23_q) v(xdut.xdac.xarray.xu24_q) v(xdut.xdac.xarray.xu25_q) v(xdut.xdac.xarray.xu26_q) v(xdut.xdac.xarray.xu27_q) v(xdut.xdac.xarray.xu28_q) v(xdut.xdac.xarray.xu29_q) v(xdut.xdac.xarray.xu30_q) )
.endc
