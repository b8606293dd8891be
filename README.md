# delta-tune

delta-tune is a hard macro for IHP SG13G2 that sets the tuning voltage of an
external 122.88 MHz VCXO in a jitter-cleaning PLL. A 16-bit word, clocked at
122.88 MHz, is truncated to 5 bits by a second-order error-feedback modulator.
Thirty-one unary PMOS current cells steer 10 uA each into 1 kOhm rppd loads, and
a trimmed 1 MHz Butterworth gm-C biquad removes the shaped error and drives the
board. The transconductors are biased by a constant-gm core whose resistor is
rppd, so every Gm goes as 1/R and the cutoff as 1/(RC), and a 4-bit trim sets
the cutoff in production. The main figure is in-band output noise.

```
 WORD[15:0] -> modulator -> thermometer --31--> 31 x dt_unit ---+--> DACP --> dt_biquad --> OUTP --> board
 CLK, RST_N   (EF2, 16->5)  (5->31, reg.)      (latch, driver,   +--> DACN --> (Gm1..Gm4,  --> OUTN --> board
                                                cascoded source)               C1, C2, 2 CM loops)
 IREF ---> dt_bias (VBP, VBC, VCMX, VCMO)     dt_gmcore (constant-gm core, start-up) ---> Gm tails and sinks
 TRIM[3:0] -> tail and sink segments of every Gm
```

## 1 Results

The figures below are from `signoff sim` runs of the benches in `benches/` on the
schematic netlists (xschem leaf cells, hand-written SPICE above them). Nothing is
drawn or extracted yet. Each figure names its bench; the corners are those of
the locked limits.

The following table is the `spec` table of the `signoff run` made by `.ci/run` on a clean clone of commit 1e8d58b. "Worst" is the worst value over the corners, samples and points that the row covers.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| unit current mismatch sigma(I)/I over the 31 cells of each sample, pooled over the samples, at 1.08 V | at most 0.25 | 0.14909 | % | tt temp=-40 vdd=1.08, mean of 10 samples | met on the schematic |
| filter cutoff with the code that the trim procedure returns from a capture made at the same corner and sample | at least 0.95, at most 1.05 | 0.96839 | MHz | ss_cold sample 2 | met on the schematic |
| in-band differential output noise at 100 kHz, DAC at mid code, estimated from .noise | at most 80 | 53.68 | nV/rtHz | ss_hot | met on the schematic |
| phase margin of each common-mode loop | at least 55 | 60.571 | deg | ff_cold | met on the schematic |
| HD3 of the filter alone, 100 kHz tone of 0.3 V peak differential | at most -50 | -35.499 | dBc | ss_cold | missed on the schematic (stretch) |
| each bias current (cell unit current, constant-gm core) 10 us after a 10 us supply ramp, as a fraction of its designed value | at least 0.95, at most 1.05 | 1.0162 |  | ff_cold | met on the schematic |
| whole macro, word step from 1/4 to 3/4 of full scale, settling within 1% | at most 1.5 | 1.0888 | us | tt | met on the schematic |
| whole macro, word step from 1/4 to 3/4 of full scale, settling within 1% | at most 1.5 | 1.1631 | us | ss_cold | met on the schematic |
| settled differential output step for the same word step | at least 0.08 | 0.11545 | V | ff_cold | met on the schematic |
| analog supply power at mid code with the clock running, from a transient | at most 2 | 1.1566 | mW | tt | met on the schematic |
| model cutoff against the transistors, model parameters from block runs at the same corner | at most 3 |  | % |  | not measured |
| model in-band SFDR over a long record with 0.25% cell mismatch | at least 72 |  | dBc |  | not measured (stretch) |
| failures of the self-checking bench around the model | at most 0 | 0 |  | tt | met |
| output bits unknown after reset in Icarus | at most 0 | 0 |  | tt | met |
| setup slack at 122.88 MHz with a 5% derate, printed for the slow and the fast corner | at least 0 |  | ns |  | not measured |
| hold slack with a 5% derate, printed for the slow and the fast corner | at least 0 |  | ns |  | not measured |
| detailed-route DRC and antenna violations | at most 0 |  |  |  | not measured |
| switch gate crossing above VSSA on every transition of a unit cell | at most 0.15 | 0.0057631 | V | ff_cold | met on the schematic |
| highest voltage of the switch common node of a unit cell | at most 0.71 | 0.62974 | V | ss_cold | met on the schematic |
| output common mode against VCMO, 10 us after the supply ramp | at least -20, at most 20 | -10.412 | mV | ss_hot | met on the schematic |
| clocks on which the 31 latch outputs differ from the thermometer code of the previous clock, through the whole step run | at most 0 | 0 |  | tt | met on the schematic |
| saturation margin of the Gm1 pair with the DAC at code 1 and at code 30 | at least 0 | 30.83 | mV | ff_cold temp=125 vdd=1.08 | met on the schematic |
| saturation margin of the fixed NMOS sinks on node x with the DAC at code 1 and at code 30 | at least 0 | 19.101 | mV | ff_cold temp=125 vdd=1.08 | met on the schematic |

The bench run times of the same run are the following, in wall-clock minutes of each run, while the runs shared the 8 cores of the machine.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| cm_loop | 4 | 2.3 | 6.6 |
| filter_hd3 | 4 | 0.8 | 3.0 |
| headroom | 16 | 1.8 | 7.2 |
| logic | 1 | 0.2 | 0.2 |
| macro_step | 4 | 20.1 | 74.0 |
| noise | 4 | 0.3 | 1.0 |
| power | 1 | 2.3 | 2.3 |
| startup | 4 | 1.1 | 3.7 |
| trim | 16 | 3.5 | 35.1 |
| unit | 4 | 0.4 | 1.4 |
| unit_mc | 20 | 1.9 | 25.4 |

Before the first whole-macro run, a 0.2 us slice at tt took 6.2 minutes with
reltol of 1e-4 and a 0.1 ns step limit (330 time points a clock). With reltol
of 1e-3, a 1 ns step limit and an XSPICE truncation tolerance of 7, a 0.1 us
slice took 40 s, and the whole 1.8 us step run takes about 20 minutes a corner.
The step run starts its filter nodes by `.ic` at the quarter-scale levels of the
trimmed block.

The trim bench is one ngspice run: the block capture, the trim procedure
(`python3 -m delta_tune.spicetrim`, called from the deck), and the `.ac` check at
the returned code, so the capture and the check see one mismatch sample. The
`macro_step` command bench runs the same deck at its corner and then the whole
macro at the returned code. The noise figure is an estimate from `.noise` with
every cell static at mid code, because ngspice has no periodic noise analysis
and its devices are silent in transient. HD3, a stretch row, is missed at
ss_cold (-35.5 dBc), where the constant-gm core runs at 0.61 of its typical
current.

Figures not yet met, and parts not yet built, are listed in `signoff/pending`,
which CI prints.

## 2 Crossings of the ranges

The shortest bench of each block was also run once outside CI, by
`make crossings` at commit 54186b6, at corners where the specification's
ranges cross: ss at -40 C and 1.08 V, ff at 125 C and 1.08 V, and the same two
with the passives at the opposite corner. The results are schematic figures.

| Bench | ss, -40 C | ss, -40 C, low R and C | ff, 125 C, 1.08 V | ff, 125 C, high R and C |
|---|---|---|---|---|
| unit: crossing, common node (V) | 0.004, 0.630 | 0.004, 0.628 | 0.005, 0.422 | 0.004, 0.424 |
| trim: code, cutoff (MHz) | 10, 0.959 | 3, 0.979 | 4, 0.993 | 11, 0.993 |
| noise (nV/rtHz) | 40.9 | 39.0 | 50.2 | 52.5 |
| cm_loop: lowest phase margin (deg) | 63.8 | 63.2 | 58.2 | 58.9 |
| startup: bias ratios | no figure (1) | 0.997, 1.000 | 1.008, 1.000 | 1.008, 1.000 |
| headroom: Gm1 pair, x sinks (mV) | 61.8, 77.1 | 104.7, 40.7 | 30.8, 19.1 | **-10.6**, 53.8 |

(1) The design operating point of the start-up bench failed to converge at ss,
-40 C. The bench now sets nodesets on the bias nodes, and CI runs it at ss_cold.

The Gm1 pair leaves saturation at ff, 125 C with high resistors, because VCMX
is one unit current in rppd and rises with the resistor corner. The case is
listed in `signoff/pending`.

## 3 Commands

The main job, the whole-macro step at tt with its plot:

    make step

which builds the netlists and the co-simulation library, runs the `macro_step`
bench at tt (block capture, trim procedure, then the whole macro stepped from
0x4000 to 0xC000), and writes `build/step_tt.png`. The committed copy,
`doc/step_tt.png`, was made by `scripts/plot_step.py` from the tt run of the CI
run named in section 1 (schematic netlists).

![Whole-macro step at tt](doc/step_tt.png)

The tests:

    make test

CI (`.ci/run`) installs the Python packages, builds everything from source, prints
`signoff/pending`, runs `signoff run` on each configuration in `signoff/`, and then
`make test`.

## 4 Tools

The project needs these tools on the PATH: `signoff` (the sign-off command),
ngspice 45 with XSPICE d_cosim, xschem, Icarus Verilog, Verilator, GNU make and
Python 3.11, with the IHP SG13G2 kit under `PDK_ROOT`. `signoff run` judges
every row of the locked limits at every corner. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

## 5 Layout of the repository

The folders are the following.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: latch, driver, source, bias, transconductors, common-mode amplifier, constant-gm core |
| `spice/` | levels above the leaf cells: unit cell, DAC, biquad, logic wrapper, macro |
| `rtl/` | modulator and thermometer decoder (SystemVerilog) |
| `benches/` | ngspice decks and command benches, one for each row |
| `delta_tune/` | trim procedure (Python) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest suite and its capture files |
| `doc/` | design review, failure log, plots |
