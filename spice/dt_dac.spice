* ============================================================================
* dt_dac.spice   31-cell unary current-steering DAC with rppd loads
* ============================================================================

.subckt dt_dac D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30
+ CLK DACP DACN VBP VBC VDDA VSSA

* unit cells, one instance each so that every cell draws its own mismatch
xu0  D0  CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu1  D1  CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu2  D2  CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu3  D3  CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu4  D4  CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu5  D5  CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu6  D6  CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu7  D7  CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu8  D8  CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu9  D9  CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu10 D10 CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu11 D11 CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu12 D12 CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu13 D13 CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu14 D14 CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu15 D15 CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu16 D16 CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu17 D17 CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu18 D18 CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu19 D19 CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu20 D20 CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu21 D21 CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu22 D22 CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu23 D23 CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu24 D24 CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu25 D25 CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu26 D26 CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu27 D27 CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu28 D28 CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu29 D29 CLK DACP DACN VBP VBC VDDA VSSA dt_unit
xu30 D30 CLK DACP DACN VBP VBC VDDA VSSA dt_unit

* loads, 1 kOhm each: 20 mV differential per code; 2 um wide so that the
* two sides match to a fraction of a percent
xrloadp DACP VSSA VSSA rppd w=2e-6 l=7.7e-6 b=0 m=1
xrloadn DACN VSSA VSSA rppd w=2e-6 l=7.7e-6 b=0 m=1

* wiring across the array, estimated at about 0.2 fF/um of Metal2 along a
* 300 um row; the bias lines run once across it
xwclk  CLK  VSSA cparasitic c=60f
xwdacp DACP VSSA cparasitic c=80f
xwdacn DACN VSSA cparasitic c=80f
xwvbp  VBP  VSSA cparasitic c=40f
xwvbc  VBC  VSSA cparasitic c=40f
.ends dt_dac
