# Changelog

## 1.1.2

Documents and one measurement fix; no circuit, bench deck or row changed, so every figure of the README and the
datasheet is still that of the sign-off run of 1.1.1. The clean-clone `.ci/run` of this release gave drover_rom
SIGNOFF OPEN with only servo_startup_current open (spec 25 of 26, faults 3 of 3) and plane0 SIGNOFF PASS.

Changed in the documents:
- Ports tables of the README and the datasheet, and the datasheet's operating conditions: IREF is applied with
  VCC and kept while VCC is on. With VCC on and IREF absent nothing splits VCC across the stacks: the servo bench
  with IREF held at 0 at tt (`signoff sim signoff/drover_rom.toml servo --corner tt --at iref=0`, Vce by
  `drover.startup servo --dir RUN`) puts 2.04 to 2.14 V on the servo's input pair across the supply range.
- The vce_max figures are said once in each document to be of the settled read with IREF applied.
- doc/design_review.rst adds the review of release 1.1.0 (LR-1 to LR-14), of the plan revised after it (RV-1 to
  RV-5) and of the power-down mode not adopted (PD-1 to PD-5), each with its fix or the reason there is none, what
  covers it and its status. The open read margins are given from `drover.read read4g --margins` on read4g runs of
  this circuit at the four corners: select node up to 10.4 mV below VBL (slow_hot), select settling 29.0 mV at
  slow_hot, forward Vbc up to 0.612 V (slow_cold, select follower), current-source Vce down to 0.206 V
  (slow_cold, latch tail), δ down to 111.6 mV (fast_hot), output swing at least 270.2 mV per side. No row gates
  them yet.
- doc/notes/column-operating-point.md says what was run where it said that work was done by hand.

Fixed in the measurement:
- The read's clock edges are the rising edges of CLK - CLK_N only, as their docstring said; a crossing in either
  direction was taken before. The read's figures do not move (each window is half a period wide about a rising
  edge); tests/test_measure.py swaps CLK and CLK_N and expects no edge.

Pending, unchanged from 1.1.1: servo_startup_current (out of reach, 15.54 to 18.20 mA against 16 mA), the column
rows under mismatch (outside CI, last run on 1.1.0's circuit), the column bench at the two fast, cold crossings,
and planes 1 and 2 and the retiming latches not drawn.

## 1.1.1

The select servo's first stage held below the 1.5 V Vce limit of the specification, settled at every crossing of
the supply and temperature ranges and in start-up from a 1 us supply ramp. Figures are from the sign-off run of
this release (`signoff run signoff/drover_rom.toml`, SIGNOFF OPEN with only servo_startup_current open, faults 3 of 3 caught;
`signoff run signoff/plane0.toml`, SIGNOFF PASS), the commands that `.ci/run` runs; a clean-clone `.ci/run` passed
in 19 minutes with the same figures.
E marks a figure read with plane 0 extracted, S a schematic-only one.

Fixed in the circuit:
- The servo's first stage hung its collectors from VCC through its 160 k loads while its tails sit one Vbe below
  the ground-referenced VBL, so its Vce followed VCC: 1.609 V on QR3 in the read with ff transistors, bcs
  passives, 2.625 V and -40 C, and 1.686 V on QB during start-up at slow_cold. A diode-connected npn13G2 now sits in
  each collector path (QDA, QDB, QDR), the start-up clamp's QK1 hangs below QDB and QK2 below a diode of its own
  (QDK), and each diode has 1 M across it (RDA to RDK) so that its emitter node keeps a DC path while its side is
  off (doc/notes/servo-input-vce.md).

Changed in the benches and the configuration:
- The servo bench loads its select lines with line sources on lines held at bit-line level by pull-ups into sense
  amplifiers (benches/column_load.spice) instead of collectors on VCC, IREF rises with the supply, and a post step
  (drover/startup.py, with unit tests) prints the largest Vce of every npn13G2 while VCC is within its range.
- New project rows: servo_startup_vce (at most 1.5 V at both supply ends of every corner) and vce_max_fast_cold
  (read4g's vce_max with ff transistors, bcs passives, 2.625 V and -40 C). Both missed on the circuit of 1.1.0.
- The spice options set gmin to 1e-10 S, and the column bench starts with the default solver before KLU: with the
  new level-shift nodes some operating points failed at the default gmin, and the KLU start at slow_cold.
- The crossings study adds typical transistors at -40 C and 2.625 V and at 85 C and 2.375 V.
- Landed since 1.1.0 without an entry: `drover.read --margins` prints the read's select level and settling, line
  currents, delta, forward Vbc, current-source Vce and output swing; no row gates them yet.

Met (1.1.0 in brackets where it moved):
- servo_startup_vce 1.399, 1.437, 1.411 and 1.420 V (tt, slow_cold, slow_hot, fast_hot, S; 1.512 and 1.730 V at
  tt and slow_cold before the fix, on the new bench). vce_max_fast_cold 1.355 V (E; 1.609 V).
- vce_max of the settled read with IREF applied unchanged: 1.318, 1.390, 1.271 and 1.422 V (E), 647 devices.
- servo_phase_margin 96.6, 81.4, 73.9 and 106.0 deg (99.2, 83.6, 75.5, 110.6); servo_startup at most 1.16 mV;
  servo_startup_surge at most 1.98 mA (2.43 mA); latch_offset -8.6 to 9.0 mV (-8.2 to 8.1; the offset bench's
  netlist holds eight more mismatched devices, so its seeds draw new samples); access at slow_cold 101.9 ps
  (101.7); model_agreement at slow_cold 2.4 ps (2.5). Every other row as in 1.1.0.
- At the ten crossings (doc/crossings.rst) no npn13G2 exceeds 1.5 V: at most 1.446 V in the servo bench and
  1.438 V in the read at the 2.625 V crossings, both on the VSH follower QF.

Pending (signoff/pending):
- servo_startup_current: out of reach after three recorded attempts; on the new bench it is met at slow_hot
  (15.54 mA) and missed elsewhere, up to 18.20 mA at fast_hot (16.85 to 18.18 mA on the old bench).
- crossings: the column bench has no figure at the two fast, cold crossings; the column rows under mismatch and
  the data patterns were not run again; planes 1 and 2 and the retiming latch are not drawn.
- Stretch, printed only: access_spread 21.1 ps at slow_cold and 35.7 ps at slow_hot against 20 ps.

## 1.1.0

The column under mismatch: the pull-ups keep their headroom under the select offset of mismatch, and the column
bench finds the operating point of samples that had none. Figures are from the sign-off run of this release
(`signoff run signoff/drover_rom.toml`, SIGNOFF OPEN with only servo_startup_current open, faults 3 of 3 caught;
`signoff run signoff/plane0.toml`, SIGNOFF PASS), the commands that `.ci/run` runs. E marks a figure read with
plane 0 extracted, S a schematic-only one, M the model and L the logic.

Changed in the circuit:
- VSA from VCC - 0.10 V to VCC - 0.07 V (bias cell: RA 233 ohm and RF 267 ohm, so VREF stays at VCC - 0.15 V).
  The data lines sit 30 mV higher, so the pull-ups gain 30 mV of headroom at every corner; the sense pair's
  forward Vbc rises by as much (doc/notes/pullup-headroom-mismatch.md). Four repeated shift sinks in the select
  driver were tried first and withdrawn: select_settling 27.4 mV at slow_cold against 10 mV.

Changed in the benches:
- The column bench is a command bench (drover/column_bench.py) that runs benches/column.sp unchanged from a start
  run without self-heating: a .nodeset of every node and of every thermal node at the device's power times its
  thermal resistance. Without it, the first Newton iteration meets a NaN in the self-heating limiter at any
  corner but 27 C, and 8 to 17 of 30 mismatch samples found no operating point
  (doc/notes/column-operating-point.md). The nominal slow_hot run takes 61 s instead of 117 s and gives the same
  figures. It also prints the sense pair's forward Vbc (column_sense_vbc_max_v), which no row bounds.

Met:
- Every row of 1.0.0 still holds. Moved by the VSA change: access 90.2, 101.7, 132.3 and 80.0 ps (tt, slow_cold,
  slow_hot, fast_hot; access, E); sense_swing at least 96.3 mV (fast_hot, E); supply_current 45.7 mA (E);
  model_agreement 2.6, 2.5, 9.9 and 1.2 ps (M/E); pullup_headroom 0.077, 0.071, 0.103 and 0.080 V (S, was 0.107,
  0.103, 0.135 and 0.107 V); plane_sense_swing 115.0, 127.9, 118.3 and 95.4 mV (E).
- The column rows under mismatch, 30 fixed seeds at slow_hot (studies/mismatch.toml, outside CI): over two runs
  every sample has a figure; the swing is at least 97.8 mV against 80 mV (sample 9) and the pull-up Vbc at most
  0.145 V against 0.15 V (sample 11; 0.175 V with the old VSA, above 0.15 V in 8 samples).
- The sense pair's forward Vbc: 0.326, 0.363, 0.338 and 0.284 V nominal, at most 0.403 V under mismatch (printed).

Pending (signoff/pending):
- servo_startup_current: 16.85 to 18.18 mA against the project's 16 mA, out of reach after three recorded attempts.
- The column rows under mismatch stay outside CI: `make mismatch` alone on the machine gave 25 of 30 samples
  within the bench's 20 minutes (29 in all); sample 1, whose start fails with both solvers, has figures only from
  an earlier run whose start shunted every node by 1 Tohm.
- The crossings are a recorded study, not sign-off corners. The crossings and the data patterns were run on the
  circuit of 1.0.0 and not again.
- Stretch, printed only: access_spread is 20.9 ps at slow_cold and 35.7 ps at slow_hot against 20 ps.

## 1.0.0

Last release: the real-number model of the ROM checked against the extracted transistors, the synthesizer's phase
accumulator signed off through the kit's stock OpenROAD flow, DDFS spectra, and the datasheet (doc/datasheet.rst).
The circuit is that of 0.2.0, so its transistor figures stand as that release's CI run gave them; `make figures`
read the ROM at 4 GHz again at the four corners and gave the same figures. E marks a figure read with plane 0
extracted, S a schematic-only one, M the model and L the logic.

Met:
- Model against the whole ROM with plane 0 extracted on the worst transition (63 to 0, plane 0): 2.5 ps (tt),
  2.5 ps (slow_cold), 10.1 ps (slow_hot) and 1.2 ps (fast_hot) against 15 ps (model_agreement, M/E), from
  `make model-figure` (the model bench at each corner). The model's access is the sum of its stage delays with a
  row- and data-dependent bit-line term, and every parameter comes from block runs at the same corner.
- The phase accumulator's Verilator bench around the model: no failure over 11 frequency control words
  (logic_bench, L, `make logic`). Its Icarus reset test: no unknown output after reset (logic_reset, L).
- The stock OpenROAD flow at 1 ns with the kit's slow and fast corners and a 5 % derate (`make flow`):
  no routing violation, setup and hold slack 0.080 and 0.124 ns at the slow corner and 0.593 and 0.081 ns at the
  fast one (logic_route, logic_setup_slow, logic_hold_slow, logic_setup_fast, logic_hold_fast, L). The accumulator
  is pipelined at one gate per stage, with 16 word clocks of latency, because a plain adder loop missed setup at
  the slow corner by 1.36 ns.
- DDFS spectra from the model driven by the accumulator: about 35.8 dBc of SFDR for F = 1, 18, 37 and 127, equal
  to the ideal 3-bit table sample for sample (doc/spectra.rst, `make spectra`).
- Every 0.2.0 row still holds (read_4g, read_5g, access, sense_swing, vce_max, supply_current, latch_offset, the
  servo rows and the block rows), with the figures of the README and the datasheet.
- Two more planted faults caught: a line-source resistor drawn with its width and length swapped
  (model_agreement, 28.3 ps at tt with the fault) and the address mirror taken from the sign bit (logic_bench).

Pending (signoff/pending):
- servo_startup_current: 16.85 to 18.18 mA against the project's 16 mA, out of reach after three recorded attempts.
- The column rows under mismatch at slow_hot (`make mismatch`, outside CI): 22 of 30 samples now have an
  operating point over two runs, after the column bench started its master stages from defined levels too. The
  swing holds (at least 97.6 mV), and the pull-up Vbc reaches 0.175 V against 0.15 V in 9 of them, from the
  select driver's offset. The rest of the samples still lose their operating point in the latches.
- The crossings are a recorded study, not sign-off corners.
- Stretch, printed only: access_spread is 20.8 ps at slow_cold and 35.6 ps at slow_hot against 20 ps.

## 0.2.0

Second release: every sign-off corner read, the start-up surge fixed, and bit plane 0 drawn in Magic and read
extracted inside the whole ROM. Figures are from the CI run of this release (`.ci/run`, which calls `make check`
and so `signoff run` on signoff/drover_rom.toml and signoff/plane0.toml; 17 to 25 minutes on a clean clone). E marks a
figure read with plane 0 extracted, S a schematic-only figure.

Met:
- Read at 4 GHz with no bit error at tt, slow_cold, slow_hot and now fast_hot, with plane 0 extracted (read_4g,
  read_typical, E), and at 5 GHz at tt (read_5g, E). The 6 GHz stretch read has no error at tt.
- Access 90.3 ps (tt), 101.7 ps (slow_cold), 132.1 ps (slow_hot) and 80.1 ps (fast_hot) against 160 ps (access, E).
  The worst read is the 63 to 0 step on plane 0 at every corner.
- Sense-input swing at least 96.3 mV, at fast_hot (sense_swing, E).
- Largest npn13G2 Vce 1.422 V at fast_hot over 643 devices (vce_max, E), with 5 % margin.
- Supply current 45.7 mA at tt (supply_current, E), with 9 % margin.
- Latch offset -8.2 to 8.1 mV, 3 sigma of 30 samples at tt, the latch now biased from the bias cell (latch_offset, S).
- Servo phase margin 75.5 to 110.6 deg and final error at most 0.95 mV after a supply ramp (the locked rows
  servo_phase_margin and servo_startup, S), with the drivers fed from the real column decoder.
- Start-up surge at most 2.43 mA above the settled current at both supply ends of every corner (servo_startup_surge,
  S), from a clamp on the servo output that tracks VCC and 2 Vbe; it was 37 to 89 mA.
- Bit plane 0 drawn by layout/plane0.tcl: DRC clean, LVS match, extracted, and read by real drivers with a sense
  swing of at least 95.3 mV and no bit error at every corner (signoff/plane0.toml, SIGNOFF PASS).
- The block rows at every corner: NOR3 input Vbc, select settling and margin, pull-up headroom.
- Two planted faults caught: a NOR3 load drawn at twice its length (nor3_input_vbc) and a missing via on the low
  line sources of plane 0 (lvs).

Changed in the circuit: emitter ballast on the array rail's followers; the select driver's follower collector fed
from NP instead of a diode across the supply (it was saturated at the slow corners), its shift resistors in rppd
for matching, and its load resistor lengthened for margin at the crossings; every latch starts from a defined
state in the benches.

Recorded outside CI: the crossings of the specification's ranges (doc/crossings.rst, `make crossings`), the data
patterns read at slow_hot (doc/data_patterns.rst, `make patterns`), and the select offset under mismatch
(doc/notes/pullup-headroom-mismatch.md).

Pending (signoff/pending):
- servo_startup_current: 16.85 to 18.18 mA against the project's 16 mA, out of reach after three recorded attempts,
  since the selected column's line sources alone bring the settled current to 15.3 to 17.4 mA.
- The column rows under mismatch at slow_hot (studies/mismatch.toml): most samples find no operating point in the
  latches yet; the pull-up Vbc reached 0.168 V against 0.15 V in the samples that did.
- The crossings are not sign-off corners; select_unselected_margin was mended there.
- Not built yet: the real-number model and its comparison, the phase accumulator with its flow, the datasheet,
  and the planted faults of the model and the logic.
- Stretch, printed only: access_spread is 20.8 ps at slow_cold and 35.6 ps at slow_hot against 20 ps.

## 0.1.0

First release: the whole 64x3-bit ROM as first-cut transistors (xschem leaf cells with SPICE levels above
them), reading every address at typical. Figures are from the schematic with estimated wire loads, from the
CI run of this release (`.ci/run`, which calls `make check` and `signoff run signoff/drover_rom.toml`).

Met on the schematic:
- Read at 4 GHz with no bit error at tt, slow_cold and slow_hot (read_typical, read_4g), and at 5 GHz at tt
  (read_5g). The 6 GHz stretch read also has no error at tt.
- Access 84.2 ps at tt, 94.3 ps at slow_cold and 126.7 ps at slow_hot, against 160 ps (access).
- Sense-input swing at least 116.7 mV, measured between the sense amplifier's input ports (sense_swing).
- Largest npn13G2 collector-emitter voltage 1.315 V over 636 devices, bias included (vce_max).
- Supply current 45.8 mA at tt (supply_current).
- Latch offset within -6.6 to 7.4 mV, 3 sigma of 30 samples at tt (latch_offset).
- The project's block rows at every corner: NOR3 input Vbc, select settling and margin, servo phase margin and
  start-up error, and pull-up headroom.

Pending (signoff/pending):
- fast_hot: the whole ROM finds no operating point, so read_4g, access, sense_swing and vce_max have no
  figure there.
- The select servo's start-up surge: 37.3 to 89.4 mA through the line sources while the supply ramps, against
  the project's 16 mA (servo_startup_current).
- Not built yet: the real-number model and its comparison, the phase accumulator logic and its flow, the
  layout of plane 0 and every read on its extracted netlist, the datasheet, the crossing runs and the four
  planted faults.
