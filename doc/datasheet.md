# delta-tune datasheet

delta-tune is a hard macro for IHP SG13G2 that turns a 16-bit tuning word,
clocked at 122.88 MHz, into the differential control voltage of an external
122.88 MHz VCXO in a jitter-cleaning PLL. A second-order error-feedback
modulator truncates the word to 5 bits, 31 unary PMOS current cells steer
10 uA each into two 1 kOhm rppd loads, and a trimmed 1 MHz Butterworth gm-C
biquad removes the shaped error and drives the board. Its main figure is the
in-band output noise.

Every figure below names the run that made it and what was simulated: the
schematic (xschem leaf cells and the SPICE levels above them), the drawn and
extracted unit-cell array inside otherwise schematic blocks, the real-number
model, or the logic after the stock OpenROAD flow. Only the unit-cell array is
drawn; the bias, filter and logic of the macro have no drawn layout yet, and
nothing in this datasheet is measured on silicon.

## 1 Block diagram

```
 WORD[15:0] -> modulator -> thermometer --31--> dt_array (drawn) ---+--> DACP --> dt_biquad --> OUTP --> board
 CLK, RST_N   (EF2, 16->5)  (5->31, reg.)      31 x (latch, driver,  +--> DACN --> (Gm1, Gm2 = 2 x Gm1,  --> OUTN --> board
                                                cascoded source)                  Gm3, Gm4, C1, C2, 2 CM loops)
 IREF ---> dt_bias (VBP, VBC, VCMO)     dt_gmcore (constant-gm core, start-up) ---> Gm tails and sinks
 TRIM[3:0] -> tail and sink segments of every Gm
```

The modulator maps the word onto a mean code u = 2.5 + 26 WORD / 65536 and
shapes its truncation error by (1 - z^-1)^2. The decoder registers a 31-bit
thermometer code, which the latch of each unit cell takes on the same clock.
Each cell steers its current to DACP or DACN, so the differential DAC voltage
is I R (2u - 31) with I the unit current and R the load. The biquad's
transconductors are biased by a constant-gm core whose resistor is rppd, so
every Gm goes as 1/R and the cutoff as 1/(RC); the 4-bit trim adds tail and
sink segments to every Gm, 14 + code units of 20 at the nominal code 6.

## 2 Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog rail: cells, latches, drivers, bias, filter |
| VDDD, VSSD | supply | modulator and thermometer logic, at the level of VDDA |
| CLK | input | 122.88 MHz clock |
| RST_N | input | active low, asserted asynchronously, released on CLK; reset holds code 16 |
| WORD[15:0] | input | offset binary; 0x8000 gives zero differential output |
| TRIM[3:0] | input | static cutoff trim code from the trim procedure (section 8), 6 is nominal |
| IREF | input | 10 uA reference current sourced into the pin; it sets the unit current |
| OUTP, OUTN | output | differential tuning voltage, common mode 0.27 V |

## 3 Operating conditions

| Condition | Range | Signed off at |
|---|---|---|
| VDDA = VDDD | 1.08 to 1.32 V | 1.2 V (tt), 1.08 V (ss_hot, ss_cold), 1.32 V (ff_cold) |
| Junction temperature | -40 to 125 C | 27 C (tt), 125 C (ss_hot), -40 C (ss_cold, ff_cold) |
| Process | the kit's tt, ss and ff MOS corners | ss with the worst-case resistor, MIM and HBT corners, ff with the best-case ones |
| CLK | 122.88 MHz | 8.138 ns |
| IREF | 10 uA into the pin | ideal source in every bench |
| Load on each output pin | 100 kOhm and 10 pF to VSSA | in every bench |

Some rows hold at every combination of -40 and 125 C with 1.08 and 1.32 V at
each corner (the headroom rows), and the mismatch rows at 1.08 V and -40 and
125 C; the table in section 4 names the point of each worst figure.

## 4 Specification rows

@ROWS@

## 5 Curves

The curves were drawn by `scripts/plot_datasheet.py` (`make
datasheet-plots`) from the run folders of @RUN@, except the layout, which
`scripts/plot_layout.py` drew from the GDS of `make layout`.

![Whole-macro step at the corners](step_corners.png)

The whole-macro step from word 0x4000 to 0xC000 at each corner, at the trim
code that the procedure returned from that corner's block capture, with the
extracted array (the `macro_step` bench).

![Filter response at trim codes 0, 6 and 15](response_codes.png)

The response from the DAC nodes to the output at tt, by `.ac` at trim codes 0,
6 and 15, with the cell array static at mid code (the `noise` bench).

![Output noise spectrum](noise_spectrum.png)

The differential output noise by `.noise` with the cell array static at mid
code and trim code 6, at the four corners, and the three groups of devices
that give the most noise at 100 kHz at tt (the `noise` bench). ngspice has no
periodic noise analysis, so the clocked cells' own noise is that of their
static state.

![Trim law](trim_law.png)

The cutoff at trim codes 0, 6 and 15 against its value at code 6, at the four
corners, from the same `.ac` runs, beside the designed law (14 + code) / 20
on which the trim procedure predicts.

![Drawn unit-cell array](dt_array.png)

The drawn unit-cell array: 31 cascoded sources on a matrix of 4 rows of 8
sites with a ring of dummies, and the switch row of latches, drivers and
switch pairs below it (302.1 um by 97.9 um).

## 6 Real-number model

`model/` holds a real-number SystemVerilog model of the DAC and the biquad
around the unchanged modulator RTL, built by Verilator (`make model`). The DAC
is the sum of the 31 cell currents Ik into the two load resistors; the biquad
integrates

    C1 dvx/dt = Gm1 vin - Gm2 vo - Gm3 vx - Gx vx
    C2 dvo/dt = Gm4 vx - Go vo

at a fixed step, with Go including the board. The `model` bench makes its
parameters at each corner from block runs at that corner: the trim capture and
procedure give the code; a DC sweep of the extracted array gives the 31 cell
currents and the loads; a DC sweep of each transconductor at that code and at
the block's node levels gives Gm1 to Gm4; and an `.ac` admittance run of the
block at 1 MHz gives C and G of nodes x and o (C = Im Y / w, G = Re Y). The
model's -3 dB cutoff is then compared with the transistors' `.ac` cutoff at
the same corner and code (row model_cutoff).

@MODEL@

## 7 Logic

The modulator and decoder (`rtl/`) are synthesisable SystemVerilog. The
self-checking logic bench in Icarus Verilog runs them inside the model: it
compares the code stream with a reference modulator and the model's settled
output for each word with the level that the model's parameters give, and a
reset test fails on any unknown output. The stock OpenROAD flow (`make flow`)
takes them through synthesis, placement, clock tree and routing on the kit's
standard cells at 8.138 ns with a 5% derate, at the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty corners.

@FLOW@

## 8 Trim procedure for the tester

The cutoff is trimmed once in production from one step capture.

1. Set TRIM to 6, hold RST_N high and the clock running, and let the output
   settle at word 0x4000.
2. Step WORD to 0xC000 and record OUTP and OUTN on a uniform time grid from
   before the step until the output has settled: at least 100 samples, with
   the last 10% of the record moving by less than 1% of the step. The benches
   record 3.2 us at 1 GS/s.
3. Write the record as a capture file (below) and run

       python3 -m delta_tune.trim CAPTURE [CAPTURE ...]

   It fits a second-order step to each capture and prints, for each,
   `capture NAME: cutoff_mhz = ...` and `capture NAME: q = ...`, and then
   `code = N`, `worst = NAME` and `predicted_cutoff_mhz = ...`. Several
   captures of one part give the code with the least worst-case error.
4. Program TRIM to the printed code.

The capture file is ASCII text:

    # delta-tune capture
    # format = 1
    # code = 6
    # sample_rate_hz = 1000000000
    # samples = 3200
    time_s,outp_v,outn_v
    0.000000000000e+00,5.749958938e-01,6.249014858e-01
    ...

Other lines that start with `# ` are free text. The procedure fails with exit
status 1 and a line `error: ...` on standard error, and prints no code, when
a header key is missing or repeated, the format is not 1, the code is outside
0 to 15, the rate is not positive, the row count differs from `samples`, a row
has other than three numbers or a NaN, the time step is not uniform (1%), the
step is under 10 mV differential, the record has not settled, the output
never reaches 90% of its step, the fit does not converge or leaves more than 3% rms of the step, or the best code
from 0 to 15 still predicts a cutoff more than 4% from 1 MHz. Such a part
cannot be trimmed into its cutoff limit.

@TRIM@

## 9 Rows not met

@UNMET@
