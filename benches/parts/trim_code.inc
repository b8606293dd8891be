* ============================================================================
* trim_code.inc   static TRIM[3:0] through 1 kOhm
* ============================================================================
* Needs .param vdd and trim_code. Leaves the nodes trim0..trim3.

vtr0 tr0_src 0     {vdd*(floor(trim_code/1) - 2*floor(trim_code/2))}
rtr0 tr0_src trim0 1k
vtr1 tr1_src 0     {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
rtr1 tr1_src trim1 1k
vtr2 tr2_src 0     {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
rtr2 tr2_src trim2 1k
vtr3 tr3_src 0     {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
rtr3 tr3_src trim3 1k
