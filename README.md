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

Figures are from transistor-level schematics in ngspice, with the wire loads of the floorplan. None is from an
extracted layout yet. They come from the run `signoff run signoff/drover_rom.toml` of this release (CI), and the
read times are those of that run, with eight simulations side by side.

Specification rows (S: schematic, n/m: not measured):

| Row | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| read at 4 GHz, bit errors (read_typical, read_4g) | 0 | 0 S | 0 S | 0 S | n/m, no operating point |
| read at 5 GHz, bit errors (read_5g) | 0 at tt | 0 S | | | |
| access, worst transition (access) | at most 160 ps | 84.2 ps S | 94.3 ps S | 126.7 ps S | n/m |
| sense-input swing, worst read (sense_swing) | at least 80 mV | 116.7 mV S | 128.7 mV S | 118.2 mV S | n/m |
| largest npn13G2 Vce, 636 devices (vce_max) | at most 1.5 V | 1.315 V S | 1.298 V S | 1.254 V S | n/m |
| supply current while reading (supply_current) | at most 50 mA at tt | 45.8 mA S | | | |
| latch offset, 3 sigma of 30 samples (latch_offset) | within 12 mV at tt | -6.6 to 7.4 mV S | | | |
| model against extracted access (model_agreement) | at most 15 ps | not built | | | |
| phase accumulator bench, reset and flow (logic rows) | | not built | | | |
| read at 6 GHz, bit errors (read_6g, stretch) | 0 at tt | 0 S | | | |
| access spread (access_spread, stretch) | at most 20 ps | 13.9 ps S | 17.0 ps S | 36.5 ps S | n/m |

Project rows, from the block benches:

| Row | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| NOR3 input forward Vbc (nor3_input_vbc) | at most 0.35 V | 0.306 V | 0.330 V | 0.324 V | 0.278 V |
| select node against VBL 60 ps after the edge (select_settling) | at most 10 mV | 0.81 mV | 0.33 mV | 0.89 mV | 2.24 mV |
| unselected select node below VBL (select_unselected_margin) | at least 300 mV | 364 mV | 404 mV | 378 mV | 313 mV |
| select servo phase margin (servo_stability) | at least 45 deg | 99.1 deg | 78.0 deg | 74.7 deg | 118.3 deg |
| servo error after a 1 us supply ramp (servo_startup_error) | at most 3 mV | 0.19 mV | 0.60 mV | 0.89 mV | 0.67 mV |
| select path peak current during the ramp (servo_startup_current) | at most 16 mA | 89.4 mA, missed | 37.3 mA, missed | 44.9 mA, missed | 46.5 mA, missed |
| pull-up forward Vbc (pullup_headroom) | at most 0.15 V | 0.111 V | 0.108 V | 0.137 V | 0.114 V |

The read at 4 GHz ran for 382 to 450 s at tt, 453 to 598 s at slow_cold and 506 to 625 s at slow_hot over the
three CI runs of this release (ngspice time, one thread each, eight runs side by side). Each CI run took 15 minutes.
At fast_hot ngspice finds no operating point for the whole ROM, so the read rows have no figure there
(doc/notes/fast-hot-operating-point.md). The worst access is the first read of the sweep (63 to 0, every address
bit switching) on plane 0.

Items not met or not built yet are listed in signoff/pending, which `make check` prints after the sign-off run.

## Getting started

The flow needs these tools on PATH: `signoff` (the project's sign-off, required), ngspice 45, xschem, GNU make
and Python 3 with venv, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a `SIGNOFF PASS` from
`signoff run` is signed off. A run that ends `SIGNOFF OPEN` has every failing item on the pending list.

To set up the Python environment, build every netlist and stimulus, and read the ROM at typical:

    make read

To run the tests and the whole sign-off on every configuration:

    make check

`make blocks` runs the NOR3 and select-driver benches at typical and keeps their output in build/blocks.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| A0..A5, A0_N..A5_N | in | CML, high VCC, low VCC - 0.3 V | A5..A3 select the row, A2..A0 the column |
| CLK, CLK_N | in | CML, as the address | Q changes after the rising edge of CLK - CLK_N |
| Q0..Q2, Q0_N..Q2_N | out | CML, at least 250 mV per side | load: one DAC switch pair and 20 fF |
| IREF | in | 100 uA into the pin | bench reference current |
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
| spice/ | the hand-written levels above them: row_decoder, column_decoder, rom |
| benches/ | ngspice benches |
| drover/ | Python: the sine table, the plane and stimulus writers, and the read measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | measurement and table tests, with their inputs in tests/cases/ |
| doc/ | the design review, and doc/notes with one note per design failure met (cause and fix) |

Generated files (cell netlists, plane netlists, stimuli, saved-node lists) are written under build/ by make and
never committed.
