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
 WORD[15:0] -> modulator -> thermometer --31--> dt_array (drawn) ---+--> DACP --> dt_biquad --> OUTP --> board
 CLK, RST_N   (EF2, 16->5)  (5->31, reg.)      31 x (latch, driver,  +--> DACN --> (Gm1, Gm2 = 2 x Gm1,  --> OUTN --> board
                                                cascoded source)                  Gm3, Gm4, C1, C2, 2 CM loops)
 IREF ---> dt_bias (VBP, VBC, VCMO)     dt_gmcore (constant-gm core, start-up) ---> Gm tails and sinks
 TRIM[3:0] -> tail and sink segments of every Gm
```

The unit-cell array is drawn (section 3). The rest of the macro is simulated
from its schematic netlists: xschem leaf cells and the SPICE levels above them.
Gm2 is built from two Gm1 cells in parallel, so that its pairs keep current at
full scale when the core runs low at ss and -40 C. Node x is held at the
sinks' own gate voltage plus 45 mV, which follows the threshold as the Gm1
pair's limit does.

## 1 Results

The following table is the `spec` table of the `signoff run` of
`signoff/delta_tune.toml` made by `.ci/run` on a clean clone of commit
4e0ce11. "Worst" is the worst value over the corners, samples and points
that the row covers. The last column says what was simulated. Every bench that
holds the DAC (unit_mc, trim, noise, cm_loop, startup, headroom, power, the
whole-macro step and the model bench) simulates the extracted array (Magic,
capacitance only) inside otherwise schematic blocks. The unit bench runs one
unit cell from its schematic with estimated local wire loads, and the HD3
bench runs the filter alone. signoff calls those rows "met on the schematic"
because the bias, core and filter have no layout. The model rows come from
the real-number model (model_cutoff compares it with the transistors at the
same corner and code), the logic rows from the RTL in Icarus Verilog inside
the model, and the flow rows from the routed logic of the stock OpenROAD
flow, timed by OpenSTA with the flow's extracted parasitics at its slow and
fast Liberty corners (printed under tt, because the flow does not take the
analog corners).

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

The drawn array has its own configuration, `signoff/dt_array.toml`, whose
results in the same CI run are the following.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| unit current mismatch sigma(I)/I over the 31 cells of the drawn and extracted array, each sample, pooled over the samples, at 1.08 V | at most 0.25 | 0.14906 | % | tt temp=-40 vdd=1.08, mean of 10 samples | 0.11184 | 0.14906 | met |

The noise figure is an estimate from `.noise` with every cell static at mid
code, because ngspice has no periodic noise analysis and its devices are
silent in transient. It is printed at trim codes 0, 6 and 15. HD3, a stretch
row, is missed at ss_cold, where the Gm1 pair's current falls to 30% of its
mean over the tone. The model's SFDR, a stretch row, is missed at its fixed
seed; the datasheet gives its yield over 200 seeds. Extraction is capacitance
only, so the DC rows on the extracted array see no wire resistance. The layout
script's comment gives the worst VDDA drop between two sites, from the kit's
sheet resistances, as 31 uV with the port fed at its middle and 39 uV fed at
both ends (the plan allows 0.1 mV, or 0.08% of a unit current).

All four planted faults were caught in the same run: the start-up sense device
drawn at a tenth of its width (row startup_release), the second error-feedback
coefficient 1 in place of 2 (row logic_bench), the 8-unit trim segment of Gm3
and Gm4 drawn at 1 unit (row model_own_cutoff) and the array's dummies left
floating (LVS of `signoff/dt_array.toml`).

That CI run passed: `signoff run` ended in SIGNOFF PASS for
`signoff/delta_tune.toml`, `signoff/dt_array.toml` and `signoff/crossing.toml`,
and `make test` passed. The commit after it changes only the README, the
datasheet, its plots and `signoff/pending` (the rows that this run closed), and
CI was not run again on it. Against the CI run of commit aada287, which the
earlier datasheet quoted, the whole-macro step now integrates by the
trapezoidal rule, and its rows moved: the settling times by up to 1.0% (1.1254
to 1.1146 us at ss_cold), the final level from 0.28 to 0.43% of the step, the
level before the step from 0.44 to 0.36%, and the hold margin at ff_cold from
175 to 197 ps. Of the other rows, trim_ratio moved from 0.40208 to 0.4011% at
ss_hot, sample 4 (its operating point at the returned code now starts from
that code's nodesets), and the rest by 0.01% or less.

Figures not yet met are listed in `signoff/pending`, which CI prints. The
datasheet, `doc/datasheet.md`, gives every row with its figure, its corner and
its source, the main curves, and the trim procedure for the tester.

### 1.1 Run time

The same CI run took 31 minutes of wall time on 8 cores and 191
core-minutes of user time (`time bash .ci/run`: real 30m54s, user 190m51s),
within the budget of 200 core-minutes that lets a machine with 2 cores finish
inside the 120-minute limit of CI, and within the 45 minutes of wall time
allowed on 8 cores. The margin on the core-minutes is 5%. The whole-macro step
at four corners and the 40 array sweeps of the two mismatch rows take the
largest share: about 86 core-minutes, estimated from single runs made while
the benches were changed (about 13.5 core-minutes a corner of the step, 0.8 a
sweep), not measured in the CI run.

A second CI run, on a clean clone of commit 40b535e (which takes an unused
variable out of the trim bench and changes docs), passed with the same figure
in every row of both tables and took 29.5 minutes of wall time and 177
core-minutes (real 29m31s, user 176m55s); the planted faults took 288 s. The three configurations run side by side. The bench run times
are the following, in wall-clock minutes while the runs shared the 8 cores,
from the dates of each run's files. The planted faults took 279 s of wall time
in `signoff/delta_tune.toml` and 12 s in `signoff/dt_array.toml`, as signoff
printed.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| cm_loop (delta_tune) | 4 | 2.5 | 8.5 |
| filter_hd3 (delta_tune) | 4 | 1.3 | 4.7 |
| flow (delta_tune) | 1 | 3.6 | 3.6 |
| headroom (delta_tune) | 16 | 0.4 | 4.9 |
| logic (delta_tune) | 1 | 0.8 | 0.8 |
| macro_step (delta_tune) | 4 | 13.3 | 52.3 |
| model (delta_tune) | 4 | 2.9 | 10.4 |
| model_sfdr (delta_tune) | 4 | 0.0 | 0.1 |
| noise (delta_tune) | 4 | 1.7 | 6.4 |
| power (delta_tune) | 1 | 3.4 | 3.4 |
| startup (delta_tune) | 4 | 1.2 | 4.4 |
| trim (delta_tune) | 16 | 1.9 | 21.4 |
| unit (delta_tune) | 4 | 0.3 | 1.0 |
| unit_mc (delta_tune) | 20 | 4.3 | 56.6 |
| array_mc (dt_array) | 20 | 4.2 | 57.3 |
| headroom (crossing) | 1 | 0.8 | 0.8 |

The run before it, of commit aada287, took 47 minutes and 279 core-minutes.
Three changes brought the time down, each recorded in `doc/failures.md`:
every operating point with the cell array now starts from nodesets on the
array's logic nets at the code that the lines hold (and on VCMX, VCMO and the
loop nets) and converges from a plain Newton start in place of gmin stepping;
a bench that moves the code or the trim code sets it by `alterparam` and
`reset`, so that the start levels follow; and the whole-macro step integrates
by the trapezoidal rule.

## 2 Crossings of the ranges

The shortest bench of each block was also run once outside CI, by
`make crossings` on the circuit of commit da65184, at corners where the
specification's ranges cross: ss at -40 C and 1.08 V, ff at 125 C and 1.08 V,
and the same two with the passives at the opposite corner. The unit row was
run again after the cascode diode was widened (commit db11404). The results
are the following.

| Bench | ss, -40 C | ss, -40 C, low R and C | ff, 125 C, 1.08 V | ff, 125 C, high R and C |
|---|---|---|---|---|
| unit: source, cascode margin (mV) | 38.0, 96.5 | 38.1, 98.0 | 50.8, 159.1 | 50.8, 157.3 |
| trim: code, cutoff (MHz), ratio error | 9, 1.0198, +0.13% | 2, 1.0067, -0.01% | 4, 1.0138, +0.06% | 12, 1.0302, **+1.36%** |
| noise (nV/rtHz) | 47.0 | 44.4 | 58.0 | 58.8 |
| cm_loop: lowest phase margin (deg) | 63.8 | 63.0 (1) | 58.6 | 59.3 |
| startup: output common mode (mV) | -4.4 | +0.2 | -11.2 | -17.75 |
| headroom: Gm1 pair, x sinks (mV) | 30.5, 100.5 | 22.3, 114.9 | 10.7, 32.3 | 18.9, 15.2 |

(1) At trim code 15 the operating point converged only through ngspice's
transient fallback in that run. After the start levels of the array's logic
nets, VCMX, VCMO and the loop nets went into the benches, cm_loop was run
again at this crossing alone (`signoff sim`, with the benches of commit
4e0ce11 and the circuit unchanged): every
operating point converged from its plain Newton start, with no gmin stepping
and no fallback, and the lowest phase margin was 63.008 degrees.

At ff, 125 C and 1.08 V the common-mode loops run out of range, because the
fixed sinks are mirrored at a low drain voltage. With high passives node x sits
35 mV below its reference, which gives the trim ratio error of 1.36% and leaves
the Gm2 to Gm4 pairs 4 mV of margin. Both cases are listed in
`signoff/pending`. The Gm1 pair, which sat 10.6 mV in triode there in the first
landing, is held by the configuration `signoff/crossing.toml`, which CI runs:
the headroom bench alone at ff, 125 C, 1.08 V with high passives.

## 3 Drawn array

The unit-cell array is one Magic script, `layout/dt_array.tcl`, which places
the kit's device generators and draws every wire as a rectangle. The 31
cascoded sources sit on a matrix of 4 rows of 8 sites, with a spare site and a
ring of dummies. Consecutive thermometer cells sit on sites mirrored through
the matrix centre, so a linear gradient cancels at every odd code. The switch
row below holds the 31 latches, drivers and switch pairs in thermometer order,
each under its D input, on its own VDDA rail that meets the matrix mesh only at
the port. CLK runs along the row as one spine fed from its middle, and OUTP and
OUTN leave the row's middle as a pair. The layout measures 302.1 um by 97.9 um
(29,583 um2, against a budget of 0.03 mm2). `scripts/plot_layout.py` made the
picture from the GDS of `make layout`.

![Drawn unit-cell array](doc/dt_array.png)

Each common node runs from its cascode to its switch pair as Metal3, Metal4 and
Metal3, every one 181.1 um long. Extraction gives 24 to 45 fF on a common node,
of which up to 17 fF couples to another cell's common node. The dummies have
every terminal on VDDA, so LVS drops them on both sides and catches only a
dummy that is tied wrongly. Antenna and density rules were not run.

## 4 Commands

The main job, the whole-macro step at tt with its plot:

    make step

which builds the netlists, the co-simulation library and the array's GDS,
runs the `macro_step` bench at tt (block capture, trim procedure, then the
whole macro stepped from 0x4000 to 0xC000 with the extracted array), and writes
`build/step_tt.png`. The committed copy, `doc/step_tt.png`, was made by
`scripts/plot_step.py` from the tt run of the CI run of commit db11404, an
earlier run than the one of section 1; the datasheet's `doc/step_corners.png`
holds the step at all four corners from the run of section 1.

![Whole-macro step at tt](doc/step_tt.png)

The tests:

    make test

CI (`.ci/run`) installs the Python packages, builds everything from source,
prints `signoff/pending`, runs `signoff run` on every configuration in
`signoff/` side by side, and then `make test`. `make layout` draws the array,
and `make crossings` runs the crossing corners of section 2.

The other views have their own targets:

| Command | What it does |
|---|---|
| `make model` | builds the real-number model (`model/`, around the RTL) with Verilator |
| `make model-sfdr-sweep` | runs the model's SFDR over seeds 1 to 200 and writes `doc/model_sfdr_sweep.txt` (a long run, outside CI) |
| `make flow` | runs the stock OpenROAD flow on the modulator and decoder into `build/flow` |
| `make datasheet-plots` | draws the datasheet's curves in `doc/` from the run folders of a `signoff run` (`RUNS=` names another) |

The datasheet is `doc/datasheet.md`.

## 5 Tools

The project needs these tools on the PATH: `signoff` (the sign-off command),
ngspice 45 with XSPICE d_cosim, xschem, Magic, Netgen, KLayout, Icarus Verilog,
Verilator, Yosys, OpenROAD and OpenSTA, GNU make and Python 3.11, with the
IHP SG13G2 kit under `PDK_ROOT` and OpenROAD-flow-scripts' flow folder under
`FLOW_HOME`.
`signoff run` judges every row of the locked limits at every corner. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`.

## 6 Layout of the repository

The folders are the following.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: latch, driver, source, bias, transconductors, common-mode amplifier, constant-gm core |
| `spice/` | levels above the leaf cells: unit cell, array (its LVS schematic), DAC, biquad, logic wrapper, macro |
| `layout/` | the Magic script of the drawn array |
| `rtl/` | modulator and thermometer decoder (SystemVerilog) |
| `model/` | real-number model of the DAC and biquad around the RTL (SystemVerilog, Verilator) |
| `flow/` | configuration and constraints of the stock OpenROAD flow for the logic |
| `scripts/` | build and bench scripts, plot scripts |
| `benches/` | ngspice decks and command benches, one for each row, and their shared parts; `parts/array_nodesets.inc` and `parts/macro_array_nodesets.inc` are generated by `scripts/array_nodesets.py` and committed, and a test holds them equal to its output |
| `delta_tune/` | trim procedure, model driver and shared bench helpers (Python) |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest suite, its capture files and the planted faults |
| `doc/` | datasheet, design review, failure log, plots, the model SFDR sweep |
