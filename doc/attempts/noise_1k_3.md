# Noise at 1 kHz, third attempt

Change: tails and fixed sinks 8 um long. With the loop sinks 6 um long as
well, the output loop's phase margin fell to 47.2 degrees at ff_cold (55.6
with twice the amplifier current), so they stayed 4 um long.

Run: `signoff sim signoff/delta_tune.toml noise --corner ss_hot` on the
schematic with the extracted cell array. Result: 161 nV/rtHz at 1 kHz and
71.8 nV/rtHz at 10 kHz (code 0). The limit is missed. The larger Gm2 to Gm4
pairs then moved the trim ratio error to +1.2% at ss_hot and -1.2% at ff_cold
(project limit 1%), because the gates of switched-off segments load their
nodes more than conducting ones, so the pairs went back to 10/2 um (Gm3, Gm4)
and 9/2.5 um (Gm2). The circuit as built gives 184 nV/rtHz at ss_hot in the
CI run of commit aa729b6.

The thermal floor of the filter is about 46 nV/rtHz in band, so 63 nV/rtHz
leaves about 43 nV/rtHz for flicker noise, a further factor of about 18 in
flicker noise power. Gate area alone cannot give that within the power limit,
the loops' phase margin and the trim ratio: the pairs are held by the trim
ratio and the loop sinks by the phase margin, and eight more micrometres of
every tail and sink would give a factor of 4 at 16 um.
