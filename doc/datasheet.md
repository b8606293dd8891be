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

Every row of the specification with its limit and its figure, from the
`signoff run` of `signoff/delta_tune.toml` and `signoff/dt_array.toml` made by
`.ci/run` on a clean clone of commit 4e0ce11. "Worst" is the worst value over
the corners, samples and points that the row covers, and "Where" names the
corner (and sample or supply and temperature) of that value. The status says
what was simulated: "met on the schematic" is a transistor-level run of the
schematic blocks with the drawn and extracted cell array wherever the DAC is in
the bench (the unit bench runs one schematic cell, the HD3 bench the filter
alone). The two model cutoff rows read the same, because the model bench
makes its parameters from such runs and compares the model with them. "met"
alone is a row that simulates no transistor: the model alone, the logic or the
flow. The flow rows are printed under tt, because the flow times its own slow
and fast Liberty corners (section 7).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| unit current mismatch sigma(I)/I over the 31 cells of each sample, pooled over the samples, at 1.08 V | at most 0.25 | 0.14906 | % | tt temp=-40 vdd=1.08, mean of 10 samples | 0.11184 | 0.14906 | met on the schematic |
| filter cutoff with the code that the trim procedure returns from a capture made at the same corner and sample | at least 0.95, at most 1.05 | 0.96579 | MHz | ff_cold sample 1 | 0.96579 | 1.0297 | met on the schematic |
| in-band differential output noise at 100 kHz, DAC at mid code, estimated from .noise | at most 80 | 61.113 | nV/rtHz | ss_hot | 33.393 | 61.113 | met on the schematic |
| phase margin of each common-mode loop | at least 55 | 60.721 | deg | ff_cold | 60.721 | 104.26 | met on the schematic |
| HD3 of the filter alone, 100 kHz tone of 0.3 V peak differential | at most -50 | -41.716 | dBc | ss_cold | -53.322 | -41.716 | missed on the schematic (stretch) |
| each bias current (cell unit current, constant-gm core) 10 us after a 10 us supply ramp, as a fraction of its designed value | at least 0.95, at most 1.05 | 1.0166 |  | ff_cold | 0.99614 | 1.0166 | met on the schematic |
| whole macro, word step from 1/4 to 3/4 of full scale, settling within 1% | at most 1.5 | 1.0501 | us | tt | 1.0501 | 1.0501 | met on the schematic |
| whole macro, word step from 1/4 to 3/4 of full scale, settling within 1% | at most 1.5 | 1.1146 | us | ss_cold | 1.0289 | 1.1146 | met on the schematic |
| settled differential output step for the same word step | at least 0.08 | 0.10292 | V | ff_cold | 0.10292 | 0.12649 | met on the schematic |
| analog supply power at mid code with the clock running, from a transient | at most 2 | 1.4351 | mW | tt | 1.4351 | 1.4351 | met on the schematic |
| model cutoff against the transistors, model parameters from block runs at the same corner | at most 3 | 1.2862 | % | ss_hot | 0.97149 | 1.2862 | met on the schematic |
| model in-band SFDR over a long record with 0.25% cell mismatch | at least 72 | 71.169 | dBc | tt | 71.169 | 71.169 | missed (stretch) |
| failures of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| output bits unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| setup slack at 122.88 MHz with a 5% derate, printed for the slow and the fast corner | at least 0 | 2.0567 | ns | tt | 2.0567 | 3.2024 | met |
| hold slack with a 5% derate, printed for the slow and the fast corner | at least 0 | 0.1027 | ns | tt | 0.1027 | 0.3142 | met |
| detailed-route DRC and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| switch gate crossing above VSSA on every transition of a unit cell | at most 0.15 | 0.0058079 | V | ff_cold | 0.0034447 | 0.0058079 | met on the schematic |
| highest voltage of the switch common node of a unit cell | at most 0.71 | 0.62944 | V | ss_cold | 0.53907 | 0.62944 | met on the schematic |
| saturation margin of the cell's current source at the worst point of the transient | at least 0 | 38.032 | mV | ss_cold | 38.032 | 46.163 | met on the schematic |
| saturation margin of the cell's cascode at the worst point of the transient | at least 0 | 46.811 | mV | ss_hot | 46.811 | 411.69 | met on the schematic |
| code that the trim procedure returns from the block capture; -1 where it fails | at least 0, at most 15 | 1 |  | ff_cold sample 1 | 1 | 11 | met on the schematic |
| cutoff by .ac at the returned code against the procedure's prediction from the designed ratio | at least -1, at most 1 | 0.4011 | % | ss_hot sample 4 | -0.24724 | 0.4011 | met on the schematic |
| start-up injector current 10 us after the supply ramp, as a share of the core current | at most 1 | 0.0098094 | % | ss_hot | 2.8264e-06 | 0.0098094 | met on the schematic |
| output common mode against VCMO, 10 us after the supply ramp | at least -20, at most 20 | -10.609 | mV | ss_hot | -10.609 | -1.9017 | met on the schematic |
| model's own -3 dB cutoff at the code that the trim procedure returns, parameters from the block runs at that corner | at least 0.95, at most 1.05 | 1.0206 | MHz | ff_cold | 1.0079 | 1.0206 | met on the schematic |
| whole macro's final level against the block's static level at code 22, as a share of the step | at most 1 | 0.42744 | % | ss_cold | 0.086111 | 0.42744 | met on the schematic |
| whole macro's level before the step against the block's static level at code 9, as a share of the step | at most 1 | 0.35722 | % | ss_cold | 0.0070328 | 0.35722 | met on the schematic |
| least time from a rising clock edge at the latches to a data edge at their inputs, through the whole step run | at least 50 | 197.31 | ps | ff_cold | 197.31 | 407.76 | met on the schematic |
| clocks on which the 31 latch outputs differ from the code they must show, just before each rising and each falling edge, through the whole step run | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| saturation margin of the Gm1 pair with the DAC at code 1 and at code 30 | at least 0 | 10.748 | mV | ff_cold temp=125 vdd=1.32 | 10.748 | 71.99 | met on the schematic |
| saturation margin of the fixed NMOS sinks on node x with the DAC at code 1 and at code 30 | at least 0 | 32.288 | mV | ff_cold temp=125 vdd=1.08 | 32.288 | 260 | met on the schematic |
| saturation margin of the Gm2 to Gm4 pairs with the DAC at code 1 and at code 30 | at least 0 | 93.762 | mV | ff_cold temp=125 vdd=1.08 | 93.762 | 283.02 | met on the schematic |
| saturation margin of every conducting tail of Gm1 to Gm4 with the DAC at code 1 and at code 30 | at least 0 | 15.849 | mV | ss_hot temp=125 vdd=1.08 | 15.849 | 402.47 | met on the schematic |
| saturation margin of the Gm4 sinks on the output with the DAC at code 1 and at code 30 | at least 0 | 13.476 | mV | ff_cold temp=125 vdd=1.08 | 13.476 | 126.11 | met on the schematic |
| saturation margin of the loop-driven sinks with the DAC at code 1 and at code 30 | at least 0 | 13.476 | mV | ff_cold temp=125 vdd=1.08 | 13.476 | 126.11 | met on the schematic |

The drawn array's own row, from the same run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| unit current mismatch sigma(I)/I over the 31 cells of the drawn and extracted array, each sample, pooled over the samples, at 1.08 V | at most 0.25 | 0.14906 | % | tt temp=-40 vdd=1.08, mean of 10 samples | 0.11184 | 0.14906 | met |

## 5 Curves

The curves were drawn by `scripts/plot_datasheet.py` (`make
datasheet-plots`) from the run folders of the CI run of commit 4e0ce11, except the layout, which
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

The parameters that the `model` bench made in the CI run of commit 4e0ce11
(the same to the digits shown as in the run of commit aada287),
one block run each at each corner (Gm is the current into one node per
differential volt, as in the equations; the mean cell current is that of the
31 cells, which the model takes one by one):

| Corner | Trim code | Mean cell current (uA) | Load (Ohm) | Gm1 (uS) | Gm2 (uS) | Gm3 (uS) | Gm4 (uS) | Gx (uS) | Go (uS) | C1 (pF) | C2 (pF) | Transistors' cutoff (MHz) | Model's cutoff (MHz) | Difference (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 10.0701 | 1030.0 | 117.5 | 237.2 | 204.2 | 204.4 | 104.9 | 27.05 | 35.49 | 37.82 | 1.0222 | 1.0109 | 1.11 |
| ss_hot | 11 | 9.9726 | 1148.7 | 128.2 | 262.6 | 216.5 | 216.4 | 118.3 | 29.05 | 38.93 | 40.95 | 1.0222 | 1.0090 | 1.29 |
| ss_cold | 9 | 9.9607 | 1121.3 | 120.1 | 245.1 | 205.7 | 206.0 | 82.9 | 22.45 | 38.87 | 40.90 | 1.0194 | 1.0079 | 1.12 |
| ff_cold | 2 | 10.1647 | 924.2 | 108.2 | 218.0 | 193.5 | 193.8 | 99.0 | 26.41 | 32.07 | 34.71 | 1.0306 | 1.0206 | 0.97 |

The model's in-band SFDR, over 65536 clocks of a full-scale tone at 99.4 kHz
with the designed filter and cell currents drawn at 0.25% sigma, is
71.17 dBc at the fixed seed of the `model_sfdr` bench (the same run), against
a stretch limit of 72 dBc. A sweep over seeds 1 to 200 (`make
model-sfdr-sweep`, a run outside CI on the model as first built, before commit
0ed6636, whose report is `doc/model_sfdr_sweep.txt`; its seed 1 gives the
same 71.169 dBc as the CI run)
gives a yield of 68.0 % (136 of 200) at 72 dBc, a median of 73.82 dBc, a 10th
percentile of 68.35 dBc and a spread from 64.24 to 87.38 dBc. The
cells have no dynamic element matching, so the seed of a part decides it.

## 7 Logic

The modulator and decoder (`rtl/`) are synthesisable SystemVerilog. The
self-checking logic bench in Icarus Verilog runs them inside the model: it
compares the code stream with a reference modulator and the model's settled
output for each word with the level that the model's parameters give, and a
reset test fails on any unknown output. The stock OpenROAD flow (`make flow`)
takes them through synthesis, placement, clock tree and routing on the kit's
standard cells at 8.138 ns with a 5% derate, at the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty corners.

In the CI run of commit 4e0ce11 (the `flow` bench), OpenSTA on the routed
netlist with the flow's extracted parasitics gives:

| Liberty corner | Setup slack (ns) | Hold slack (ns) | Slew, capacitance or fanout violations |
|---|---|---|---|
| slow, 1.08 V, 125 C | 2.0567 | 0.3142 | 0 |
| fast, 1.32 V, -40 C | 3.2024 | 0.1027 | 0 |

Routing: 0 detailed-route DRC and 0 antenna violations on 6_final.odb. The logic's inputs are constrained to arrive 4.0 ns after
the clock (the chip's core keeps half the period), and its outputs to leave
1.5 ns before the next edge for the lines across the macro and the latches'
setup, and to hold 0.3 ns after it (`flow/constraint.sdc`).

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

In the CI run of commit 4e0ce11, the procedure returned these codes from
the block captures of four mismatch samples at each corner (the `trim` bench):
tt 6, 6, 6, 6; ss_hot 11, 10, 10, 11; ss_cold 9, 8, 8, 9; ff_cold 1, 1, 1, 2.

## 9 Rows not met

Two rows of the specification are missed, both stretch rows, which gate
nothing; each is listed in `signoff/pending`.

| Row | Limit | Figure | Where | Reason |
|---|---|---|---|---|
| HD3 of the filter alone, 100 kHz tone of 0.3 V peak differential | at most -50 dBc | -41.7 dBc | ss_cold | the constant-gm core runs low at ss and -40 C, and the Gm1 pair's current falls to 30% of its mean over the tone; the headroom rows still hold every device in saturation at DAC codes 1 and 30 |
| model in-band SFDR over a long record with 0.25% cell mismatch | at least 72 dBc | 71.17 dBc | fixed seed | without dynamic element matching the mismatch of the cells sets the spurs; over 200 seeds the yield is 68.0 % (136 of 200) (section 6) |

One case outside the signed-off corners is open too. At ff, 1.08 V and
125 C with high resistors and capacitors (a crossing of the specification's
ranges, run by `make crossings` outside CI) the common-mode loops run out of
range: node x sits 35 mV below its reference, the trim ratio error is +1.36%
against the project's 1%, and the Gm2 to Gm4 pairs keep 4.0 mV. The figures
come from the crossing runs of commit da65184 described in the README (section
2 there says what they simulated).
