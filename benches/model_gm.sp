* model_gm.sp   DC sweeps of the four transconductors, for the model

* ============================================================================
* Models and parameters
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param trim_code=7

* Levels of the biquad's own nodes at its operating point, written in by the
* model bench from the block run at the same corner and code.
.param node_dacp=0.09 node_dacn=0.22 node_xp=0.34 node_xn=0.35
.param node_outp=0.26 node_outn=0.28 node_cmx=0.33 node_cmo=0.33

* ============================================================================
* Supply, core and trim
* ============================================================================
vdda  vdda 0 {vdd}
xcore gm_vbp gm_vbn vdda 0 dt_gmcore
.include $ROOT/benches/parts/trim_code.inc
.nodeset v(gm_vbp)={vdd-0.55} v(gm_vbn)=0.3
.nodeset v(xcore.sense)={vdd-0.15} v(xcore.kick)=0 v(xcore.dio)=0.25

* common-mode loop outputs, held at their levels in the biquad
vcmx cmx 0 {node_cmx}
vcmo cmo 0 {node_cmo}

* ============================================================================
* Transconductors, each wired as in dt_biquad
* ============================================================================
* Each input pair sits at the biquad's levels with the swept differential
* voltage added, and each output is held at the biquad's level through a
* source whose current is the transconductor's.
vsweep sweep 0 0

* Gm1, from the DAC to node x, as two cells into the same held outputs
bi1p i1p 0 v = {node_dacp} + v(sweep)/2
bi1n i1n 0 v = {node_dacn} - v(sweep)/2
vo1p o1p 0 {node_xp}
vo1n o1n 0 {node_xn}
xg1  i1p i1n o1p o1n trim0 trim1 trim2 trim3 gm_vbp gm_vbn cmx vdda 0 dt_gm1
xg1b i1p i1n o1p o1n trim0 trim1 trim2 trim3 gm_vbp gm_vbn cmx vdda 0 dt_gm1

* Gm2, from the output back to node x, as two cells
bi2p i2p 0 v = {node_outn} + v(sweep)/2
bi2n i2n 0 v = {node_outp} - v(sweep)/2
vo2p o2p 0 {node_xp}
vo2n o2n 0 {node_xn}
xg2  i2p i2n o2p o2n trim0 trim1 trim2 trim3 gm_vbp gm_vbn cmx vdda 0 dt_gm2
vo2bp o2bp 0 {node_xp}
vo2bn o2bn 0 {node_xn}
xg2b i2p i2n o2bp o2bn trim0 trim1 trim2 trim3 gm_vbp gm_vbn cmx vdda 0 dt_gm2

* Gm3, node x onto itself
bi3p i3p 0 v = {node_xn} + v(sweep)/2
bi3n i3n 0 v = {node_xp} - v(sweep)/2
vo3p o3p 0 {node_xp}
vo3n o3n 0 {node_xn}
xg3 i3p i3n o3p o3n trim0 trim1 trim2 trim3 gm_vbp gm_vbn cmx vdda 0 dt_gm

* Gm4, node x to the output, its loop half driven by the output loop
bi4p i4p 0 v = {node_xp} + v(sweep)/2
bi4n i4n 0 v = {node_xn} - v(sweep)/2
vo4p o4p 0 {node_outp}
vo4n o4n 0 {node_outn}
xg4 i4p i4n o4p o4n trim0 trim1 trim2 trim3 gm_vbp gm_vbn cmo vdda 0 dt_gm

.options itl1=500 itl2=500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep -10m 10m 2m
wrdata gm_sweep.txt i(vo1p) i(vo1n) i(vo2p) i(vo2n) i(vo2bp) i(vo2bn) i(vo3p) i(vo3n) i(vo4p) i(vo4n) v(gm_vbp) v(gm_vbn)
.endc
.end
