# Pull-up headroom and sense swing under mismatch (met in 1.1.0, run outside CI)

The column bench reads plane 1's column pair through the real bias cell, decoders, drivers, array rail, sense
amplifiers and latches, so every block carries its own mismatch. Its mismatch rows (sense-input swing at least
80 mV, pull-up forward Vbc at most 0.15 V, 30 fixed-seed samples at slow_hot) are in studies/mismatch.toml and run
by `make mismatch`, outside CI, because a few samples take more than ten minutes to find their operating point.

## Cause: the select offset

The servo holds only the replica select node at VBL, so each select driver's own offset reaches its line sources.
The line source has only 0.12 V across its emitter resistor (the stack at slow_cold allows no more), so 10 mV
of select offset moves the line current by about 7 %, and the line current sets both the swing and the drop of
the conducting data line below VPU. In sample 11 of the last release the selected column's select node sat
37 mV above VBL, its line sources drew 36 % more current, and the pull-up Vbc reached 0.175 V.

The servo bench prints servo_select_offset_mv, the selected column's select node against VBL:
`signoff sim signoff/drover_rom.toml servo --corner slow_hot --samples 30`.

| cs_driver | samples with a figure | mean (mV) | sigma (mV) | range (mV) |
|---|---|---|---|---|
| rhigh shift resistors 1 um wide, QD a diode from VCC (run with the KLU solver) | 24 of 30 | -10.5 | 20.4 | -44.2 to +30.9 |
| rppd shift resistors, 2 um RSH, QD a follower from NP | 30 of 30 | -10.6 | 14.5 | -51.9 to +12.0 |

With mismatch switched on in the cs_driver alone (one seed), its transistors gave -14.0 mV of the -16.3 mV and
its resistors -2.1 mV. The largest term is the Vbe of the shift sink QSH, 2.6 mV sigma per device in this kit
whatever its size, multiplied by the ratio of the shift resistors to the sink's degeneration (about 3.6 at
slow_hot); the replica's own sink adds the same term to every column.

## Attempts

1. Second release: shift resistors in rppd instead of 1 um rhigh, QD a follower from NP. Sigma of the select
   offset from 20.4 to 14.5 mV (table above). Pull-up Vbc still up to 0.199 V in the first column run.
2. This release: four repeated shift sinks (QSHa to QSHd, each with an 8 k emitter resistor) to halve the
   sink's Vbe term. The collector capacitance of four sinks on node X slowed the select edge: select_settling
   11.1 mV at fast_hot and 27.4 mV at slow_cold against 10 mV (1.65 and 0.87 mV with one sink), and the column
   step of the column bench 134.8 ps against 105.8 ps at slow_hot. Withdrawn. A larger degeneration has no room
   at fast_hot (the unselected sinks keep about 0.45 V of Vce), and a replica made of several full drivers
   would cost about 4 mA of the 4.2 mA left below 50 mA.
3. This release, the fix: VSA raised from VCC - 0.10 V to VCC - 0.07 V (bias cell, RA 233 ohm and RF 267 ohm,
   so VREF stays at VCC - 0.15 V). The data lines sit 30 mV higher, so the pull-ups gain 30 mV of headroom at
   every corner; the sense pair's forward Vbc grows by the same 30 mV.

## Runs

Column bench at slow_hot, nominal (`signoff sim signoff/drover_rom.toml column --corner slow_hot`):

| VSA | pull-up Vbc | sense pair Vbc | swing | row step | column step |
|---|---|---|---|---|---|
| VCC - 0.10 V | 0.135 V | 0.307 V | 120.9 mV | 91.1 ps | 105.8 ps |
| VCC - 0.07 V | 0.103 V | 0.338 V | 120.6 mV | 91.2 ps | 106.0 ps |

Under mismatch, 30 fixed seeds at slow_hot, over the two runs of doc/notes/column-operating-point.md (every
sample has a figure in at least one of them):

| VSA | pull-up Vbc, largest | samples above 0.15 V | swing, smallest | sense pair Vbc, largest |
|---|---|---|---|---|
| VCC - 0.10 V (release 1.0.0, this bench) | 0.175 V (sample 11) | 8 | 97.6 mV (sample 9) | 0.373 V |
| VCC - 0.07 V (release 1.1.0) | 0.145 V (sample 11) | 0 | 97.8 mV (sample 9) | 0.403 V (sample 11) |

Under mismatch with VSA at VCC - 0.07 V the column step ran 97.8 to 134.8 ps and the row step 88.5 to 99.9 ps at
slow_hot (105.8 and 91.1 ps nominal).

The sense pair's forward Vbc is printed by the column bench (column_sense_vbc_max_v) and bounded by no row: at
0.34 to 0.40 V the base-collector junction of an npn13G2 carries no current that matters, and the column steps
did not move. The pull-up row keeps its 0.15 V.
