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
     - ``unit_mc`` at -40 and 125 C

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
