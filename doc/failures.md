# delta-tune design failures

Each entry is a failure met while the design was built, with its cause and the fix.

## 1 Unit cell and bias

| Failure | Cause | Fix |
|---|---|---|
| The cell source sat at 0.20 V across its drain at ss_cold, short of its 0.25 V overdrive | The cascode gate diode (1/0.65 um) left too little drop below VDDA | Diode lengthened to 1.3 um, which leaves 0.31 V at ss_cold and 0.42 V at ff, 125 C |
| The switch common node reached 0.67 V at ss_cold, close to the 0.71 V limit | 2 um switches needed 0.66 V of gate drive at 10 uA | Switches widened to 6 um (0.63 V at ss_cold) |
| The unit bench read no crossing | The kit buffers were connected input first; the kit's pin order is output, input, supplies | Instances corrected to `X A VDD VSS` |
| The array's DC sweep took 79 s a sample | Every code step flips a latch, and each point falls back to gmin stepping | A transient version (48 s) was tried and dropped, see the next line; the DC sweep stays, and only the typical corner runs samples |
| The transient mismatch bench read 0.21% at -40 C and 0.64% at 125 C, where the DC sweep read 0.15% and 0.14% | Each step was read 1.45 ns after its edge, and every cell's switching residue differs with its own mismatch | Back to the DC sweep |
| The cell cascode left saturation by 16 mV at ss_hot during switching, while the source kept 100 mV | The cascode gate diode (1/1.3 um) took too much of the stack | Diode widened to 1.6 um, which leaves at least 38 mV to each at every corner and crossing |
| The start-up row read exactly 1.000 at every corner | The core current was compared with an operating point that holds the same start-up branch | The start-up injector's own current is judged. With the sense device at a tenth of its width it reads 18.8% at ss_cold, where the old ratio still read 1.000 |
| The cell current was 7.4% above IREF at ff_cold after the supply ramp | The NMOS mirror's input diode sat at 0.41 V and its copy at VBP (0.78 V); the 4/4 um devices have little output resistance there | Self-cascode NMOS mirror (a 24/4 um device above each 4/4 um one), 1.8% at ff_cold |

## 2 Filter and constant-gm core

| Failure | Cause | Fix |
|---|---|---|
| A kit transistor with one finger wider than about 10 um gave less current than a narrower one | Finger width beyond the model's range | Fingers kept to 7 um or less |
| Mirrors with different finger widths were 35% off at ss_cold | Unequal finger widths in one mirror family | One finger width per family (1.4 um PMOS, 1.5 um NMOS) |
| The x common mode sat 30 mV off | The core's NMOS mirror had unequal drain voltages, 15 to 20% branch mismatch | VBN comes from a tail replica |
| The output common mode was 25 to 33 mV off | The output loop drove only a third of the Gm4 sinks | The loop drives every Gm4 sink, and the amplifier diode was resized |
| Q of 0.54 and a cutoff of 0.77 MHz with the planned capacitors | Output conductance of the NMOS sinks at 0.17 V loads node x and the output | C1 and C2 rebalanced (27 pF floating and 10 pF grounded per x pin, 29 pF floating and 4 pF grounded per output pin), Gm1 raised to 117 uS |
| Output-loop phase margin of 54 degrees at code 15, ff_cold | Loop gain rises with the trim code | 4 pF grounded on each output pin |
| HD3 read -34 dBc at tt | ngspice's fft after linearize | The bench sums a Fourier series over exactly four periods (-48.7 dBc) |
| The core start-up stayed on at ss_cold, 40% extra core current | Sense device too weak | Sense device 6/2 um, pull-up 0.15/20 um |
| The trimmed cutoff landed 2.3 to 3.0% below the prediction at ss_cold | Gm2 had to deliver as much signal current as Gm1, up to about 34 uA at full scale, from tails of about 34 uA at ss_cold, so the cutoff fell with the DAC code (0.691 MHz at code 1 against 0.998 MHz at code 16) | Gm2 is two Gm1 cells in parallel, and the grounded x capacitors went from 10 to 13.3 pF to keep the x loop's pole |
| HD3 read -35.5 dBc at ss_cold | Same cause: Gm2's pair current fell to 19% of its mean over the tone | -41.7 dBc with the new Gm2, now limited by the Gm1 pair (30%); the stretch row stays missed |
| The Gm1 pair sat 10.6 mV in triode at ff, 125 C, 1.08 V with high passives | VCMX, one unit current in rppd, rose with the resistor corner | Node x is held at the sinks' gate voltage plus 45 mV (29 mV margin there) |
| With the x reference at VBN plus 30 mV the Gm4 pair went 7.8 mV into triode | Node x too low for Gm4's pair | Offset raised to 45 mV |
| Pair flicker noise dominated (57.7 nV/rtHz at tt) | Short pair devices | Pairs 1 um long (47.9 nV/rtHz at tt, filter alone) |
| The fixed x sinks were in triode at 125 C (-51 mV of margin at ff, -33 mV at tt, -13 mV at ss) | Their saturation voltage never falls below about 0.145 V at 125 C, and node x sat at 0.14 to 0.16 V | VCMX raised to 0.236 V and the sink current density halved (same 2 um length, twice the fingers) |
| 1 um sinks of the same area left x 33 to 41 mV below VCMX when hot and Q at 0.64 | Early voltage of about 1 V at low VGS | 2 um sinks kept, fingers doubled |
| With VCMX raised alone, x sat 22 to 28 mV below it at ff, 125 C | Once saturated, the fixed sinks pulled more than the tails less the loop share | Tail replica MN3 at 20 fingers, so the fixed sinks carry exactly 2/3 (Gm2 to Gm4) and 3/4 (Gm1) of the tail |
| The Gm1 pair kept only 12 to 15 mV of margin once x rose | The margin is the pair's VGS less its saturation voltage | Pair 2.5 um long, degeneration shortened to keep the DC gain |

## 3 Drawn array

| Failure | Cause | Fix |
|---|---|---|
| LVS reported ports with no label on a drawn shape | Magic takes a label's layer from paint in the same cell | A small metal patch under each top-cell label |
| NW.d, NW.e and LU.b at the top dummy row | Its n-tap lay outside the n-well and ran to the row ends | N-wells enlarged |
| M2.d minimum area on gate tracks | Tracks only 0.05 um long where a column sits beside its pin | Every track at least 0.3 um |
| M5.c1 at the row VDDA stack | The via4 sat at the end of its Metal5 strap | Strap extended |
| V1.c and V1.c1 at the cascode gate | The VBC via1 sat on the 0.16 um gate metal | Via moved between two contact columns onto its own pad |
| M1.b notch at the dummy gate strip | A gap between the strip and its bridges | Strip widened |
| M3.b beside the bottom dummy row | A switch column ran past a via pad | Those lines take the tracks below the matrix |
| LVS found four cascode gates off VBC | The VBC line ended short of the moved via | Line extended |
| 30 fF of coupling between common nodes | Adjacent tracks at minimum pitch over long parallel runs | 0.6 um track pitch, minimum width, tracks pushed to alternating ends (at most 17 fF) |
| The array's mismatch row was judged "on the schematic" | dt_bias, a listed cell without a layout, sat in the array's configuration | dt_bias is a fixture of the array's testbench |
| KLU made the array's DC sweep fall back to a transient operating point | Solver choice | Not used |

## 4 Logic and co-simulation

| Failure | Cause | Fix |
|---|---|---|
| Two d_cosim instances crashed ngspice | Equal `irreversible` values | Logic takes 1, the checker 2 |
| Two Icarus instances hung at t = 0 | One Icarus engine per deck | Logic in Verilator, checker in Icarus |
| vlnggen exited 0 after a failed build | The script does not pass Verilator's status on | The build lints first, scans the log and checks the port list |
| A missing d_cosim library gave a count of 0 | d_cosim only warns and runs on with its outputs low | Lines must show code 16 during reset and the checker 255, or no figure is printed |
| ngspice lowered the case of library paths | `.model` continuation lines and `sim_args` are lower-cased | The d_cosim card stands on one line |
| The checker read 0 during reset | Reset lasted one clock, so no clock edge had reached the checker | Reset held for three clocks |

## 5 Benches and run time

| Failure | Cause | Fix |
|---|---|---|
| A 0.2 us slice of the whole macro took 6.2 minutes at tt (330 time points a clock) | reltol of 1e-4, tmax of 0.1 ns and the default XSPICE truncation | The step bench runs with reltol 1e-3, tmax 1 ns and xtrtol 7 (0.1 us in 40 s) |
| The trim deck lost the returned code after `reset` | `reset` makes a new plot current | The code is printed before `alterparam` and `reset` |
| `{expressions}` in `tran` inside `.control` | ngspice does not evaluate braces there | Numbers or `$&vectors` in control lines |
| The start-up bench printed no ratio at ss_cold after the self-cascode mirror went in | The design operating point failed gmin and source stepping | Nodesets on VBP, VBC and IREF, with larger iteration limits kept as a second guard |
| The operating points of the trim, headroom and cm_loop benches failed gmin and source stepping at ss, -40 C and fell back to a transient start | No starting point for the bias loops | Nodesets on the bias nodes in every bench that solves the bias |
| A failed trim procedure let the trim deck go on at code 6 | The deck never looked at the procedure's result | The code starts at -1, is printed, and must be an integer from 0 to 15 before any cutoff is printed |
| The step bench's command script passed errors inside an inner ngspice run | ngspice exits 0 after an error in a control block | The script scans each inner log for errors and failed measures |
| The level before the step sat 4 to 11% of the step away from the block's code-9 level | The reset code (16) and code 0 at the operating point put charge into the filter | The latches start at code 9 by `.ic` with the clock high, and 0x0000 for eight clocks after reset takes back the reset code's charge (0.02 to 0.06% at tt) |
| A wire in place of the latch passed the latch check | Both sides were sampled at the rising edge, before the lines move | The latches are also sampled just before the falling edge |
| The Icarus latch checker in d_cosim reported time reversals at ff_cold | ngspice steps back across clock edges, which the Icarus shim cannot follow | The latches are read from the run's waveforms by the command bench |
| The logic's register delay was the typical value at every corner | d_cosim takes one number | The command bench sets it from the kit flip-flop's Liberty at the corner (slow_1p08V_125C stands in at ss, -40 C, where the kit's flip-flop netlist gives 239 ps against 232 ps at 125 C) |
| The trim bench's operating points at ss_cold fell back to a transient start, and once failed outright (code -1) | Sources of switched-off trim segments are held only by leakage, and a fresh solve after `reset` starts from nothing | Nodesets from a solved ss_cold point, each segment source at the level its trim bit selects, larger iteration limits, and trim and line sources moved by `alter` from the previous solution |
| The headroom bench's operating point failed at tt, -40 C, 1.32 V | One nodeset level (0.75 V) for every segment source, on or off | The shared nodesets of the trim bench |
| `let a = x > y` printed nothing | It is output redirection in ngspice, not a comparison | `gt` and `lt` |
| Alive guards written with `let` vectors printed nothing | The next analysis's plot cannot see them | Control variables hold the guard |
| The whole-macro step read a 5% small step at tt | The reset code (16) for the first clocks moved the output 7 mV before the step | The step is taken from the settled quarter-scale level of the trimmed block |
| Node x sat 5.6% of the output step off its level at the step, while the output level before the step matched the block's (0.2 us slice at tt, every node of the filter started at the block's operating point at code 9) | The reset code (16) and the pipeline's first codes still reached the filter, and the take-back word cancelled their charge on the output but not on node x, which had 62 ns of the quarter-scale word to recover | Switches hold the DAC nodes at the block's code-9 levels while the logic leaves reset, so the filter starts from its operating point when the quarter-scale codes reach it |
| With the hold released three quarters through a clock at code 9, node x still sat 0.07% of the step low at the step and the output 0.03% | The quarter-scale word runs the code cycle 9, 9, 8, 10, and from that release the running sum of the code less 9 averages a quarter of a code-clock below zero | Release three quarters through the code-10 clock, where that sum averages zero: node x 0.045% and the output 0.018% of the step (0.6 us slice at tt) |

## 6 Model, flow and run time

| Failure | Cause | Fix |
|---|---|---|
| Each operating point of a deck with the static cell array took about 40 s, and the model bench 8.8 minutes at tt | Raised to 500 for the last gmin step when cold, itl1 also let the plain Newton start, which never converges with the array, run 500 iterations first | `.options noopiter` in every deck that solves the array's operating point: gmin stepping at once, itl1 still 500 for its last step. The block's operating point took 28 s in place of 53 s (four runs side by side), and the model bench 4.8 minutes at tt with the same figures |
| The array's DC sweep still took 117 s a run with four runs side by side | Each point spent itl2 plain iterations and then itl1 more before gmin stepping | `noopiter` and `itl2=20` in the sweep decks: 70 s, currents within 2 ppm of the old sweep's |
| The model bench repeated the trim bench's levels and cutoff after the capture | It ran the whole trim deck | It runs the trim deck only up to the returned code, and its own block deck after that |
| The trim capture took 135 s at ss_cold | Its `tran 1n 3.2u` held every step to the 1 ns print step, 3200 points or more | Steps of up to 5 ns: 55 s, the fitted cutoff 0.02% away and the same code |
| The whole-macro step took 18.8 minutes of CPU time a corner | The run is dominated by the clock's events at every period; steps of up to 2 ns saved nothing and moved the hold margin by 14 ps | The KLU solver (15.6 minutes in a trial at tt, the figures within 1e-4); the steps stay at 1 ns |
| Every whole-macro step run stopped at once in CI with a NameError | The shared deck helpers moved to one module, and the step bench kept one name of the old one, on a path that runs only with the drawn array | The array check is one shared function, `bench_cells`, which both command benches call and a test runs with the array drawn |
| With the KLU solver in the array sweeps, 7 of the 10 mismatch samples at -40 C and the model bench at ss_cold never finished in CI | KLU's gmin stepping met singular matrices at -40 C; the trial had run at 125 C alone | The sweeps are back on the default solver; KLU stays in the whole-macro step, whose four corners gave the figures of the run before |
| The sign-off of the macro failed in CI although every row was met or a missed stretch row | The two missed stretch rows were listed in `signoff/pending` under their row keys, and signoff refuses a pending row under which nothing fails, which a stretch row never does | They are listed under keys of their own (stretch_filter_hd3, stretch_model_sfdr) |
| The first run at tt of the model SFDR bench on block runs stopped with "the trim procedure returned code -1" | The Python of that machine had no SciPy, which the trim procedure imports. The procedure runs from the trim deck's `shell` line, so its traceback stood in the capture log as no ngspice `Error` line, and only the missing code showed | The packages of `requirements.txt` were installed, as CI does. A missing code still stops the bench |
| The noise spectrum run printed no figure | `noise` leaves its integrated plot current, and `$group[20]` picks a word of a list variable, not a vector element | `setplot previous` after `noise`; the vector is copied before it is indexed |
| The first model-moving fault (the 4-unit segment of Gm3 and Gm4 drawn at 8 units) was not caught at tt | The capture is made at code 6, where that segment is on, so the trim procedure took the extra weight for a process shift and returned code 4, where the cutoff came back to about 0.99 MHz | The fault draws the 8-unit segment wrong: that segment is off at code 6, so the capture and the returned code are those of the sound circuit, and only corners that return code 8 or more see it |
| Drawn at 4 units, the 8-unit segment moved the model's own cutoff at ss_cold (code 9) only to 0.945 MHz, 0.5% past the limit | The cutoff follows about the square root of Gm4, and Gm2 does not move, so 4 of 23 units moved it by 6.5% | The segment is drawn at 1 unit, 7 units short |
| The clock nets broke the kit's fanout limit of 8 after the clock tree (from the comments of `flow/config.mk`) | The tree's root drove 16 leaf buffers 100 um apart | Leaves of 8 registers at most and a buffer every 50 um (CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE) |
| Routes missed the standard cells' pins (from the comments of `flow/tracks.tcl`) | The platform's tracks (0.48 um on Metal1 and Metal3) are not on the cells' 0.48 by 0.42 um pin grid | Every lower layer laid on that grid by the flow's MAKE_TRACKS hook |
| Routes laid before the fill crossed the decap cells' Metal1 (from the comments of `flow/config.mk`) | The fill step placed decap cells over finished routes | Fill with the bare fill cells alone |
| CI still took 279 core-minutes after the changes above (the clean-clone run of commit aada287) | Every operating point of a deck with the cell array went through gmin stepping (1271 to 1741 iterations, 17 to 28 s each at tt), and an `.ac` re-solves its own: the trim bench spent 97 of its 123 s of analysis at tt in five of them. A plain Newton start failed because the array's latches and drivers began at no state, and because the bias and filter nodesets left VCMX and VCMO at zero | Nodesets on the array's logic nets at the levels of the code that the lines hold (generated by `scripts/array_nodesets.py` for the labelled nets of the extracted array), on VCMX and VCMO, and on the DAC and loop nets of `cm_loop` and of the whole macro; `noopiter` dropped. From these a plain start converges in 26 to 52 iterations at tt and ss_cold. A bench that moves the code or the trim code sets it by `alterparam` and `reset`, so that the start levels follow, in place of `alter` from the last solution, which spent 500 iterations and then gmin stepping at ss_cold. Single-corner runs, same figures: trim 154 to 50 s a sample at tt, noise 201 to 70 s, headroom 41 to 27 s, model 290 to 152 s |
| The whole-macro step still took 16 minutes of CPU time a corner | The configuration's gear integration took small steps at the clock's events | Trapezoidal integration in that deck: 22% fewer Newton iterations over the first 400 ns at tt, the output within 0.033 mV (0.03% of the step). A whole run at tt (`signoff sim` of macro_step with this deck) then gave the settling time 1.050 us, the final level 0.17% off the block's level (limit 1%) and a hold margin of 275 ps, against 1.058 us, 0.10% and 281 ps from a run at tt of the gear deck before the KLU solver went in |
| The array's DC sweeps for the mismatch rows were left at about 48 s a sample | Each code flips one cell's latch and driver, whose old state is then no solution, so nearly every point ends in gmin stepping; on one sample at tt and 125 C, half steps of the code (7040 iterations) and a gmin factor of 30 or 100 (5181, 6297) took more iterations than the sweep as it is (5014), and source stepping alone (gminsteps=0) and the fixed gmin stepping of 3 or 5 steps had not ended after three to six times its time. Reading each cell's source current at one operating point would be, but the devices of the extracted array are renumbered and the architecture measures the step of the sweep | Kept as they are |

## 7 Close-in noise, linearity and the hot crossing

The output noise at 1 kHz must stay under the oscillator's own budget of
63 nV/rtHz. The first landing gave 390 nV/rtHz there (ss_hot, trim code 0),
where the flicker noise of every tail, sink and pair of the five transconductor
cells adds up in about equal shares. Each attempt below was run with
`signoff sim` of the noise bench at ss_hot, the worst corner, on the
schematic with the extracted cell array.

| Failure | Cause | Fix |
|---|---|---|
| 1 kHz noise 390 nV/rtHz at ss_hot, code 0 (first attempt at the 63 nV/rtHz goal) | A current source's flicker current goes as its current over L squared, and every tail and sink was 2 um long; the Gm3 and Gm4 pairs were 5 um2 a unit | Tails, sinks and the core's mirror devices 4 um long at the same W/L, the Gm3 and Gm4 pairs 10/2 um: 234 nV/rtHz. Missed |
| 1 kHz noise 234 nV/rtHz (second attempt) | The same sources, now a quarter of their noise each, and the pairs | Tails and fixed sinks 6 um long, the Gm3 and Gm4 pairs 14/2.8 um: 179 nV/rtHz. Missed |
| 1 kHz noise 179 nV/rtHz (third attempt) | As before | Tails and fixed sinks 8 um long: 161 nV/rtHz, 10 kHz 71.8 nV/rtHz (limit 112). Missed. The thermal floor of the same filter is about 46 nV/rtHz, so 63 nV/rtHz leaves about 43 nV/rtHz for flicker, a further factor of 14 in noise power, which no gate area within the macro's power and phase margin gives |
| With the larger pairs of the second and third attempts, the trim ratio error reached +1.2% at ss_hot and -1.2% at ff_cold (project limit 1%) | The gates of switched-off segments load node x and the output more than those of conducting, degenerated ones, so the effective capacitance falls as the code rises; by .ac at codes 1 to 15 the Gm3 and Gm4 pairs at 14/2.8 um and a Gm2 pair twice as wide each added about 0.3 to 0.5% | Gm3 and Gm4 pairs at 10/2 um and the Gm2 pair at its first size (9/2.5 um); the trim ratio row holds (-0.30 to +0.82% over 16 runs in CI), and the 1 kHz noise settles at 184 nV/rtHz at ss_hot in CI, the figure listed in `signoff/pending` |
| With the loop sinks 6 um long as well, the output loop's phase margin fell to 47.2 degrees at ff_cold, code 15 (55.6 degrees with twice the amplifier current) | The loop's second pole is the amplifier diode loaded by the loop sinks' gates, 2.25 times the area | Loop sinks kept at 4 um; they give 23% of the noise power at 1 kHz |
| Node x and the output sat 33 to 36 mV below their references at ff_cold once the sinks were 4 um long | The amplifier diodes were still 2 um long, and the longer loop sinks have a lower threshold, so they copied more than the diode's current | Amplifier diodes at the loop sinks' length |
| The Gm4 output sinks sat 28 mV in triode at ff, 125 C, 1.08 V, code 30 | With its fixed sinks on VBN (so that their gate area stays off the output loop), the output loop drove a third of the Gm4 sinks and its error grew to 33 mV | The loop drives half of each Gm4 and Gm3 sink, and the fixed half is drawn at 0.45 of the tail, so that at balance the loop half also covers the board's 2.7 uA a pin: 9.6 mV of margin there |
| The constant-gm core reached 63% of its current 10 us after the supply ramp at ss_cold | VBP and VBN carry about four times the gate area of the longer tails and sinks, charged by one 10 uA branch each | MP1 with MN1, and MP3 with MN3, carry 40 uA at the same current density (K stays 4): 0.976 at ss_cold |
| The fixed x sinks kept 1.4 mV of margin at ff, 125 C, 1.08 V with 8 um sinks | VBN falls with the longer sinks' lower threshold, and node x follows it, while their saturation voltage does not | The x reference was raised to 55 mV above the sink diode. Once the leakage of switched-off sinks was removed (below), node x rose and the Gm1 pair went 3.8 mV into triode at ff, 125 C, 1.32 V, so the offset settled at 42 mV: 27.0 mV for the x sinks and 11.1 mV for the Gm1 pair |
| HD3 -41.7 dBc at ss_cold (the specification's stretch row, limit -50) | The Gm1 pair's half current fell to 30% of its mean over the tone, because the core sets the tail as about 1/(mobility R^2), which falls at -40 C and high rppd, while the trim holds Gm1 and so the signal current | Gm1 from two cells, each degenerated 2.4 times more (303 kOhm a unit), so each tail carries half the signal: -61.7 dBc, least half current 63.6% of its mean |
| Node x sat 30 mV low and the trim ratio error reached 9% at ff, 125 C, 1.08 V with high passives | The sinks of switched-off segments, their gates at VSSA, leak in weak inversion when the threshold falls to about 0.08 V; with long sinks of low threshold that leak reached several per cent of the node's current, and more at low codes | Every switched sink segment has an NMOS switch in its source, opened with its trim bit, so an off segment's sinks float: the x and output levels hold there, and the ratio error fell to 2.9% |
| The Gm2 tails kept 2.3 mV of margin at ss, 125 C, 1.08 V, code 1 | 8 um tails at 1 uA a finger; the Gm2 pair's gate sits at the output, the highest input of any pair | Every tail, MP1, MP2, MP3, the x reference and the amplifier tails at half the current density (0.5 uA a finger), the core resistor shortened by the square root of 2 to keep 10 uA in MP2: 7.9 mV, and 17.4 mV in CI with the core mirror of the next row |
| The analog supply power reached 2.01 mW at tt (limit 2.0) with the MP1 branch at 80 uA | The 2 um core mirror MN1, its drain at VBP, copied 20% more than MN2 into every tail | MN1, MN2 and the sense device 8 um long: 1.87 mW |
| The trim ratio error stayed at +2.0 to +2.2% at ff, 125 C, 1.08 V with high passives (project limit 1%), +0.82% at ss_hot | A small step (codes 15 to 17) fits within 0.3% of the `.ac` cutoff there, the code 9 to 22 step reads 2.4% low, and the DAC nodes are flat within 0.07% through it: at 125 C the fixed x sinks need about 0.16 V, so node x, about 0.2 V there, has little room to swing before its low side's sinks leave saturation and slow the step | Not mended (third attempt). Node x 20 mV higher brings the crossing to 0.87 to 0.93% and ss_hot to 0.69%, but the Gm1 pair then needs a larger VSG at ff, 125 C, 1.32 V: with the pair at W/L 2.4 (7.2/3 um) its tails went 8.7 mV into triode at ss, 125 C, 1.08 V, code 30, and at W/L 1.8 by 40.7 mV, so neither was kept; the row stands in `signoff/pending` |
| The same trim ratio, a fourth try: every fixed sink at half its current density (10 mV less saturation voltage), node x 10 mV higher and the Gm1 pair at 8/2.7 um | Meant to give node x the same room at 125 C with less of the Gm1 pair's margin | At the crossing the x sinks went 13.4 mV and the loop sinks 21.5 mV into triode, and the capture asked for code 17; not kept |
| The same trim ratio, a fifth try: the capture's code step | The ratio error grows with the square of the step: with the trim bench's capture from code 9 to 22 (125 mV differential at the output), 11 to 20, 12 to 19, 13 to 18 and 15 to 17 at ff, 125 C, 1.08 V with high passives (`signoff sim` of the trim bench, no mismatch) it read +1.99, +1.00, +0.58, +0.23 and -0.17%, the last being the `.ac` ratio error alone. The capture measured the filter's large-signal step, while the cutoff that the oscillator sees and that the trim rows judge is the small-signal one | The capture steps from code 13 to 18 (48 mV differential, WORD 0x6800 to 0x9800 for the tester): +0.20 to +0.35% over four mismatch samples at the crossing and +0.30% at ss_hot without mismatch (from +0.82%). Mended. In the CI run of commit 73d0819 the crossing read +0.20 to +0.35% and the sign-off corners -0.33 to +0.36% over their 16 runs; the whole-macro step at tt then trims to code 5 and settles in 1.157 us (1.095 us at code 6 before) |

## 8 One production trim, tester captures and DEM

A part is trimmed once, at 27 C and 1.2 V, and its cutoff at that code must
stay within 1% of its 27 C value from -40 to 125 C and from 1.08 to 1.32 V.
The runs below are `.ac` runs of the block (schematic filter, bias and core,
the DAC nodes fed by their rppd loads at mid code) at trim code 7, 1.2 V,
made by hand while the compensation was chosen; the temperature was set by
`option temp` without `reset` (the last row gives the reason), and the
process corners carried the passives of the sign-off corners (ss with wcs, ff
with bcs).

| Failure | Cause | Fix |
|---|---|---|
| The cutoff at a fixed code fell by 8.5% from -40 to 125 C at tt (+3.61% at -40 C, -4.87% at 125 C; ss -4.62% and ff -5.88% at 125 C) | The 2/gm share of every Gm and rppd's +170 ppm/K lower Gm2 to Gm4 by 2 to 3% at 125 C, and the node conductance Gx, which the fixed sinks' output conductance sets, rises by about 10%; the closed form on the model bench's parameters at 125 C gives Gm2 -1.85%, Gm4 -2.50%, Gm3 +1.48% (less damping), Gx -2.55%, Go +0.32% and C -0.19% of the cutoff at tt | rhigh (-2300 ppm/K) in the degeneration resistor, which carries no DC current (next rows) |
| With an rhigh share in series with the degeneration rppd (40% of R in Gm3 and Gm4, 23% in Gm2), the cutoff at 125 C read +1.04% at ss and -1.04% at ff with tt at +0.34% (first attempt) | rhigh's sheet spread (1020 to 1700 Ohm/sq) is wider than rppd's (234 to 286), so its share of a series R falls at the low resistor corner, where the drift is also the largest | rhigh in parallel with the rppd (next row) |
| Gm3 kept without rhigh, with the series shares of Gm2 and Gm4 unchanged, overcompensated to +2.0% at tt and +3.0% at ss at 125 C and left 2.7% between ss and ff (second attempt) | Gm3's rise with temperature had been cancelling part of the compensation, and the spread between the corners grows with the compensation that the series shares carry | Not kept |
| - (third attempt, kept) | In parallel, rhigh's share of the conductance rises at the low resistor corner, where the drift is worst | rhigh across the rppd of Gm2, Gm3 and Gm4 (24% and 42% of the conductance), Gm1 18% in series for the DC gain. Mended: in the CI run of commit 2d50c5f (`one_trim`, four samples at each of tt, ss and ff) the cutoff after one trim moved by -0.10 to +0.72% at -40 and 125 C and by -0.74 to +0.69% at 1.08 and 1.32 V |
| The analog supply power read 2.074 mW in DEM mode at tt (limit 2.0), against 1.884 mW with the thermometer code (`signoff sim` of the power bench at tt) | About 30 cells switch a clock in DEM mode instead of about one, which adds about 0.19 mW in the latches and drivers | The Gm1 and Gm2 tails at 6 fingers in place of 8 (25% less current; the trim ratio and HD3 leave room), their fixed and loop sinks scaled with them |
| With those sinks at 3.9 um fingers, the fixed sinks of Gm1 and Gm2 carried 0.63 of the tail, not 0.70, and node x sat 22 mV higher | The narrow NMOS fingers carry less current than their width gives against the 6 um fingers of the sink reference | Fixed sinks as 4 fingers of 5.9 um (0.72 of the tail) and loop sinks as one finger: node x back at its level |
| The cutoff at a fixed code did not move with temperature in a deck that set `option temp` and then `reset` | `reset` puts the temperature of the netlist's `.temp` line back | The one-trim bench sets the option without `reset` and builds each supply point with `alterparam` and `reset` first; a run made at -40 C from the start gave the same cutoff (1.06421 MHz at tt) |
| With the Gm1 and Gm2 tails at 25% less current, the Gm1 pair went 7.6 mV into triode at ff, 125 C, 1.32 V (`signoff sim` of the headroom bench at ff_cold) | The pair's source fell with its smaller VSG, while its saturation voltage, near moderate inversion, fell less | Gm1 pairs 3.3 um long in place of 2.5 um at the same width: 11.2 mV in CI, and more gate area for flicker; the degeneration was shortened to 338 kOhm a unit to keep Gm1 |
| The Gm2 pairs narrowed to 5.9 um for the same reason doubled the cutoff's supply term, to -0.8% at 1.08 V at tt | The narrower pair lifted its source and took its tails toward triode at 1.08 V | Gm2 pairs back at 7.8 um, where its own headroom was never short: -0.71% at 1.08 V by hand, -0.72 to -0.74% in CI at every corner, where the constant-gm core's current, about 11% apart between 1.08 and 1.32 V, sets the rest |
| The Gm4 pair kept 2.0 mV of margin at the crossing of ff, 125 C, 1.08 V with high passives, code 30 (10.6 mV before) | The loop sinks of Gm3 and Gm4, scaled to 2.6 um fingers with the unit, need more gate drive, and the output loop's level rose 8 mV there | Loop sinks at 8.4 um a unit (7.83 um when scaled): 7.7 mV at the crossing; at 9 um the margin was 12.8 mV but the output loop's phase margin at ff_cold fell to 57.0 degrees, and 8.4 um gives 58.2 |
| The whole-macro step stopped at its start with "KLU mode cannot create a new element" and "out of memory" | The bench gives every node of the filter its block level by `.ic`, and KLU takes no `.ic` on the node between Gm1's series rppd and rhigh | That node, which holds no charge, now starts from its neighbours: the bench leaves out every node that touches only resistors, and a test holds that |
| The CI run of commit 5cdbb7d judged the one-trim rows at tt alone | A row with `samples` runs its mismatch samples at the typical corner unless it names its corners | The three one-trim rows name tt, ss and ff: twelve runs in the CI run of commit 2d50c5f |
| The same CI run failed the planted fault on the Gm3 and Gm4 segment | Its patch was made before the loop sinks of `dt_gm.sch` were resized, and no longer applied | The patch was made again from the cell as drawn; the fault was caught at ss_hot (model_own_cutoff 0.875 MHz) by `signoff run --only faults` and in CI |
| `make datasheet-plots` stopped on the response plot | Its line styles were keyed on the old nominal code 6 | Keyed on the script's nominal code, 7 |

## 9 Start-up from an unpowered chip

The runs below are `signoff sim` runs of the startup bench on the schematic
core and filter with the extracted cell array, every source ramped from 0 V
over 10 us; the figures are each bias current 10 us after the ramp as a
fraction of its operating-point value.

| Failure | Cause | Fix |
|---|---|---|
| The start-up bench read 0.997 to 1.017 at every corner while the core, started from 0 V, reached only 0.823 of its current at ss_hot (commit cb518c8) | The transient ran with `uic`, and with `uic` ngspice loads every `.nodeset` value as the node's initial voltage, so the ramp began with VBP, VBN and the filter near their operating levels | The transient runs without `uic`, so its first point is the operating point with every source at zero. The bench prints the highest saved node voltage at that point (row startup_from_zero) and judges the sink reference MN3 as well: 0.823 for the core and 0.760 for MN3 at ss_hot with the old start-up |
| The core reached 0.823 and its sink reference 0.760 of their currents at ss_hot, 0.909 for the core at tt, 1.08 V, 125 C | The sense device MS1, a copy of MN2, let the injector go once the core conducted at about 3% of its current. From there the core charged about 1 nF of tail and sink gates on its own positive feedback, which took 10 to 20 us at 125 C | The start-up compares a copy of MP1 with a degenerated replica of MP2, both driven by VBP, and holds the injector until their ratio passes 6.4 of the operating point's 8: at least 0.996 at every corner and at the points of startup_crossings (commit c3c1f29) |
| The first ratio sense, an NMOS copy of MN2 on NC against a PMOS copy of MP1, let go at 5% of the core current and kicked again during the ramp at tt, and at ss_cold never kicked (core 0.009 of its current) | NC lags VBP by its 35 pF while the core current is small, so the sense saw too little of MP2's branch; at ss_cold every current was leakage and the sense node followed VDDA through its junction capacitance | The replica of MP2 with its own 20 x RC resistor and a small NMOS mirror, which follows VBP within about 50 ns, and 0.3 pF from the sense node to VSSA |

## 10 HD3 at the fast, hot corner

The runs below are `signoff sim` runs of the filter_hd3 bench (the filter
alone, schematic) at ff with the best-case passives, 125 C, 1.08 and 1.32 V,
at trim code 2, the code that the trim procedure returns for an ff part.

| Failure | Cause | Fix |
|---|---|---|
| HD3 read -47.96 and -47.38 dBc at 1.08 and 1.32 V (limit -50), while the bench read -60.8 dBc or better at the sign-off corners (commit cb518c8) | The bench ran only at code 7 and at the sign-off corners, and its tone was a fixed 150 uA into the rppd loads, 0.284 V peak differential at the best-case resistor | The tone is scaled to the load that an operating point reads, so it is 0.3 V peak differential at every corner, and the row filter_hd3_fast_hot runs at ff_cold's process and passives at 125 C, both supplies and code 2: -47.35 and -46.77 dBc |
| Node x carried HD3 of -37 dB there, against -57 dB at tt, code 7; the output -47 dB | No conducting device on node x left saturation over the tone (the x sinks kept 30 mV; the least margin, 2.9 mV, was the Gm4 sinks' on the output), and node x set 17 mV lower or 21 mV higher moved HD3 by under 1 dB. The switched-off segments did it: their tails leak at ff and 125 C, and each floating pair steers that leakage into node x and the output by an amount that follows the signal; code 2 leaves 12 of 31 units off. A scratch copy without the off pairs read -51.82 and -51.00 dBc | Pair drain switches and source pull-ups in Gm1 alone (first attempt, 2 um a unit): -50.51 and -50.19 dBc |
| -50.19 dBc at 1.32 V, close to the limit | Gm3 and Gm4 have off segments on node x and the output too | Drain switches and source pull-downs in Gm3 and Gm4 as well (second attempt): -51.66 and -51.12 dBc, but the Gm2 to Gm4 pairs at the crossing of ff, 125 C, 1.08 V with high passives kept only 3.9 mV (7.7 mV before) |
| The crossing's pair margin fell to 3.9 mV | The drain switch of 2 um a unit drops part of the pair's drain-source voltage | Switches of 4 um a unit (third attempt, kept): -51.68 and -51.13 dBc, the crossing's pairs 5.6 mV, its trim ratio +0.30 to +0.37% over four samples; noise at 1 kHz at ss_hot 180.85 nV/rtHz (180.78 before) |
| The first CI run of the new cells (commit 9591792) noted ngspice's transient fallback at five operating points: headroom and startup at tt, -40 C, 1.08 V, cm_loop at ff_cold, code 7, trim at ss_cold sample 2 and one_trim at tt sample 2; the headroom run took 25 minutes | The benches' starting levels put an off segment's sources near its drain, where they no longer sit, and left the floating pair drains of Gm3 and Gm4 and the start-up's inner nodes at 0 V; cm_loop gave the segments no starting levels at all | Off sources start at VDDA (Gm1) and VSSA (Gm3, Gm4), the pair drains near their node, the start-up's SENSE, KICK and DIO at their levels, and cm_loop takes the block benches' starting levels: plain Newton at every one of those points (`signoff sim` of headroom and startup at tt, cm_loop at ff_cold, trim at ss_cold, one_trim at tt) |
