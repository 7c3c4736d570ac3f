# Pull-up headroom and sense swing under mismatch (open)

The column bench reads plane 1's column pair through the real bias cell, decoders, drivers, array rail, sense
amplifiers and latches, so every block carries its own mismatch. The mismatch rows (sense-input swing at least
80 mV, pull-up forward Vbc at most 0.15 V, 30 fixed-seed samples at slow_hot) are in studies/mismatch.toml and run
by `make mismatch`, outside CI, because most samples still find no operating point (below).

## First run: select offsets of 20 mV

With 1 um rhigh shift resistors in the cs_driver, 18 of 30 samples reached an operating point. The pull-up Vbc
exceeded 0.15 V in 6 of them (up to 0.199 V) and the swing fell to 81.6 mV. The cause was the select level. The
servo holds only the replica select node at VBL, so each driver's own offset reaches its line sources, and the
line current sets both the swing and the drop of the conducting data line below VPU. A select node 66 mV above
VBL gave 0.199 V of pull-up Vbc; one 25 mV below gave 81.6 mV of swing.

The servo bench prints servo_select_offset_mv, the selected column's select node against VBL, so the offset
can be seen in a short run: `signoff sim signoff/drover_rom.toml servo --corner slow_hot --samples 30`.

| cs_driver | samples with a figure | mean (mV) | sigma (mV) | range (mV) |
|---|---|---|---|---|
| rhigh shift resistors 1 um wide, QD a diode from VCC (run with the KLU solver) | 24 of 30 | -10.5 | 20.4 | -44.2 to +30.9 |
| rppd shift resistors, 2 um RSH, QD a follower from NP | 30 of 30 | -10.6 | 14.5 | -51.9 to +12.0 |

The kit draws resistor mismatch as gauss(1, 1), so each resistor also moves by one sigma on average; this is
one cause of the mean offset. In the same runs the servo's own input offset (servo_offset_mv) was -1.1 mV mean
and 2.1 mV sigma.

## What is left

With mismatch switched on in the cs_driver alone (one seed), its transistors gave -14.0 mV of the -16.3 mV and
its resistors -2.1 mV. The largest term is the Vbe of the shift sink QSH, 2.6 mV sigma per device in this kit
whatever its size, multiplied by the ratio of the shift resistors to the sink's emitter resistor (about 3.6). A
larger emitter resistor has no room at fast_hot, where the unselected drivers' sinks keep only about 0.45 V of
Vce. Four sinks in parallel would average their Vbe to 1.3 mV, but with their collector capacitance the select
node settled to 8 mV at tt (two sinks: 4 mV) against the 10 mV of row select_settling, so they were not kept.
Wider rhigh shift resistors (4 um) cost 9 mV of settling for the same reason.

## Column run after the driver change

Before the latch fix was complete (latch-defined start in place, ideal DAC tail still in), 8 of 30 samples
reached an operating point within the run: swing 112.1 to 128.4 mV, pull-up Vbc 0.129 to 0.168 V, above 0.15 V
in 3 of the 8. The other samples searched for an operating point for more than 15 minutes each; switching off
the self-heating of the latch's master or slave devices alone lets sample 11 converge, so the latches are where
the operating point is lost. Both mismatch rows stay in signoff/pending until every sample has an operating point.

## Runs of the last release

Two runs of `make mismatch` on the circuit of the second release, at slow_hot with 30 fixed seeds:

| Column bench start | samples with a figure | smallest swing | largest pull-up Vbc | samples above 0.15 V |
|---|---|---|---|---|
| slave outputs only | 13 of 30 | 97.6 mV | 0.175 V | 5 |
| also the master outputs from the held word, and every latch's emitter nodes | 17 of 30 | 102.7 mV | 0.175 V | 7 |

Together, 22 of the 30 samples have a figure, and each sample that converged in both runs gave the same figures.
The swing holds in all 22 (at least 97.6 mV against 80 mV). The pull-up Vbc exceeds 0.15 V in 9 of them (0.151 to
0.175 V, sample 11 the worst), so column_pullup_vbc_mismatch is missed wherever it can be measured.

For sample 2, which had no operating point in the first run, an operating-point run converged in 17 s when every
node started from the nominal slow_hot solution, and in 37 to 78 s when only the latch nodes did. In the converged
solutions some slave stages sit at their balance point or in the other state than the one set, so the search
for an operating point wanders between the three solutions of each holding stage. The fuller start in the column
bench recovers some samples and loses others, so it is not yet the cure.

## Next step

Find why the latches lose the operating point under mismatch (a defined start of the master stage as well as the
slave), then run `make mismatch` and bring the rows into the sign-off. For the Vbc row, the select offset must come
down to a few millivolts: one way is a servo per column, or a shift sink whose Vbe does not reach the level, such
as a sink referenced to the replica through a matched pair of larger, repeated devices.
