# Start-up surge through the line sources (surge fixed; the 16 mA row out of reach)

The select servo holds the replica select node SREP at VBL through VSH, the shift-current bias of every cs_driver.
While the supply ramps from 0 V the replica stays below VBL, because at low VCC even a driver without shift current
cannot reach VBL. The servo therefore drives VSH down to about 0.3 V. Once VCC passes about 1.9 V the replica
overtakes VBL, but the servo output slews at only about 3.5 V/us through its 5 pF Miller capacitor. At the end of the
ramp VSH was still 0.7 V against 0.95 V needed, every select node had risen with VCC to about 1.2 V, and all 48
line sources conducted. The servo bench showed a peak of 37.3 to 89.4 mA.

## Start-up clamp

A clamp on VSH now holds the replica select node below about VBL + 80 mV while the servo catches up. It senses SREP
itself, so its limit follows VCC and 2 Vbe exactly as the shift does, at every corner. The unselected select
nodes stay about 0.3 V below the replica, so their line sources remain off. The clamp is placed in cells/bias.sch:

| devices | function |
| --- | --- |
| QK1, QK2, RTK | comparator of SREP against KR with a 10 uA tail, QK1 collector on the idle side below QDB, QK2 below QDK |
| RKA, RKB | divider from VBS to VBL that puts KR 80 mV above VBL at tt (71 to 88 mV over the corners) |
| RKC, QKF | comparator load K and the follower from K onto VSH, which shares RFC with QF |
| QKC, RKE | catch from IREF that holds K 0.11 to 0.23 V below the servo output O |
| CK, RZK | 1 pF with a 15 k zero, for 47 to 97 degrees of phase margin in the clamp loop |

In normal operation the comparator is off and QKF carries at most 0.4 uA (slow_hot), so the servo's phase margin
and error are unchanged. The catch matters during the ramp. It keeps VSH at about 0.7 V, just below the turn-on of
the shift sinks, so K needs to rise only about 0.1 V when SREP reaches KR. Without it K starts more than 1 V below
VCC and the clamp acts too late. The threshold is 80 mV rather than 100 mV because each 0.1 V above VBL adds about
0.4 mA to each of the selected column's six line sources. The clamp raises the supply current by 10 to 21 uA
(14 uA at tt).

## Results

The servo bench drives the eight cs_drivers from the column decoder and three address buffers, with column 5
selected. The supply figures cover the bias cell, the nine cs_drivers and the 48 line sources. The bench subtracts
the current of the address buffers, their pins and the NOR3 gates. The rows servo_startup_current and
servo_startup_surge run at both ends of the supply range at every corner. Figures from
`signoff sim signoff/drover_rom.toml servo --corner CORNER`, with the present cs_driver (shift resistors in rppd,
QD a follower from NP):

| case | phase margin (deg) | final error (mV) | peak supply (mA) | settled supply (mA) | surge (mA) |
| --- | --- | --- | --- | --- | --- |
| tt, 2.375 V | 91.0 | 0.05 | 18.00 | 16.10 | 1.90 |
| tt, 2.5 V | 99.1 | 0.18 | 17.89 | 16.36 | 1.53 |
| tt, 2.625 V | 105.2 | 0.27 | 17.87 | 16.65 | 1.23 |
| slow_cold, 2.375 V | 83.6 | 0.75 | 18.26 | 15.81 | 2.45 |
| slow_cold, 2.625 V | 100.2 | 0.78 | 18.19 | 16.25 | 1.95 |
| slow_hot, 2.375 V | 75.5 | 0.94 | 16.97 | 15.25 | 1.72 |
| slow_hot, 2.625 V | 94.2 | 0.39 | 16.96 | 15.87 | 1.09 |
| fast_hot, 2.375 V | 104.5 | 0.08 | 17.73 | 16.63 | 1.10 |
| fast_hot, 2.625 V | 110.6 | 0.23 | 17.68 | 17.39 | 0.29 |

These runs were made before the select driver's load resistor RL was lengthened from 2.31 to 2.40 um. The CI run
of this release, with the longer RL, gives a peak of 16.85 to 18.18 mA and a surge of 0.23 to 2.43 mA over the
same eight cases of the four corners. At the crossings of doc/crossings.rst the surge reaches 3.34 mA (fast
passives and slow transistors at -40 C, 2.375 V).

## Why the 16 mA limit is still missed

The row was set at 16 mA when the bench held every column unselected, to keep the whole ROM under 50 mA while it
starts. The surge itself is now gated by servo_startup_surge (at most 4 mA above the settled current, since the
whole ROM draws 45.8 mA at tt). servo_startup_current stays at 16 mA, marked out of reach with the three attempts
below, and is listed in signoff/pending with its best figure, 16.85 mA at slow_hot.

With a real decoder one column is always selected, and its six line sources draw 0.6 mA each in normal operation.
The settled current is therefore 15.3 to 17.4 mA, at or near the limit before any surge. The earlier bench held
every column unselected and settled at 12.2 mA at tt. The clamp keeps the peak 0.3 to 2.5 mA above the settled
current (servo_surge_ma). To meet the row as written, the bench would need no selected column, or the limit would
need to allow for the selected column.

## Attempts

Each attempt has its own record: servo-startup-attempt-1.md (comparator clamp with a VBS floor, 21.0 to 27.7 mA),
servo-startup-attempt-2.md (a catch from IREF, 17.2 to 18.5 mA) and servo-startup-attempt-3.md (RKE and an 80 mV
threshold, the present circuit, 16.85 to 18.18 mA).
