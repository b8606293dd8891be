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
| Pair flicker noise dominated (57.7 nV/rtHz at tt) | Short pair devices | Pairs 1 um long (47.9 nV/rtHz at tt, filter alone) |
| The fixed x sinks were in triode at 125 C (-51 mV of margin at ff, -33 mV at tt, -13 mV at ss) | Their saturation voltage never falls below about 0.145 V at 125 C, and node x sat at 0.14 to 0.16 V | VCMX raised to 0.236 V and the sink current density halved (same 2 um length, twice the fingers) |
| 1 um sinks of the same area left x 33 to 41 mV below VCMX when hot and Q at 0.64 | Early voltage of about 1 V at low VGS | 2 um sinks kept, fingers doubled |
| With VCMX raised alone, x sat 22 to 28 mV below it at ff, 125 C | Once saturated, the fixed sinks pulled more than the tails less the loop share | Tail replica MN3 at 20 fingers, so the fixed sinks carry exactly 2/3 (Gm2 to Gm4) and 3/4 (Gm1) of the tail |
| The Gm1 pair kept only 12 to 15 mV of margin once x rose | The margin is the pair's VGS less its saturation voltage | Pair 2.5 um long, degeneration shortened to keep the DC gain |

## 3 Logic and co-simulation

| Failure | Cause | Fix |
|---|---|---|
| Two d_cosim instances crashed ngspice | Equal `irreversible` values | Logic takes 1, the checker 2 |
| Two Icarus instances hung at t = 0 | One Icarus engine per deck | Logic in Verilator, checker in Icarus |
| vlnggen exited 0 after a failed build | The script does not pass Verilator's status on | The build lints first, scans the log and checks the port list |
| A missing d_cosim library gave a count of 0 | d_cosim only warns and runs on with its outputs low | Lines must show code 16 during reset and the checker 255, or no figure is printed |
| ngspice lowered the case of library paths | `.model` continuation lines and `sim_args` are lower-cased | The d_cosim card stands on one line |
| The checker read 0 during reset | Reset lasted one clock, so no clock edge had reached the checker | Reset held for three clocks |

## 4 Benches and run time

| Failure | Cause | Fix |
|---|---|---|
| A 0.2 us slice of the whole macro took 6.2 minutes at tt (330 time points a clock) | reltol of 1e-4, tmax of 0.1 ns and the default XSPICE truncation | The step bench runs with reltol 1e-3, tmax 1 ns and xtrtol 7 (0.1 us in 40 s) |
| The trim deck lost the returned code after `reset` | `reset` makes a new plot current | The code is printed before `alterparam` and `reset` |
| `{expressions}` in `tran` inside `.control` | ngspice does not evaluate braces there | Numbers or `$&vectors` in control lines |
| The start-up bench printed no ratio at ss_cold after the self-cascode mirror went in | The design operating point failed gmin and source stepping | Nodesets on VBP, VBC and IREF, with larger iteration limits kept as a second guard |
| The operating points of the trim, headroom and cm_loop benches failed gmin and source stepping at ss, -40 C and fell back to a transient start | No starting point for the bias loops | Nodesets on the bias nodes in every bench that solves the bias |
| The whole-macro step read a 5% small step at tt | The reset code (16) for the first clocks moved the output 7 mV before the step | The step is taken from the settled quarter-scale level of the trimmed block |
