# drover-rom

drover-rom is a 64-word by 3-bit bipolar read-only memory for the phase-to-amplitude path of a direct digital
frequency synthesizer. It is built from npn13G2 transistors in IHP SG13G2 and runs from one 2.5 V supply
(2.375 to 2.625 V, -40 to 85 C). Six phase bits address a quarter-wave sine magnitude, and each bit is retimed
by a CML master-slave latch, so the output follows the address by one clock. The target is an error-free read of
every address at a 4 GHz clock at every corner.

The memory keeps the one-transistor cell on differential bit lines of the GaAs original (Chen et al., A 6-GHz ROM
suitable for DDFS application in GaAs HBT technology, Chinese Science Bulletin, 2011, Section 1.2). A cell's base
is on its word line and its emitter on the high or the low line of its column, which stores a 1 or a 0. Its
collector is on an array rail one Vbe below VCC, so no cell sees more than about one Vbe.

## Block diagram

```
A5..A3 -- addr_buffer x3 -- nor3 x8 (row decoder) ----- wl_driver x8 -- word lines --+
A2..A0 -- addr_buffer x3 -- nor3 x8 (column decoder) -- cs_driver x8 -- select lines -+
                                                                                      v
         plane x3: rom_cell x64, pullup x16, line_source x16, sense_amp -- latch -- Q2..Q0
CLK ----- clock_buffer --------------------------------------------------------- latch x3
IREF ---- bias (mirrors, references, select servo) -- every source      VCC -- array_rail -- cells
```

A read starts at an address edge. The selected word line rises 300 mV above the others, and the select driver of
the addressed column lifts its six line sources (two per plane) to VBL, where each sinks 0.6 mA. In each plane
the selected cell holds its own line one Vbe below the word line. The pull-up of the other line, whose base sits
delta = 150 mV below the selected word line, carries the whole line current into its data line. The common-base
sense amplifier turns the difference of the two data-line currents into about 220 mV at the latch input, and
the latch samples it at the next rising clock edge. A servo in the bias cell holds a replica select node at VBL,
so the select level tracks supply and temperature while the decoders stay referenced to VCC.

## Results

Figures come from transistor-level simulation in ngspice with the kit's npn13G2 self-heating on, from the
real-number model, and from the phase accumulator's logic benches. Bit plane 0 is drawn (layout/plane0.tcl) and
every read bench reads it extracted (E); the other blocks, and planes 1 and 2 with wire loads raised to plane 0's
extracted ones, are schematics (S). M marks a figure of the model (model/drover_rom.sv in Verilator) and L one of
the logic benches or the OpenROAD flow. The figures are those of the sign-off run of release 1.1.1 (`signoff run
signoff/drover_rom.toml` and `signoff run signoff/plane0.toml`, the commands that `.ci/run` runs; a
clean-clone `.ci/run` gave the same figures). doc/datasheet.rst gives every row with its curves.

Specification rows (E: read with plane 0 extracted, S: schematic only, M: model, L: logic):

| Row | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| read at 4 GHz, bit errors (read_typical, read_4g) | 0 | 0 E | 0 E | 0 E | 0 E |
| read at 5 GHz, bit errors (read_5g) | 0 at tt | 0 E | | | |
| access, worst transition (access) | at most 160 ps | 90.2 ps E | 101.9 ps E | 132.3 ps E | 80.0 ps E |
| sense-input swing, worst read (sense_swing) | at least 80 mV | 116.2 mV E | 127.7 mV E | 117.9 mV E | 96.3 mV E |
| largest npn13G2 Vce over the read, 647 devices (vce_max) | at most 1.5 V | 1.318 V E | 1.390 V E | 1.271 V E | 1.422 V E |
| supply current while reading (supply_current) | at most 50 mA at tt | 45.7 mA E | | | |
| latch offset, 3 sigma of 30 samples (latch_offset) | within 12 mV at tt | -8.6 to 9.0 mV S | | | |
| servo phase margin (servo_phase_margin) | at least 45 deg | 96.6 deg S | 81.4 deg S | 73.9 deg S | 106.0 deg S |
| servo error after a 1 us supply ramp from 0 V (servo_startup) | at most 3 mV | 0.25 mV S | 1.16 mV S | 0.75 mV S | 0.23 mV S |
| model against extracted access, worst transition (model_agreement) | at most 15 ps | 2.6 ps M/E | 2.4 ps M/E | 9.9 ps M/E | 1.2 ps M/E |
| phase accumulator bench failures (logic_bench) | 0 | 0 L | | | |
| outputs unknown after reset (logic_reset) | 0 | 0 L | | | |
| routing violations (logic_route) | 0 | 0 L | | | |
| setup and hold slack, kit's slow corner (logic_setup_slow, logic_hold_slow) | at least 0 ns | setup 0.080 ns, hold 0.124 ns L | | | |
| setup and hold slack, kit's fast corner (logic_setup_fast, logic_hold_fast) | at least 0 ns | setup 0.593 ns, hold 0.081 ns L | | | |
| read at 6 GHz, bit errors (read_6g, stretch) | 0 at tt | 0 E | | | |
| access spread (access_spread, stretch) | at most 20 ps | 14.7 ps E | 21.1 ps E, missed | 35.7 ps E, missed | 13.2 ps E |

vce_max is the largest Vce of the settled read with IREF applied. Rows held with less than 10 % margin: vce_max at
fast_hot (1.422 V, 5 %, on the bias cell's VBS helper xrom.xbias.xqh) and at slow_cold (1.390 V, 7 %, on a select
driver's collector follower QD), servo_startup_vce (at most 1.437 V, 4 %, on the VSH follower QF while the servo
settles after the ramp), and supply_current (45.7 mA, 9 %). The read with ff transistors, bcs passives, 2.625 V and
-40 C gives 1.355 V (vce_max_fast_cold, on QF); there the servo's first stage sat at 1.609 V before each of its
collector paths got a diode (doc/notes/servo-input-vce.md). The worst access at every corner is the first read of the sweep (63 to 0, every address bit
switching) on plane 0, the drawn plane. In the 0.2.0 CI run the read at 4 GHz took 387, 879, 410 and 479 s at tt,
slow_cold, slow_hot and fast_hot.

The model's access is the sum of its stage delays, with a bit-line term t_p = C_bit dV / (I_on - I_off) that
counts the cells on the falling line of each plane. Its parameters come from block runs at the same corner (plane
0 with its decoders, one cell, pull-up and line source, and the decoders into three planes' pin loads), and it is
compared with the whole ROM with plane 0 extracted on eight reads that start with the 63 to 0 step. It holds
model_agreement with 34 % margin at slow_hot (9.9 ps). doc/datasheet.rst lists its stages at every corner, and
doc/notes/model-agreement.md how the slow_hot case was closed.

Project rows, from the block benches (all S except plane_sense_swing and vce_max_fast_cold, which are E):

| Row | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| NOR3 input forward Vbc (nor3_input_vbc) | at most 0.35 V | 0.306 V | 0.330 V | 0.324 V | 0.278 V |
| select node against VBL 60 ps after the edge (select_settling) | at most 10 mV | 0.75 mV | 0.87 mV | 0.54 mV | 1.65 mV |
| unselected select node below VBL (select_unselected_margin) | at least 300 mV | 377 mV | 418 mV | 391 mV | 324 mV |
| start-up surge above the settled current, 2.375 and 2.625 V (servo_startup_surge) | at most 4 mA | 0.89 mA | 1.98 mA | 0.71 mA | 1.48 mA |
| select path peak current during the ramp, 2.375 and 2.625 V (servo_startup_current) | at most 16 mA | 16.61 mA, missed | 17.47 mA, missed | 15.54 mA | 18.20 mA, missed |
| largest npn13G2 Vce of the servo bench with VCC in range, 1 us ramp, 2.375 and 2.625 V (servo_startup_vce) | at most 1.5 V | 1.399 V | 1.437 V | 1.411 V | 1.420 V |
| largest npn13G2 Vce over the read, ff, bcs, 2.625 V, -40 C (vce_max_fast_cold) | at most 1.5 V | | | | 1.355 V E |
| pull-up forward Vbc (pullup_headroom) | at most 0.15 V | 0.077 V | 0.071 V | 0.103 V | 0.080 V |
| drawn plane 0 read by real drivers, sense swing (plane_sense_swing, signoff/plane0.toml) | at least 80 mV | 115.0 mV E | 127.9 mV E | 118.3 mV E | 95.4 mV E |
| column under mismatch, 30 samples at slow_hot: swing and pull-up Vbc (column_sense_swing_mismatch, column_pullup_vbc_mismatch, studies/mismatch.toml, outside CI) | at least 80 mV, at most 0.15 V | | | at least 97.8 mV, at most 0.145 V | |

nor3_input_vbc holds with 6 % margin at slow_cold and select_unselected_margin with 8 % at fast_hot.
servo_startup_current is out of reach: its 16 mA was set when the bench held every column unselected, and with
the real column decoder the settled current alone is 14.8 to 16.7 mA (doc/notes/servo-startup-surge.md and the
three attempt records beside it). The plane bench read plane 0 without a bit error at every corner.

The servo bench drives the bias cell as the ROM does: its replica driver, the column decoder with three address
buffers at a held address, and six line sources on each select line, whose lines pull-ups hold at bit-line level
into three sense amplifiers. The supply ramps from 0 V in 1 us with IREF rising alongside, settles, and steps by
50 mV. servo_startup_vce is the largest Vce of any of its 273 npn13G2 while VCC is within 2.375 to 2.625 V.

VSA sits at VCC - 0.07 V, so that the pull-ups keep their 0.15 V under the select offset of mismatch (doc/notes/pullup-headroom-mismatch.md). The sense pair's forward Vbc rises by
as much; the column bench prints it (column_sense_vbc_max_v) and no row bounds it: 0.326, 0.363, 0.338 and 0.284 V
at tt, slow_cold, slow_hot and fast_hot, and at most 0.403 V under mismatch. The column mismatch rows run outside
CI (`make mismatch`) and were last run on the circuit of 1.1.0: over two runs every one of the 30 samples has a figure and both rows hold, but a single run
still leaves samples without an operating point within the bench's 20 minutes (25 of 30 in time, 29 in all)
(doc/notes/column-operating-point.md), so they are listed in signoff/pending.

Bit plane 0 passes DRC with no error, matches its schematic in LVS and is extracted in the same CI run
(`signoff run signoff/plane0.toml`, SIGNOFF PASS). It measures 87.4 um by 80.6 um:

![Bit plane 0](doc/figures/plane0_layout.png)

Studies outside CI, each with its command and results:
- doc/spectra.rst: DDFS output spectra of the model driven by the phase accumulator (`make spectra`); the 3-bit
  table gives about 35.8 dBc of SFDR, and the model's output equals the ideal table's.
- doc/crossings.rst: every block bench at ten crossings of the supply, temperature and process ranges
  (`make crossings`, run on this circuit), and the read's largest Vce at the four crossings with 2.625 V. No
  npn13G2 exceeds 1.5 V there, settled or in the servo bench's start-up; three rows hold with less than 4 % margin,
  and the column bench has no figure at the fast, cold crossings (listed in signoff/pending).
- doc/data_patterns.rst: plane 0 rewritten with the hardest data patterns and read at slow_hot (`make patterns`),
  run on the circuit of 1.0.0 (VSA at VCC - 0.10 V) and not again.
- doc/notes/pullup-headroom-mismatch.md and doc/notes/column-operating-point.md: the column bench under mismatch
  (`make mismatch`, studies/mismatch.toml) and the select offset of the servo bench under mismatch. Over two runs
  of release 1.1.0 all 30 samples have a figure: swing at least 97.8 mV, pull-up Vbc at most 0.145 V.

Items not met are listed in signoff/pending, which `make check` prints after the sign-off runs.

Four faults are planted by the sign-off, each a patch applied to a copy of the project: a NOR3 load drawn at twice
its length (caught by nor3_input_vbc), a missing via on plane 0's low line sources (caught by LVS), a line-source
resistor drawn with its width and length swapped (caught by model_agreement, since the model follows the
characterised plane 0 while planes 1 and 2 slow down), and the address mirror taken from the sign bit (caught by
logic_bench).

## Getting started

The flow needs these tools on PATH: `signoff` (the project's sign-off, required), ngspice 45, xschem, Magic,
KLayout, Verilator 5, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make and
Python 3 with venv, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a `SIGNOFF PASS` from
`signoff run` is signed off. A run that ends `SIGNOFF OPEN` has every failing item on the pending list.

To set up the Python environment, build every netlist and stimulus, and read the ROM at typical:

    make read

To run the tests and the whole sign-off on every configuration:

    make check

`make blocks` runs the NOR3 and select-driver benches at typical and keeps their output in build/blocks.
`make logic` runs the phase accumulator's Verilator bench and Icarus reset test, and `make flow` takes it through
the kit's stock OpenROAD flow (the flow's own `make lvs` is left out, because it fails as installed). `make
spectra`, `make figures` and `make model-figure` redraw the spectra, the read figures and the model figure of the
datasheet.
`make layout` draws bit plane 0 and redraws its figure, `make extract` extracts it, and `make crossings`,
`make patterns` and `make mismatch` run the studies above.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| A0..A5, A0_N..A5_N | in | CML, high VCC, low VCC - 0.3 V | A5..A3 select the row, A2..A0 the column |
| CLK, CLK_N | in | CML, as the address | Q changes after the rising edge of CLK - CLK_N |
| Q0..Q2, Q0_N..Q2_N | out | CML, at least 250 mV per side | load: one DAC switch pair and 20 fF |
| IREF | in | 100 uA into the pin | bench reference current; apply it with VCC and keep it while VCC is on, since with VCC on and IREF absent no current splits VCC across the stacks and npn13G2 sit above the 1.5 V Vce limit |
| VCC, GND | supply | 2.5 V (2.375 to 2.625 V) | |

The stored word is M(a) = min(7, floor(8 sin(pi (2a + 1) / 256))) for a = 0 to 63, and plane b holds bit b.
The table is computed in drover/table.py, and the three plane netlists are written from it by the build.

## Changes from the GaAs original

| Change | Reason |
|---|---|
| npn13G2 in IHP SG13G2 instead of 1 um GaAs HBT, one +2.5 V supply instead of -4.6 V | the specification |
| Cell collectors on an array rail one Vbe below VCC, not on the top supply | npn13G2 breaks down near 1.6 V, so every cell is held to about one Vbe |
| Every stack replanned for 2.375 V and a 1.5 V collector-emitter limit, with cascodes or diodes above sinks under VCC-referenced nodes | headroom at slow_cold and breakdown at fast_hot |
| NOR3 decoders with one tail each, not collector-dotted gates | dotted gates sink 0.9 mA at some addresses and saturate their inputs |
| Column select drivers with a current switch, a level shift at the follower base and a servo that holds the select node at VBL | the line sources are referenced to ground and the decoders to VCC, and the shift between them changes by 0.6 V over the corners |
| Pull-ups at the cell's size, delta set by a ratio of same-type resistors | the two lines then sit exactly delta apart at every sheet corner |
| Sense amplifier with 150 ohm series inputs, driving the retiming latch directly | the bare common-base pair gives only about 28 mV at its input, and the latch replaces the original's emitter followers and ECL output buffer |
| A clocked two-level CML master-slave latch per bit, its master inputs built from four repeated transistors | retiming inside the ROM, and matching (each instance is one mismatch draw) |
| HBT mirror bias from a bench reference current | the specification |
| A 3-bit quarter-sine table computed in Python | the synthesizer that the ROM serves |

## Repository

| Folder | Holds |
|---|---|
| cells/ | xschem leaf schematics, one block each |
| layout/ | the Magic script that draws bit plane 0, its KLayout device generator and the figure script |
| spice/ | the hand-written levels above them: row_decoder, column_decoder, rom |
| benches/ | ngspice benches |
| model/ | the real-number SystemVerilog model of the ROM and its read replay |
| logic/ | the phase accumulator, its testbenches, and the script and settings of its OpenROAD flow |
| drover/ | Python: the sine table, the plane, stimulus and model-table writers, the read measurements, the model bench, the logic benches, the spectra and the figures |
| signoff/ | the sign-off configurations (drover_rom and plane0), the locked limits and the pending list |
| studies/ | configurations and scripts of the runs outside CI: crossings, data patterns, mismatch |
| tests/ | measurement, table, pattern, model, logic and figure tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review, the crossing, data-pattern and spectra studies, doc/notes with one note per design failure met (cause and fix), and doc/figures |

Generated files (cell netlists, plane netlists, the plane 0 GDS and its extraction, stimuli, saved-node lists, the
model's table) are written under build/ by make and never committed. The committed figures are generated:
doc/figures/plane0_layout.png by `make layout` (layout/figure.py), read_waveforms_*.png and
access_by_transition.png by `make figures` (drover/figures.py), model_access.png by `make model-figure`
(drover/model_figure.py) and spectra.png by `make spectra` (drover/spectra.py).
