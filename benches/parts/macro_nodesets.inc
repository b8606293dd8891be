* ============================================================================
* macro_nodesets.inc   start levels of the macro placed as xdut
* ============================================================================
* Needs .param vdd, array_code and array_clock (see macro_array_nodesets.inc).
* The same levels as the block benches give their own bias, filter and array:
* from them a plain Newton start converges (41 iterations at tt in the power
* bench), where the operating point otherwise went through gmin stepping.

* cell array's logic nets
.include $ROOT/benches/parts/macro_array_nodesets.inc

* bias and constant-gm core
.nodeset v(xdut.gm_vbp)={vdd-0.55} v(xdut.gm_vbn)=0.3
.nodeset v(xdut.xcore.sense)={vdd-0.15} v(xdut.xcore.kick)=0 v(xdut.xcore.dio)=0.25
.nodeset v(xdut.vbp)={vdd-0.6} v(xdut.vbc)={vdd-0.85} v(iref)=0.5 v(xdut.vcmx)=0.24 v(xdut.vcmo)=0.28

* DAC nodes, output, node x, its reference and the loop nets
.nodeset v(xdut.dacp)=0.17 v(xdut.dacn)=0.17 v(outp)=0.29 v(outn)=0.29
.nodeset v(xdut.xfilter.xb.xp)=0.345 v(xdut.xfilter.xb.xn)=0.345
.nodeset v(xdut.xfilter.xb.xref)=0.355 v(xdut.xfilter.xb.xdio)=0.325
.nodeset v(xdut.xfilter.cmx)=0.325 v(xdut.xfilter.cmo)=0.325
