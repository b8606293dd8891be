# Noise at 1 kHz, first attempt

The circuit of the first landing gave 390 nV/rtHz at 1 kHz (ss_hot, trim
code 0) against the oscillator's budget of 63 nV/rtHz. Its flicker noise came
in about equal shares from every tail, fixed sink, loop sink and pair of the
transconductors, each 2 um long.

Change: every tail, sink and core mirror 4 um long at the same W/L, the Gm3 and
Gm4 pairs 10/2 um in place of 5/1 um, and Gm1 from two cells for HD3.

Run: `signoff sim signoff/delta_tune.toml noise --corner ss_hot` on the
schematic with the extracted cell array. Result: 234 nV/rtHz at 1 kHz and
89.6 nV/rtHz at 10 kHz (code 0), 57.9 nV/rtHz at 100 kHz. The limit is missed,
because a current source's flicker current falls only as the square of its
length, and the 2 um devices had to give up a factor of 40 in noise power.
