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

RESULTS_TABLE

Figures not yet met, and parts not yet built, are listed in `signoff/pending`,
which CI prints.

## 2 Commands

The main job, the whole-macro step at tt with its plot:

    make step

which builds the netlists and the co-simulation library, runs the `macro_step`
bench at tt (block capture, trim procedure, then the whole macro stepped from
0x4000 to 0xC000), and writes `build/step_tt.png`. The committed copy is
`doc/step_tt.png`.

![Whole-macro step at tt](doc/step_tt.png)

The tests:

    make test

CI (`.ci/run`) installs the Python packages, builds everything from source, prints
`signoff/pending`, runs `signoff run` on each configuration in `signoff/`, and then
`make test`.

## 3 Tools

The project needs these tools on the PATH: `signoff` (the sign-off command),
ngspice 45 with XSPICE d_cosim, xschem, Icarus Verilog, Verilator, GNU make and
Python 3.11, with the IHP SG13G2 kit under `PDK_ROOT`. `signoff run` judges
every row of the locked limits at every corner. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

## 4 Layout of the repository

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
