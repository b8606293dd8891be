==========================
delta-tune design review
==========================

1 Review of the plan
====================

The plan (blocks, ports and budgets) was checked against the specification by
working concrete cases through it: headroom, range, stability and start-up at
the worst corner with the real loads, the modulator's sequences and the CPU
time of the longest run. Each finding below has a failing case, a fix, and the
bench or run that covers it. No limit was eased.

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The noise budget counted one transconductor of four. With Gm of
       100 uS and gamma of 5 the four give 83.5 nV/rtHz at ss_hot, over the
       80 nV/rtHz limit.
     - blocks noise
     - Gm2 to Gm4 of about 200 uS, Gm1 of about 100 uS, capacitors scaled to
       match. Gamma covers the tails and sinks too.
     - ``noise`` bench at every corner, with its three largest groups printed
   * - 2
     - Node x had no common-mode dominant pole. C1 is floating, so the x loop
       saw two close poles and 2 to 18 degrees of margin.
     - blocks cm_phase_margin
     - 10 pF grounded cap_cmim on each x pin. The x loop drives part of the
       x sinks.
     - ``cm_loop`` bench, both loops at trim codes 0, 6 and 15
   * - 3
     - Gm was written as 2/R where it is 1/(R + 2/gm). Gm1 sized so gives
       half the DC gain and a 0.067 V step.
     - blocks step_size
     - Gm = 1/(R + 2/gm) throughout. Gm1 at gm R of about 9.
     - ``macro_step`` (step_v); ``trim`` (DC gain in the log)
   * - 4
     - Trim captures through the whole macro took about 600 core-minutes.
     - blocks CI
     - Captures from a block bench with the clock held. One whole-macro run
       per corner, started by ``.ic`` at the quarter-scale level of that
       capture. A 0.2 us slice was timed first (6.2 minutes), then a 0.1 us slice
       with looser tolerances (40 s).
     - bench run times in the README
   * - 5
     - The trim range was off centre and the filter tails followed the cell
       current. At ss_hot code 15 reached only 0.95 MHz.
     - blocks cutoff_trimmed
     - Constant-gm core for the filter. 14 + code units, nominal code 6,
       -30% to +45% in 5% steps.
     - ``trim`` bench at every corner and sample
   * - 6
     - The trim fit held the start time fixed, so the 24 ns pipeline delay
       read 0.916 MHz for 1.003 MHz and picked code 10.
     - blocks cutoff_trimmed
     - The fit frees start time, levels, f0 and Q. A code out of range is an
       error, not a clamp.
     - pytest: delayed step with ripple; ``trim`` bench
   * - 7
     - A switch gate crossing at mid rail leaves both switches off at
       ss_cold, and source and cascode leave saturation on every transition.
     - loses margin
     - Cross-coupled NOR driver with long-channel pull-ups, so a gate rises
       only after the other has fallen.
     - ``unit`` bench (driver_crossing, switch_common) at every corner
   * - 8
     - VCMX moved with the rppd corner, and extreme words reached the DAC
       rails, leaving the Gm1 pair 3 mV of margin at ff, 125 C.
     - loses margin
     - Codes 1 to 30 only (u = 2.5 + 26 WORD/65536). VCMO of 0.27 V. VCMX was
       later raised to 0.236 V (case 10).
     - ``logic`` bench (codes 1 to 30); ``headroom`` bench (Gm1 pair and x
       sinks at codes 1 and 30, -40 and 125 C, 1.08 and 1.32 V, every corner)
   * - 9
     - The cell area held 0.25% only at 27 C. At -40 C the overdrive falls to
       0.2 V and 110 um2 gives 0.215%.
     - loses margin
     - Source W/L of 28/6.4 um (179 um2).
     - ``array_mc`` (row array_unit_mismatch of the drawn array) at -40 and
       125 C

2 Second review
===============

A second reading of the plan and the specification gave four more cases, which
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - VCMX and VCMO were a constant-gm current in rppd, which rises with
       temperature (0.13 V at -40 C, 0.226 V at 125 C) and uses up the
       headroom of Gm1 when hot and of the sinks when cold.
     - loses margin
     - VCMX and VCMO are one unit current (a copy of IREF) in rppd, flat over
       temperature and following the DAC levels over the resistor corner. The
       operating-point check then showed the fixed x sinks in triode at 125 C
       (-51 mV of margin at ff, -13 mV at ss), so VCMX was raised to 0.236 V,
       the sink current density halved and the Gm1 pair lengthened to 2.5 um.
     - ``headroom`` bench (rows gm1_pair_headroom and x_sink_headroom);
       ``cm_loop`` (cm_error_mv)
   * - 11
     - TRIM switched the tails but not the sinks, so at code 0 the fixed x
       sinks exceed the tails and node x collapses, and at code 15 the loop
       must sink 2.3 times its nominal current.
     - blocks cutoff_trimmed
     - Every tail segment switches matching fixed and loop-driven sink
       segments.
     - ``cm_loop`` at trim codes 0, 6 and 15 (operating point and both
       margins)
   * - 12
     - Cutoff was not defined. A fitted f0 trimmed to 1 MHz with Q of 0.65
       leaves the -3 dB cutoff near 0.91 MHz.
     - blocks cutoff_trimmed
     - Cutoff is the -3 dB frequency relative to DC. The procedure computes
       it from the fitted f0 and Q, and the trim bench checks it by .ac on
       the transistors.
     - pytest (Q of 0.6 case); ``trim`` bench
   * - 13
     - The quarter and three-quarter words give constant codes 9 and 22 after
       reset, so the step bench never switched cells on every clock, and a
       latch that misses setup would pass.
     - loses margin
     - The step bench runs a fractional word before the quarter-scale word,
       so the error states are nonzero and the code changes every clock. A
       checker compares all 31 latch outputs with the thermometer code on
       every clock.
     - ``macro_step`` (latch_mismatches) at every corner

3 Review of the first landing
=============================

The landed macro (leaf netlists, SPICE levels, every bench deck with its
printed figures at the four corners of a clean-clone CI run, the failure log
and the trim procedure on synthetic captures) was read as at a design review.
Most findings are benches that could pass while the circuit is wrong. The
findings and their fixes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The trim bench ignored the exit status of the trim procedure. After a
       failed procedure the deck went on at the default code 6, and a code
       of -1 would run the macro at code 15 through the deck's bit
       arithmetic.
     - loses robustness
     - The returned code starts at -1 and is printed as a figure. The cutoff
       is printed only for an integer code from 0 to 15. The command bench
       accepts only such a code and stops on any error or failed measure in
       an inner log.
     - ``trim`` (trim_code); pytest: a rejected capture writes no code, and
       the step bench refuses -1, 16 and 6.5
   * - 15
     - The start-up row compared the core current with an operating point
       that holds the same start-up branch, so it read 1.000 at every corner
       and could not see a start-up left on.
     - blocks startup
     - The start-up injector's own current 10 us after the ramp is judged
       against the core current.
     - ``startup`` (startup_leak_pct, row startup_release); planted fault
       with the sense device drawn at a tenth of its width
   * - 16
     - The step rows rested on the block capture's static level and on the
       last 40 ns of a 1.6 us record, so a slow tail or a shifted mean code
       would pass.
     - loses truth
     - Settling is judged against the block's static level at code 22. The
       macro's own levels before the step and at the end are printed against
       the block's levels at codes 9 and 22. The array starts at code 9 by
       ``.ic``, and a short burst of 0x0000 after reset takes back the charge
       of the reset code, so the window before the step sits at the
       quarter-scale level without a longer record.
     - ``macro_step`` (final_error_pct, start_error_pct; rows
       step_final_level and step_start_level)
   * - 17
     - The latch check sampled both sides at the rising edge, where the lines
       still hold the previous code, so a wire in place of the latch counted
       0.
     - blocks the timing check of the extracted array
     - The latches are read from the run's waveforms just before each rising
       edge (transparent) and just before the falling edge (closed, still the
       previous code). The hold margin at the latch inputs is printed. The
       register delay of the logic is the kit flip-flop's clock-to-output at
       the corner's Liberty.
     - ``macro_step`` (latch_mismatches, hold_margin_ps); pytest: a wire and
       a stuck latch count, a real latch does not
   * - 18
     - The switch common-node limit of 0.71 V was the ideal stack, not where
       the built cascode leaves saturation.
     - loses margin
     - The unit bench judges abs(vds) - abs(vdsat) of the cell source and
       cascode at the worst point of its transient.
     - ``unit`` (source_margin_mv, cascode_margin_mv)
   * - 19
     - The trim procedure refused a capture that wanted a code more than half
       a step outside 0 to 15, although the end code predicted a cutoff well
       within the limit.
     - loses yield
     - The best code, 0 and 15 included, is accepted while it predicts a
       cutoff within 4% of 1 MHz. Otherwise the procedure fails and names the
       wanted code.
     - pytest: accepted and refused captures beyond both ends
   * - 20
     - Noise was read at trim code 6 only. A corner whose cutoff runs high
       returns a lower code, with less Gm and more noise.
     - loses truth
     - vn_nv is printed at codes 0, 6 and 15, each judged.
     - ``noise`` at every corner
   * - 21
     - The noise, power and headroom benches had no alive guard, so a dead
       filter met their maxima.
     - loses truth
     - Each shows first that the filter passes signal at its operating point
       (gain at 10 kHz, or the output moving with the DAC code), and prints
       nothing otherwise.
     - ``noise``, ``power``, ``headroom``
   * - 22
     - At ff, 125 C and 1.08 V with high resistors and capacitors the Gm1
       pair sat 10.6 mV in triode at DAC code 1 or 30, because VCMX rose
       with the resistor corner while the pair's limit did not.
     - loses margin at a crossing
     - Node x is held at the x sinks' own gate voltage plus a fixed offset,
       which follows the threshold as the pair's limit does.
     - ``headroom`` at that crossing, in the configuration ``crossing`` that
       CI runs
   * - 23
     - HD3 fell to -35.5 dBc at ss_cold against -49 to -53 dBc elsewhere.
     - stretch row
     - The headroom bench covers every device of each transconductor at
       codes 1 and 30, and the cell's source and cascode are judged in the
       unit bench. The limiting device is named in the failure log.
     - ``headroom``; ``filter_hd3``

4 Review of the plan for the drawn array and the model
======================================================

The plan for the drawn array and the real-number model was read against the
sign-off command's help, the kit's capacitor corners and standard-cell
Liberty, and the landed benches. The findings are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - Capacitors taken from the netlist miss the kit's MIM corners, and the
       model's equations had no node conductance, so its cutoff would be
       about 9% off at three corners.
     - blocks model_cutoff
     - C and G of nodes x and o from an .ac admittance run at each corner and
       code, and Gx and Go in the equations.
     - ``model`` (cutoff_error_pct, row model_cutoff) at every corner
   * - 25
     - A circuit fault that moves model and transistors together fails no
       model row.
     - blocks the model-moving fault
     - A project row on the model's own cutoff at the returned code.
     - ``model`` (cutoff_mhz, row model_own_cutoff); planted fault with the
       8-unit trim segment of Gm3 and Gm4 drawn at 1 unit
   * - 26
     - Benches that probed inside the array would break or silently run the
       schematic once it is extracted, and the register delay of the logic
       was the typical value at every corner.
     - blocks the latch check after extraction
     - Labels on the latch outputs and common nodes in the layout's top cell.
       dt_array in the step bench's cell list, which stops if the netlist
       lacks the extracted array and never inlines its schematic. No deck
       includes the array's schematic. The cell's headroom is judged in the
       unit bench. The register delay follows the corner.
     - ``macro_step`` on the extracted array at every corner; ``unit``
   * - 27
     - A failed trim inside a command bench ran on at code 15.
     - blocks step truth
     - The command bench accepts only an integer code from 0 to 15 and stops
       on any error in an inner log.
     - pytest of the step bench's checks
   * - 28
     - The CI budget would not hold once the array is extracted.
     - loses the CI aim
     - The configurations run side by side, no record was lengthened, and
       the planted faults aim at benches of four runs or fewer. Operating
       points start from nodesets on the array's logic nets at the code
       that the lines hold, on the bias, filter and loop nets, and converge
       from a plain Newton start; the array sweeps give up the plain step
       after 20 iterations; the whole-macro step integrates by the
       trapezoidal rule.
     - bench minutes and core-minutes in the README; listed in
       signoff/pending while over

5 From the first landing's CI runs
==================================

Two more findings came from the sign-off logs of the first landing. They are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - Operating points at ss_cold still fell back to a transient start in
       the trim bench, the block capture of the step bench and cm_loop.
     - loses truth
     - Nodesets of the filter in one parts file, each trim segment's source
       started at the level that its trim bit selects, and of the array's
       logic nets at the code that the lines hold. A bench that moves the
       code or the trim code sets it by ``alterparam`` and ``reset``, so
       that the start levels follow it.
     - no fallback note in the sign-off log
   * - 30
     - The designed trim ratio (14 + code)/20 missed by 2.3 to 3.0% at
       ss_cold, so the 4% acceptance of case 19 could let a part land 7%
       low.
     - blocks trim accuracy
     - The ratio itself held within 0.45% at a fixed DAC code. The miss came
       from Gm2, whose full-scale signal current nearly equalled its tail
       current at ss_cold, so the cutoff fell with the DAC code and the
       capture (codes 9 to 22) saw another filter than the .ac check (code
       9). Gm2 is now two Gm1 cells in parallel.
     - ``trim`` (ratio_error_pct, row trim_ratio)

6 From building the model and the flow
======================================

Three more findings came while the model, the flow and the last faults were
built. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - A trim segment drawn at the wrong weight and on at the capture code
       (code 6) is taken by the trim procedure for a process shift, so the
       returned code brings the cutoff back near 1 MHz and no cutoff row
       sees it at tt.
     - loses truth of the planted fault
     - The model-moving fault draws a segment that is off at code 6 (T3,
       8 units) at 1 unit; corners that return code 8 or more see it.
     - planted fault on row model_own_cutoff
   * - 32
     - The logic bench compared the code stream alone; a model whose DC gain
       was off by a factor of 2 or whose sign was swapped would still pass.
     - loses truth
     - The bench runs the logic inside the model and compares the model's
       settled output for each word with the level that the model's own
       parameters give, within 0.2% of a code.
     - ``logic`` (failures, row logic_bench); planted fault with the second
       error-feedback coefficient 1 in place of 2
   * - 33
     - The flow's repair after the clock tree read the constraints without
       a propagated clock, and the platform's routing tracks missed the
       cells' pin grid.
     - blocks flow_setup, flow_hold and flow_route
     - The constraints are read again with the tree in place before the
       repair, and the tracks are laid on the cells' grid.
     - ``flow`` (setup_slack_ns, hold_slack_ns, route_violations)

7 Review of the drawn array, the model, the flow and the datasheet
==================================================================

The landed macro was run as CI runs it and read as at a design review: the
layout script, the extraction in the macro benches, the model and its
parameter extraction, the flow's reports, the faults, the datasheet against
the run's logs, the step waveforms and the noise spectra. The findings are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - Gm1's tail current was too small for its signal at ss_cold. The core
       sets the tail as about 1/(mobility R^2), while the trim holds Gm1 and
       so the 36 uA peak signal current of a 0.3 V tone; the pair's half
       current fell to 30% of its mean and HD3 read -41.7 dBc.
     - stretch row
     - Gm1 from two cells, each degenerated 2.4 times more (303 kOhm a
       unit), so each tail carries half the signal.
     - ``filter_hd3`` at every corner (hd3_dbc; gm1_least_half_pct, row
       gm1_least_half, at least 50%)
   * - 35
     - At ff, 1.08 V, 125 C with high passives the common-mode loops ran out
       of range: trim ratio error +1.36%, Gm2 to Gm4 pairs 4 mV, output
       common mode -17.75 mV.
     - loses margin at a crossing
     - Switched sinks open at their source when off, so their leakage stays
       off the nodes; the loops drive half of each Gm3 and Gm4 sink, and the
       fixed shares (0.70 and 0.45 of the tail) leave the loops the board
       load and the mirror error to cover. The trim capture steps from code
       13 to 18, not 9 to 22: the larger step drove node x out of its sinks'
       range at 125 C and read the cutoff 2.4% slow against ``.ac``.
     - ``signoff/crossing.toml``: headroom, trim and start-up with the
       macro's rows at that corner
   * - 36
     - The step's 1% band was centred on the block's static level, and the
       quarter word was held only 62 ns, so node x started off its steady
       state.
     - loses truth of step_every_corner
     - The band is centred on the run's own final level; the filter starts
       from the block's code-9 operating point and the DAC nets are held at
       their code-9 levels while the logic leaves reset.
     - ``macro_step`` (settle_us; start_offset_pct, row
       step_start_settled; final_error_pct, row step_final_level)
   * - 37
     - The model's SFDR ran on designed parameters (C1 22.8 pF against 35.5
       pF extracted at tt, Gx 0 against 105 uS).
     - loses truth of a stretch row
     - model_sfdr runs its own block runs at every corner and redraws the
       cell currents at 0.25% about the extracted mean; the seed sweep reads
       the parameters of a model_sfdr run at tt.
     - ``model_sfdr`` at every corner; ``make model-sfdr-sweep``
   * - 38
     - The unit bench loaded a cell at mid code only; with 30 cells on the
       load side the cascode keeps 36.8 mV, not the 46.8 mV printed.
     - loses truth of cell_cascode_headroom
     - The cell is run with its loads as at code 1 and as at code 30, and
       the worse margin is printed.
     - ``unit`` (cell_source_headroom, cell_cascode_headroom)
   * - 39
     - The trim procedure refused every capture with a digitiser's noise,
       because its settling test took the peak-to-peak of the raw tail.
     - blocks production use
     - Settling is judged over at least 2 us after the fitted start against
       the noise that the capture shows; the cutoff's error is estimated
       from the fit, captures of one part are averaged, and clipped,
       unsettled and mislabelled captures are refused.
     - ``tests/test_trim.py``: captures at 100 MS/s to 1 GS/s, 0.3 and
       1.5 mV, 5 mV offset and 1% gain mismatch, 12 bits
   * - 40
     - One trim at 27 C does not hold over temperature: the cutoff at a
       fixed code falls about 7.8% from -40 to 125 C at ss.
     - loses the product's purpose
     - rhigh across the degeneration resistor of Gm2, Gm3 and Gm4 (case 45).
     - ``signoff/one_trim.toml``: bench ``one_trim`` at tt, ss and ff with
       four mismatch samples (rows one_trim_cutoff, one_trim_drift)
   * - 41
     - Flicker noise set the noise corner near 100 kHz: 209 to 390
       nV/rtHz at 1 kHz against the oscillator's budget of 63 nV/rtHz, and
       71 to 131 nV/rtHz at 10 kHz against 112.
     - loses the product's purpose
     - Tails, fixed sinks and the core's mirrors 8 um long, Gm3 and Gm4
       pairs of 20 um2; 10 kHz met, 1 kHz improved to 184 nV/rtHz and
       listed after three attempts.
     - ``noise`` (rows noise_10k and noise_1k at codes 0, 7 and 15, the
       contributors at 1 kHz; noise_100 printed)
   * - 42
     - The two mismatch rows ran the same 20 sweeps of the extracted array
       twice.
     - costs CI time
     - The row stands once, in the drawn array's configuration.
     - ``array_mc`` (row array_unit_mismatch)

8 Review of the plan beyond the specification
=============================================

The plan for close-in noise, linearity, the production trim, the DEM mode
and the drawn filter was read against the landed schematics, the kit's
resistor models and the CI logs, by arithmetic. Its findings are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - Gate area added to the sinks loads the common-mode amplifiers and the
       bias lines: 1.5 times the Gm4 sink area gives 52.6 degrees of output
       loop margin, and VBN charged by 10 uA takes about 26 us at 24 times
       the area.
     - breaks rows that hold
     - The amplifiers drive only the loop sinks, which stay 4 um long (6 um
       loop sinks gave 47.2 degrees); MP1 and MP3 branches carry 80 and 40 uA
       to charge VBP and VBN.
     - ``cm_loop`` at codes 0, 7 and 15; ``startup``; ``power``
   * - 44
     - More degeneration is not a noise lever: with Gm fixed by the cutoff a
       pair's flicker passes through Gm, and the tails' share of the output
       noise rises as gm R / (gm R + 2); rppd has flicker noise wherever it
       carries DC current.
     - blocks the 1 kHz goal
     - Length of the current sources and area of the pairs are the levers;
       the degeneration resistors carry no DC current.
     - ``noise`` contributors at 1 kHz
   * - 45
     - The temperature compensation first suggested had the wrong sign
       (rsil, +3100 ppm/K) and its place moved the bias: rhigh in the core
       resistor moves every tail and sink current by +19% at 125 C and +35%
       at ff with low resistors. In series with the degeneration rppd, an
       rhigh share still left the cutoff at 125 C 1.04% high at ss and 1.04%
       low at ff, because rhigh's sheet spread (-25% to +25%) is wider than
       rppd's (-10% to +10%), so its share falls at the low resistor corner,
       where the drift is worst.
     - breaks the one-trim goal
     - rhigh in parallel with the degeneration rppd of Gm2, Gm3 and Gm4 (42%
       and 24% of the conductance), which carries no DC current; its share
       then rises at the low resistor corner. Gm1 has 18% of rhigh in series,
       so that the DC gain holds. The core resistor stays rppd.
     - ``one_trim``; ``headroom`` at codes 1 and 30; ``filter_hd3`` for
       rhigh's linearity
   * - 46
     - One trim at 27 C could not meet +-5% with the law (14 + code) / 20:
       3.45% of quantisation, 0.4% of ratio error and 1.19% of drift from 27
       to 125 C give 5.04%.
     - breaks the one-trim goal
     - Law (16 + code) / 23, nominal code 7, the unit scaled by 20/23 (3.1%
       worst quantisation); trim_ratio within 0.5%; end codes accepted
       within 3.25%; drift within 1% of the 27 C value.
     - rows trim_ratio (every sign-off corner and the crossing) and
       one_trim_drift; ``tests/test_trim.py`` on both sides of every bound
   * - 47
     - A noise-scaled settling test lets late steps through, and one capture
       is too noisy at low rates: a test on the last 10% of a record passes
       a step that ends 0.9 us after it, and one capture's cutoff scatters by
       about 2.8% rms at 100 MS/s and 1.5 mV with the 48 mV production step.
     - blocks production use
     - Settling over at least 2 us after the fitted start; the cutoff's
       error from the fit and the measured noise; captures averaged and the
       part refused, with the number of captures still needed, while the
       error exceeds 0.25%.
     - ``tests/test_trim.py``: late step refused, averaging, the error
       estimate against the scatter of seeded captures

9 Review of the landed start-up and filter
==========================================

The landed benches were run again at the conditions that they had left out,
and the findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - With uic the start-up bench began with charged bias lines; from 0 V
       the core reached 0.82 of its current at ss_hot.
     - breaks startup
     - A VBP ratio sense holds the injector to two thirds of the current.
     - ``startup``: startup_crossings, startup_from_zero
   * - 49
     - At ff, 125 C with code 2, HD3 read -46.8 dBc: off trim segments leak
       their tails through floating pairs into node x.
     - stretch row
     - Each off segment's pair drains are switched off its node.
     - ``filter_hd3``: filter_hd3_fast_hot at ff_cold, 125 C, code 2
