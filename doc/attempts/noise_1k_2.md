# Noise at 1 kHz, second attempt

Change: tails, fixed sinks and the core's mirrors 6 um long, the Gm3 and Gm4
pairs 14/2.8 um. The loop sinks stayed 4 um long. The bias lines now carried
about four times the gate area, so the MP1 and MP3 branches of the core went
to 40 uA to keep the start-up row.

Run: `signoff sim signoff/delta_tune.toml noise --corner ss_hot` on the
schematic with the extracted cell array. Result: 179 nV/rtHz at 1 kHz, 75.9
nV/rtHz at 10 kHz and 56.1 nV/rtHz at 100 kHz (code 0). The limit is missed.
The largest group at 1 kHz was then the Gm4 pair, followed by the Gm4 loop
sinks and the Gm1 tails.
