* ============================================================================
* filter_nodesets.inc   starting levels of a dt_biquad placed as xf
* ============================================================================
* Needs .param vdd and trim_code and the filter as instance xf, with pins dacp, dacn,
* outp and outn. Levels are those of ss, 1.08 V, -40 C at code 9.
*
* A conducting segment's sources sit a gate-source voltage above its gates.
* An off segment's sources are held at VDDA in Gm1 and at VSSA in Gm3 and
* Gm4, and its pair drains (pd) are cut from the node: in Gm1 they follow the
* sources, in Gm3 and Gm4 they float near the node by leakage alone. Each
* node is started at the level that its trim bit selects. With the off
* sources at their old levels the operating point failed gmin and source
* stepping at tt, -40 C, 1.08 V and fell back to a transient start.

* trim bits
.param nodeset_bit8 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param nodeset_bit4 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param nodeset_bit2 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param nodeset_bit1 = {floor(trim_code/1) - 2*floor(trim_code/2)}

* pins
.nodeset v(dacp)=0.17 v(dacn)=0.17 v(outp)=0.29 v(outn)=0.29

* node x, its reference and the loop nets
.nodeset v(xf.xb.xp)=0.345 v(xf.xb.xn)=0.345 v(xf.xb.xref)=0.355 v(xf.xb.xdio)=0.325
.nodeset v(xf.cmx)=0.325   v(xf.cmo)=0.325

* amplifiers: tail, dump and sense nodes
.nodeset v(xf.xb.xax.tail)=0.80 v(xf.xb.xax.dump)=0.33 v(xf.xb.xax.sense)=0.345
.nodeset v(xf.xb.xao.tail)=0.74 v(xf.xb.xao.dump)=0.33 v(xf.xb.xao.sense)=0.29

* segment sources: always-on segment, then trim segments on or off
* xg1
.nodeset v(xf.xb.xg1.sp16)=0.65
.nodeset v(xf.xb.xg1.sp8)={nodeset_bit8 > 0.5 ? 0.65 : vdd}
.nodeset v(xf.xb.xg1.sp4)={nodeset_bit4 > 0.5 ? 0.65 : vdd}
.nodeset v(xf.xb.xg1.sp2)={nodeset_bit2 > 0.5 ? 0.65 : vdd}
.nodeset v(xf.xb.xg1.sp1)={nodeset_bit1 > 0.5 ? 0.65 : vdd}
.nodeset v(xf.xb.xg1.sn16)=0.65
.nodeset v(xf.xb.xg1.sn8)={nodeset_bit8 > 0.5 ? 0.65 : vdd}
.nodeset v(xf.xb.xg1.sn4)={nodeset_bit4 > 0.5 ? 0.65 : vdd}
.nodeset v(xf.xb.xg1.sn2)={nodeset_bit2 > 0.5 ? 0.65 : vdd}
.nodeset v(xf.xb.xg1.sn1)={nodeset_bit1 > 0.5 ? 0.65 : vdd}
* xg1b
.nodeset v(xf.xb.xg1b.sp16)=0.65
.nodeset v(xf.xb.xg1b.sp8)={nodeset_bit8 > 0.5 ? 0.65 : vdd}
.nodeset v(xf.xb.xg1b.sp4)={nodeset_bit4 > 0.5 ? 0.65 : vdd}
.nodeset v(xf.xb.xg1b.sp2)={nodeset_bit2 > 0.5 ? 0.65 : vdd}
.nodeset v(xf.xb.xg1b.sp1)={nodeset_bit1 > 0.5 ? 0.65 : vdd}
.nodeset v(xf.xb.xg1b.sn16)=0.65
.nodeset v(xf.xb.xg1b.sn8)={nodeset_bit8 > 0.5 ? 0.65 : vdd}
.nodeset v(xf.xb.xg1b.sn4)={nodeset_bit4 > 0.5 ? 0.65 : vdd}
.nodeset v(xf.xb.xg1b.sn2)={nodeset_bit2 > 0.5 ? 0.65 : vdd}
.nodeset v(xf.xb.xg1b.sn1)={nodeset_bit1 > 0.5 ? 0.65 : vdd}
* xg2
.nodeset v(xf.xb.xg2.sp16)=0.81
.nodeset v(xf.xb.xg2.sp8)={nodeset_bit8 > 0.5 ? 0.81 : 0.36}
.nodeset v(xf.xb.xg2.sp4)={nodeset_bit4 > 0.5 ? 0.81 : 0.36}
.nodeset v(xf.xb.xg2.sp2)={nodeset_bit2 > 0.5 ? 0.81 : 0.36}
.nodeset v(xf.xb.xg2.sp1)={nodeset_bit1 > 0.5 ? 0.81 : 0.36}
.nodeset v(xf.xb.xg2.sn16)=0.81
.nodeset v(xf.xb.xg2.sn8)={nodeset_bit8 > 0.5 ? 0.81 : 0.36}
.nodeset v(xf.xb.xg2.sn4)={nodeset_bit4 > 0.5 ? 0.81 : 0.36}
.nodeset v(xf.xb.xg2.sn2)={nodeset_bit2 > 0.5 ? 0.81 : 0.36}
.nodeset v(xf.xb.xg2.sn1)={nodeset_bit1 > 0.5 ? 0.81 : 0.36}
* xg2b
.nodeset v(xf.xb.xg2b.sp16)=0.81
.nodeset v(xf.xb.xg2b.sp8)={nodeset_bit8 > 0.5 ? 0.81 : 0.36}
.nodeset v(xf.xb.xg2b.sp4)={nodeset_bit4 > 0.5 ? 0.81 : 0.36}
.nodeset v(xf.xb.xg2b.sp2)={nodeset_bit2 > 0.5 ? 0.81 : 0.36}
.nodeset v(xf.xb.xg2b.sp1)={nodeset_bit1 > 0.5 ? 0.81 : 0.36}
.nodeset v(xf.xb.xg2b.sn16)=0.81
.nodeset v(xf.xb.xg2b.sn8)={nodeset_bit8 > 0.5 ? 0.81 : 0.36}
.nodeset v(xf.xb.xg2b.sn4)={nodeset_bit4 > 0.5 ? 0.81 : 0.36}
.nodeset v(xf.xb.xg2b.sn2)={nodeset_bit2 > 0.5 ? 0.81 : 0.36}
.nodeset v(xf.xb.xg2b.sn1)={nodeset_bit1 > 0.5 ? 0.81 : 0.36}
* xg3
.nodeset v(xf.xb.xg3.sp16)=0.84
.nodeset v(xf.xb.xg3.sp8)={nodeset_bit8 > 0.5 ? 0.84 : 0}
.nodeset v(xf.xb.xg3.sp4)={nodeset_bit4 > 0.5 ? 0.84 : 0}
.nodeset v(xf.xb.xg3.sp2)={nodeset_bit2 > 0.5 ? 0.84 : 0}
.nodeset v(xf.xb.xg3.sp1)={nodeset_bit1 > 0.5 ? 0.84 : 0}
.nodeset v(xf.xb.xg3.sn16)=0.84
.nodeset v(xf.xb.xg3.sn8)={nodeset_bit8 > 0.5 ? 0.84 : 0}
.nodeset v(xf.xb.xg3.sn4)={nodeset_bit4 > 0.5 ? 0.84 : 0}
.nodeset v(xf.xb.xg3.sn2)={nodeset_bit2 > 0.5 ? 0.84 : 0}
.nodeset v(xf.xb.xg3.sn1)={nodeset_bit1 > 0.5 ? 0.84 : 0}
* xg4
.nodeset v(xf.xb.xg4.sp16)=0.84
.nodeset v(xf.xb.xg4.sp8)={nodeset_bit8 > 0.5 ? 0.84 : 0}
.nodeset v(xf.xb.xg4.sp4)={nodeset_bit4 > 0.5 ? 0.84 : 0}
.nodeset v(xf.xb.xg4.sp2)={nodeset_bit2 > 0.5 ? 0.84 : 0}
.nodeset v(xf.xb.xg4.sp1)={nodeset_bit1 > 0.5 ? 0.84 : 0}
.nodeset v(xf.xb.xg4.sn16)=0.84
.nodeset v(xf.xb.xg4.sn8)={nodeset_bit8 > 0.5 ? 0.84 : 0}
.nodeset v(xf.xb.xg4.sn4)={nodeset_bit4 > 0.5 ? 0.84 : 0}
.nodeset v(xf.xb.xg4.sn2)={nodeset_bit2 > 0.5 ? 0.84 : 0}
.nodeset v(xf.xb.xg4.sn1)={nodeset_bit1 > 0.5 ? 0.84 : 0}

* pair drains of the trim segments
* xg1
.nodeset v(xf.xb.xg1.pdp8)={nodeset_bit8 > 0.5 ? 0.345 : vdd}
.nodeset v(xf.xb.xg1.pdp4)={nodeset_bit4 > 0.5 ? 0.345 : vdd}
.nodeset v(xf.xb.xg1.pdp2)={nodeset_bit2 > 0.5 ? 0.345 : vdd}
.nodeset v(xf.xb.xg1.pdp1)={nodeset_bit1 > 0.5 ? 0.345 : vdd}
.nodeset v(xf.xb.xg1.pdn8)={nodeset_bit8 > 0.5 ? 0.345 : vdd}
.nodeset v(xf.xb.xg1.pdn4)={nodeset_bit4 > 0.5 ? 0.345 : vdd}
.nodeset v(xf.xb.xg1.pdn2)={nodeset_bit2 > 0.5 ? 0.345 : vdd}
.nodeset v(xf.xb.xg1.pdn1)={nodeset_bit1 > 0.5 ? 0.345 : vdd}
* xg1b
.nodeset v(xf.xb.xg1b.pdp8)={nodeset_bit8 > 0.5 ? 0.345 : vdd}
.nodeset v(xf.xb.xg1b.pdp4)={nodeset_bit4 > 0.5 ? 0.345 : vdd}
.nodeset v(xf.xb.xg1b.pdp2)={nodeset_bit2 > 0.5 ? 0.345 : vdd}
.nodeset v(xf.xb.xg1b.pdp1)={nodeset_bit1 > 0.5 ? 0.345 : vdd}
.nodeset v(xf.xb.xg1b.pdn8)={nodeset_bit8 > 0.5 ? 0.345 : vdd}
.nodeset v(xf.xb.xg1b.pdn4)={nodeset_bit4 > 0.5 ? 0.345 : vdd}
.nodeset v(xf.xb.xg1b.pdn2)={nodeset_bit2 > 0.5 ? 0.345 : vdd}
.nodeset v(xf.xb.xg1b.pdn1)={nodeset_bit1 > 0.5 ? 0.345 : vdd}
* xg3
.nodeset v(xf.xb.xg3.pdp8)=0.345 v(xf.xb.xg3.pdp4)=0.345 v(xf.xb.xg3.pdp2)=0.345 v(xf.xb.xg3.pdp1)=0.345
.nodeset v(xf.xb.xg3.pdn8)=0.345 v(xf.xb.xg3.pdn4)=0.345 v(xf.xb.xg3.pdn2)=0.345 v(xf.xb.xg3.pdn1)=0.345
* xg4
.nodeset v(xf.xb.xg4.pdp8)=0.29 v(xf.xb.xg4.pdp4)=0.29 v(xf.xb.xg4.pdp2)=0.29 v(xf.xb.xg4.pdp1)=0.29
.nodeset v(xf.xb.xg4.pdn8)=0.29 v(xf.xb.xg4.pdn4)=0.29 v(xf.xb.xg4.pdn2)=0.29 v(xf.xb.xg4.pdn1)=0.29
