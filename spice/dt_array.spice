* ============================================================================
* dt_array.spice   drawn unary cell array, LVS schematic
* ============================================================================

* dummy source and cascode --------------------------------------------------
* Every terminal sits on VDDA, so the dummy conducts nothing and only gives the
* active fingers their neighbours.

.subckt dt_dummy VDDA
xm1 VDDA VDDA VDDA VDDA sg13_lv_pmos w=28u l=6.4u ng=4 m=1  $ same as the cell source
xm2 VDDA VDDA VDDA VDDA sg13_lv_pmos w=8u  l=0.4u ng=2 m=1  $ same as the cascode
.ends dt_dummy

* end dummy -----------------------------------------------------------------
* Stands left of each matrix row in place of the cascode of a site further left.

.subckt dt_dummy_end VDDA
xm2 VDDA VDDA VDDA VDDA sg13_lv_pmos w=8u l=0.4u ng=2 m=1  $ same as the cascode
.ends dt_dummy_end

* array -------------------------------------------------------------------

.subckt dt_array D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30
+ CLK OUTP OUTN VBP VBC VDDA VSSA

* unit cells
xu0  D0  CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu1  D1  CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu2  D2  CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu3  D3  CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu4  D4  CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu5  D5  CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu6  D6  CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu7  D7  CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu8  D8  CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu9  D9  CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu10 D10 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu11 D11 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu12 D12 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu13 D13 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu14 D14 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu15 D15 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu16 D16 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu17 D17 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu18 D18 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu19 D19 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu20 D20 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu21 D21 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu22 D22 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu23 D23 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu24 D24 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu25 D25 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu26 D26 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu27 D27 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu28 D28 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu29 D29 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit
xu30 D30 CLK OUTP OUTN VBP VBC VDDA VSSA dt_unit

* spare site and the ring above and below the matrix
xdummy0 VDDA dt_dummy
xdummy1 VDDA dt_dummy
xdummy2 VDDA dt_dummy
xdummy3 VDDA dt_dummy
xdummy4 VDDA dt_dummy
xdummy5 VDDA dt_dummy
xdummy6 VDDA dt_dummy
xdummy7 VDDA dt_dummy
xdummy8 VDDA dt_dummy
xdummy9 VDDA dt_dummy
xdummy10 VDDA dt_dummy
xdummy11 VDDA dt_dummy
xdummy12 VDDA dt_dummy
xdummy13 VDDA dt_dummy
xdummy14 VDDA dt_dummy
xdummy15 VDDA dt_dummy
xdummy16 VDDA dt_dummy

* left end of each matrix row
xend0 VDDA dt_dummy_end
xend1 VDDA dt_dummy_end
xend2 VDDA dt_dummy_end
xend3 VDDA dt_dummy_end
xend4 VDDA dt_dummy_end
xend5 VDDA dt_dummy_end
.ends dt_array
