# Servo input stage above the 1.5 V Vce limit (fixed)

The first stage of the select servo in the bias cell (input pair QA1 to QA4 against QB1 to QB4, replica half QR3a
to QR3d) hung its collectors from VCC through its 160 k rhigh loads R1A, R1B and R1R, while its tails ST and STR sit
one Vbe below VBL, which is referenced to ground (0.25 to 0.35 V). The Vce of each input device was VCC less its
load drop less its tail level, so it followed VCC one for one. Whenever one side carried less than its standing
current, as in the servo's slew after power-up, its load drop shrank and its Vce rose toward VCC less the tail. The
start-up clamp device QK1, whose collector sat on S1B, had the same fault.

## What showed it

| Run (circuit of release 1.1.0) | Largest Vce | Device |
| --- | --- | --- |
| read4g, ff, bcs, 2.625 V, -40 C | 1.609 V | xrom.xbias.xqr3a to xqr3d (QA 1.597 V, QB 1.586 V, QK1 1.551 V) |
| servo bench, slow_cold, 2.375 V, 1 us ramp | 1.686 V at 1139 ns | xbias.xqb1 to xqb4 |
| servo bench, slow_cold, 2.625 V | 1.730 V | xbias.xqb1 to xqb4 |
| servo bench, tt, 2.625 V | 1.512 V | xbias.xqa1 to xqa4 |

The read figure is `signoff sim signoff/drover_rom.toml read4g --corner fast_hot --at temp=-40`, the servo figures
`signoff sim signoff/drover_rom.toml servo --corner CORNER` with the bench below. At slow_cold and 2.375 V, QB1 to
QB4 stayed above 1.5 V from 996 to 1181 ns (VCC reaches 2.375 V at 1000 ns) while the servo was still slewing, with
S1B between 1.65 and 2.0 V.

The read measured vce_max only at the four sign-off corners, none of which pairs 2.625 V with -40 C, and the servo
bench printed no Vce. Its 48 line sources also had their collectors on VCC, where they sat at 2.3 to 2.6 V, so a
Vce figure of that bench would have shown its own loads first.

## Benches

- The servo bench loads each select line with six line sources on lines held at bit-line level by pull-ups into
  three sense amplifiers (benches/column_load.spice), and IREF rises with the supply over the same 1 us ramp. Its
  post step (drover/startup.py) takes the largest Vce of every npn13G2 of the simulated deck over the samples where
  VCC is within 2.375 to 2.625 V, which covers the end of the ramp, the settled supply and a 50 mV step that stays
  within the range. The project row servo_startup_vce holds it to 1.5 V at both supply ends of every corner.
- The project row vce_max_fast_cold takes read4g's vce_max at the fast_hot corner run at -40 C, which is ff
  transistors with bcs passives at 2.625 V.

Both rows missed on the circuit of 1.1.0 (1.609 V, and 1.730 V at slow_cold and 2.625 V).

## Attempt 1: a diode in each collector path

A diode-connected npn13G2 (QDA, QDB, QDR, Nx = 1) sits between each load and its side's collectors, and QK1's
collector moved below QDB. The load nodes S1A, S1B and S1R keep their levels, so the second stage, the replica and
the loop see what they saw before, and each input device loses one Vbe of Vce. A diode holds its drop down to a
small fraction of its current (18 mV less at half current), which a resistor shift does not: a 24 k resistor gives
0.12 V at the standing 5 uA and nearly nothing in the slew that showed the fault.

The servo bench at the four corners and ten crossings then showed the start-up clamp's QK2 at 1.513 V (slow HBT
with fast passives, -40 C, 2.625 V, at 937 ns of the ramp), because its collector node K rides near IREF - Vbe while
QK2 is off.

## Attempt 2: QK2 below a diode as well

QDK sits between K and QK2's collector. The largest Vce of the servo bench is then 1.444 V over every corner and
crossing, on the VSH follower QF, not on the first stage. QB's Vce is smallest at slow_hot and 2.375 V: 0.22 V
with 0.39 V of forward Vbc, because QK1's idle current shares R1B.

Shortening R1B to 140 k raised that to 0.36 V, but the whole ROM then had no operating point at ff transistors
with wcs passives, 2.625 V and 85 C (gmin stepping, source stepping and the transient operating point all failed,
also with rshunt 1e12 and with 40 gmin and source steps). R1B went back to 160 k, which converges there.

## Attempt 3: a DC path across each diode, and a larger gmin

With the diodes alone the sign-off run lost two operating points at tt: the model bench's whole-ROM deck (gmin and
source stepping failed, then the transient operating point on xrom.xbias.xqr2) and the column bench's start run
with the KLU solver. The circuit of 1.1.0 converged in both decks. The emitter nodes of the diodes (C1A, C1B, C1R,
KD) have no DC path but through junctions while their side is off, which the stepping passes through. A 1 M rhigh
across each diode (RDA, RDB, RDR, RDK) gives each node that path, and both decks converged; 520 k converged in the
model deck but not in the column start. In normal operation each resistor takes about 0.7 uA of its side's 5 uA and
the diode's drop falls by about 4 mV.

The next sign-off run then lost one latch-offset sample (tt, sample 3) with the same failure. The operating point
alone of every deck of that run (read4g at the five read corners, the model bench's four decks at each corner, the
column start with KLU, the 30 offset samples, the servo and plane benches, 71 decks) was run again with solver
settings: rshunt 1e11, 1e12 or 1e13 lost the column start at tt, the default gmin lost the offset sample, and gmin
1e-10 S converged in all 71. The same check without RDA to RDK and with gmin 1e-10 lost four decks, so both stay.
gmin is a conductance in parallel with every junction, 0.1 nA at 1 V, which no figure resolves; the column bench
had already used it for its own run. The configuration's spice options now set it for every bench.

The same check over the crossings study's decks (column start, servo, offset and plane benches at the ten
crossing corners, and read4g at the four 2.625 V crossings) converged in all but three column starts with KLU
(fast HBT with slow passives at 85 C, slow HBT with fast passives at 85 C, and typical at -40 C and 2.625 V),
whose second solver then finds the point.

## Results
Sign-off run of release 1.1.1 (`signoff run signoff/drover_rom.toml`), S from the servo bench and E from the read
with plane 0 extracted:

| Row | tt | slow_cold | slow_hot | fast_hot |
| --- | --- | --- | --- | --- |
| servo_startup_vce, worse of 2.375 and 2.625 V | 1.399 V (QF) | 1.437 V (QF) | 1.411 V (QF) | 1.420 V (QH) |
| vce_max_fast_cold (fast_hot at -40 C) | | | | 1.355 V E (QF) |
| vce_max (settled read) | 1.318 V E | 1.390 V E | 1.271 V E | 1.422 V E |
| servo_phase_margin | 96.6 deg | 81.4 deg | 73.9 deg | 106.0 deg |
| servo_startup | 0.25 mV | 1.16 mV | 0.75 mV | 0.23 mV |

At the ten crossings of doc/crossings.rst the servo bench gives at most 1.446 V and the read at the 2.625 V
crossings at most 1.438 V, both on the VSH follower QF. The first stage itself now sits between 0.22 V (QB, slow_hot,
2.375 V, with 0.39 V of forward Vbc) and 0.82 V (QR3, ff, -40 C, 2.625 V), from the servo bench before RDA to RDK
were added. The devices nearest the limit, QF, the VBS helper QH and the select drivers' QD, are outside the first
stage and hold with 4 to 7 % margin.
