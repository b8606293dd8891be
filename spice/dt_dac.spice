* ============================================================================
* dt_dac.spice   31-cell unary current-steering DAC with rppd loads
* ============================================================================

.subckt dt_dac D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30
+ CLK DACP DACN VBP VBC VDDA VSSA

* drawn cell array; its clock, output and bias wiring comes from extraction
xarray D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30
+ CLK DACP DACN VBP VBC VDDA VSSA dt_array

* loads, 1 kOhm each: 20 mV differential per code; 2 um wide so that the
* two sides match to a fraction of a percent
xrloadp DACP VSSA VSSA rppd w=2e-6 l=7.7e-6 b=0 m=1
xrloadn DACN VSSA VSSA rppd w=2e-6 l=7.7e-6 b=0 m=1

* loads beside the array's output pins, about 20 um of Metal2 each
xwdacp DACP VSSA cparasitic c=4f
xwdacn DACN VSSA cparasitic c=4f
.ends dt_dac
