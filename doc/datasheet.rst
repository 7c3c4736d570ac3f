drover-rom datasheet
====================

drover-rom is a 64-word by 3-bit bipolar read-only memory for the phase-to-amplitude path of a direct digital
frequency synthesizer (DDFS). It is built from npn13G2 transistors in IHP SG13G2 and runs from one 2.5 V supply.
Six phase bits address a quarter-wave sine magnitude, and each of the three output bits is retimed by a CML
master-slave latch, so Q follows the address by one clock. It reads every address without error at a 4 GHz
clock at every corner, and at 5 GHz at the typical corner.

The memory keeps the one-transistor cell on differential bit lines of the GaAs original (Chen et al., A 6-GHz ROM
suitable for DDFS application in GaAs HBT technology, Chinese Science Bulletin, 2011, Section 1.2). A cell's base
sits on its word line and its emitter on the high or the low line of its column, which stores a 1 or a 0. The
stored word is M(a) = min(7, floor(8 sin(pi (2a + 1) / 256))) for a = 0 to 63, and plane b holds bit b of M.

Where the figures come from
---------------------------

Every figure below says where it comes from:

- **E**: a transistor-level ngspice run of the whole ROM with bit plane 0 drawn and extracted, and the other
  blocks and planes 1 and 2 as schematics with estimated wire loads.
- **S**: a transistor-level run of schematics only (block benches).
- **M**: the real-number SystemVerilog model (model/drover_rom.sv) in Verilator.
- **L**: the phase accumulator's logic benches and the stock OpenROAD flow.

The E, S and M figures of the tables come from the sign-off run of release 1.1.1 (``signoff run`` on
signoff/drover_rom.toml and signoff/plane0.toml, the commands that ``.ci/run`` runs); the model's stage table comes
from the model bench of release 1.1.0, whose circuit differs only in the servo's first stage. The curves were drawn on the circuit of 1.0.0, whose VSA sat 30 mV lower,
with ``make figures`` (``signoff sim signoff/drover_rom.toml read4g --corner CORNER``) and ``make model-figure``
(the model bench at the four corners), and were not drawn again: between the two releases the read's access and
swing moved by at most 0.2 ps and 0.2 mV, and the model's access by at most 0.4 ps. The L figures come from the
logic benches named below. Every run is repeated by the sign-off of each landing.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 30 38

   * - Port
     - Direction
     - Level
     - Notes
   * - A0..A5, A0_N..A5_N
     - in
     - CML, high VCC, low VCC - 0.3 V
     - A5..A3 select the row and A2..A0 the column
   * - CLK, CLK_N
     - in
     - CML, as the address
     - Q changes after the rising edge of CLK - CLK_N
   * - Q0..Q2, Q0_N..Q2_N
     - out
     - CML, at least 250 mV per side
     - rated load: one DAC switch pair and 20 fF per side
   * - IREF
     - in
     - 100 uA into the pin
     - reference current for the bias cell; apply it with VCC and keep it while VCC is on, since with VCC on
       and IREF absent no current splits VCC across the stacks and npn13G2 sit above the 1.5 V Vce limit
   * - VCC, GND
     - supply
     - 2.5 V
     - 2.375 to 2.625 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply VCC
     - 2.375 V
     - 2.5 V
     - 2.625 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Clock frequency
     -
     - 4 GHz
     - 5 GHz (typical corner only)
   * - Address valid after the rising clock edge (as a phase register drives it)
     -
     - 30 ps
     -
   * - Address and clock edges, 20 to 80 %, from 100 ohm
     -
     - 20 ps
     -
   * - Supply ramp from 0 V for which start-up is shown, with IREF rising alongside
     - 1 us
     -
     -
   * - IREF, applied with VCC and present whenever VCC is on
     -
     - 100 uA
     -

The sign-off corners are tt (2.5 V, 27 C), slow_cold (ss, 2.375 V, -40 C), slow_hot (ss, 2.375 V, 85 C) and
fast_hot (ff, 2.625 V, 85 C), with the kit's worst-case or best-case resistors, capacitors and HBTs to match, and
the npn13G2 self-heating on.

Timing
------

An address launched 30 ps after a rising clock edge is latched at the next rising edge, and Q changes shortly after
that edge. Access runs from the 50 % point of the address input to the last time the latch's differential
data input crosses half of its settled swing. The worst transition at every corner is the 63 to 0 step on plane
0, where all six address bits switch.

.. figure:: figures/read_waveforms_tt.png

   Read at 4 GHz at tt (E): the address pin A0, the clock, the three latch inputs and the outputs. The shaded
   interval is the worst access.

.. figure:: figures/read_waveforms_slow_hot.png

   The same reads at slow_hot (E), the slowest corner.

.. figure:: figures/access_by_transition.png

   Access of every read of the 4 GHz sweep at the four corners (E), the slowest of the three planes.

Specification
-------------

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Read at 4 GHz, bit errors (read_typical, read_4g)
     - 0
     - 0 E
     - 0 E
     - 0 E
     - 0 E
   * - Read at 5 GHz, bit errors (read_5g)
     - 0 at tt
     - 0 E
     -
     -
     -
   * - Access, worst transition (access)
     - at most 160 ps
     - 90.2 ps E
     - 101.9 ps E
     - 132.3 ps E
     - 80.0 ps E
   * - Sense-input swing, worst read (sense_swing)
     - at least 80 mV
     - 116.2 mV E
     - 127.7 mV E
     - 117.9 mV E
     - 96.3 mV E
   * - Largest npn13G2 Vce, 647 devices, settled read with IREF applied (vce_max)
     - at most 1.5 V
     - 1.318 V E
     - 1.390 V E
     - 1.271 V E
     - 1.422 V E
   * - Supply current while reading (supply_current)
     - at most 50 mA at tt
     - 45.7 mA E
     -
     -
     -
   * - Latch offset, 3 sigma of 30 samples (latch_offset)
     - within 12 mV at tt
     - -8.6 to 9.0 mV S
     -
     -
     -
   * - Servo phase margin (servo_phase_margin)
     - at least 45 deg
     - 96.6 deg S
     - 81.4 deg S
     - 73.9 deg S
     - 106.0 deg S
   * - Servo error after a supply ramp from 0 V (servo_startup)
     - at most 3 mV
     - 0.25 mV S
     - 1.16 mV S
     - 0.75 mV S
     - 0.23 mV S
   * - Model against extracted access, worst transition (model_agreement)
     - at most 15 ps
     - 2.6 ps M/E
     - 2.4 ps M/E
     - 9.9 ps M/E
     - 1.2 ps M/E
   * - Phase accumulator bench failures (logic_bench)
     - 0
     - 0 L
     -
     -
     -
   * - Outputs unknown after reset (logic_reset)
     - 0
     - 0 L
     -
     -
     -
   * - Routing violations (logic_route)
     - 0
     - 0 L
     -
     -
     -
   * - Setup and hold slack at the kit's slow corner (logic_setup_slow, logic_hold_slow)
     - at least 0 ns
     - setup 0.080 ns, hold 0.124 ns L
     -
     -
     -
   * - Setup and hold slack at the kit's fast corner (logic_setup_fast, logic_hold_fast)
     - at least 0 ns
     - setup 0.593 ns, hold 0.081 ns L
     -
     -
     -
   * - Read at 6 GHz, bit errors (read_6g, stretch)
     - 0 at tt
     - 0 E
     -
     -
     -
   * - Access spread over the sweep (access_spread, stretch)
     - at most 20 ps
     - 14.7 ps E
     - 21.1 ps E, missed
     - 35.7 ps E, missed
     - 13.2 ps E

Rows held with less than 10 % margin: vce_max at fast_hot (5 %, on the bias cell's VBS helper) and at slow_cold
(7 %, on a select driver's collector follower), servo_startup_vce below (4 %, on the VSH follower while the servo
settles after the ramp), and supply_current (9 %). The stretch row access_spread is missed at the slow corners,
because the 63 to 0 step is slower than the other reads (see the figure above).

The project adds its own rows on the blocks, judged at the same corners (S, except plane_sense_swing, which is E
on the drawn plane alone, and vce_max_fast_cold, which is E on the whole read):

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - NOR3 input forward Vbc (nor3_input_vbc)
     - at most 0.35 V
     - 0.306 V
     - 0.330 V
     - 0.324 V
     - 0.278 V
   * - Select node against VBL 60 ps after its edge (select_settling)
     - at most 10 mV
     - 0.75 mV
     - 0.87 mV
     - 0.54 mV
     - 1.65 mV
   * - Unselected select node below VBL (select_unselected_margin)
     - at least 300 mV
     - 377 mV
     - 418 mV
     - 391 mV
     - 324 mV
   * - Start-up surge above the settled current (servo_startup_surge)
     - at most 4 mA
     - 0.89 mA
     - 1.98 mA
     - 0.71 mA
     - 1.48 mA
   * - Select path peak current during the supply ramp (servo_startup_current)
     - at most 16 mA
     - 16.61 mA, missed
     - 17.47 mA, missed
     - 15.54 mA
     - 18.20 mA, missed
   * - Largest npn13G2 Vce of the servo bench while VCC is within 2.375 to 2.625 V, 1 us ramp (servo_startup_vce)
     - at most 1.5 V
     - 1.399 V
     - 1.437 V
     - 1.411 V
     - 1.420 V
   * - Largest npn13G2 Vce over the read, ff, bcs, 2.625 V, -40 C (vce_max_fast_cold)
     - at most 1.5 V
     -
     -
     -
     - 1.355 V E
   * - Pull-up forward Vbc (pullup_headroom)
     - at most 0.15 V
     - 0.077 V
     - 0.071 V
     - 0.103 V
     - 0.080 V
   * - Drawn plane 0 read by real drivers, sense swing (plane_sense_swing)
     - at least 80 mV
     - 115.0 mV
     - 127.9 mV
     - 118.3 mV
     - 95.4 mV

servo_startup_current is out of reach after three recorded attempts. Its 16 mA bound was set when the bench held
every column unselected, and with the real column decoder one column is always selected, so the settled current
alone is 14.8 to 16.7 mA. The surge above it is held by servo_startup_surge.

The servo bench drives the bias cell as the ROM does: the replica driver, the column decoder with three address
buffers at a held address, and six line sources on each select line, whose lines pull-ups hold at bit-line level
into three sense amplifiers. The supply ramps from 0 V in 1 us with IREF rising alongside, settles, and steps by
50 mV. servo_startup_vce is the largest Vce of its 273 npn13G2 over the samples where VCC is within 2.375 to
2.625 V.

The same column bench under mismatch, 30 fixed seeds at slow_hot (studies/mismatch.toml, ``make mismatch``, run
outside CI): the sense-input swing is at least 97.8 mV (column_sense_swing_mismatch, at least 80 mV) and the
pull-up forward Vbc at most 0.145 V (column_pullup_vbc_mismatch, at most 0.15 V), over two runs of release 1.1.0
that together give every sample a figure (S). To hold the pull-ups there, VSA sits at VCC - 0.07 V from 1.1.0,
30 mV higher than before; the common-base pair of the sense amplifier takes the 30 mV as forward Vbc, which the
column bench prints and no row bounds: 0.326, 0.363, 0.338 and 0.284 V at tt, slow_cold, slow_hot and fast_hot,
and at most 0.403 V under mismatch.

Real-number model
-----------------

The model (model/drover_rom.sv) stores the same table as the plane netlists, written at build time from
drover/table.py. It latches on the rising clock edge, and a plane keeps its old bit if its access has not
elapsed by then. Each read's access is the sum of its stage delays:

   access = t_buffer + decode + t_p + sense

- decode is the slower of the paths that switch: the row path (row NOR3, word-line driver and the word line's
  wire share) and the column path (column NOR3, select driver and the select line's wire share).
- t_p = C_bit dV / (I_on - n I_cell_off) is the bit-line term of the line opposite the new cell. C_bit counts the
  n cells on that line in that plane, plus the pull-up, the line source and the line's own wire (extracted on
  plane 0, estimated on planes 1 and 2). dV is delta on a row step. On a column step it is the line's fall from
  its idle level, which is higher when the old word line has a cell on that line.
- sense covers the pull-up, the data line, the sense amplifier and the latch input. On a column step it adds
  t_tail when the old column's conducting line has no cell on the new word line to lift it, because its pull-up
  then keeps feeding the old data line.

The model bench (drover/model_bench.py, bench model) makes every parameter from block runs at the corner: plane 0
driven by the real decoders (stage crossings, the pins' charge, the lines' steps and the plane delay of each
kind of step), one cell, pull-up and line source at the plane's levels (capacitances at 1 GHz, line current and
cell leakage), and the decoders into the pin loads of three planes. The sense terms are the plane delays of
those runs less their bit-line terms. The block runs read transitions apart from the ones they are judged on.
The bench then reads eight addresses on the whole ROM with plane 0 extracted (the 63 to 0 step first), runs the
model in Verilator on the same reads and on the full 4 GHz sweep, and prints the model's access on the
transistors' worst transition against the transistors'.

.. list-table:: Model stages on the worst transition (63 to 0, plane 0) and the comparison (M, E)
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Address buffer and decode (model_decode_ps)
     - 39.3 ps
     - 42.8 ps
     - 49.1 ps
     - 35.3 ps
   * - Bit line, t_p (model_bit_line_ps)
     - 19.7 ps
     - 22.6 ps
     - 21.1 ps
     - 17.0 ps
   * - Pull-up, sense and latch input (model_sense_ps)
     - 33.5 ps
     - 38.2 ps
     - 51.7 ps
     - 28.8 ps
   * - Model access (model_access_ps)
     - 92.5 ps
     - 103.5 ps
     - 122.0 ps
     - 81.1 ps
   * - Whole ROM with plane 0 extracted (rom_access_ps)
     - 90.0 ps
     - 101.0 ps
     - 131.9 ps
     - 79.9 ps
   * - Difference (access_error_ps, at most 15 ps)
     - 2.6 ps
     - 2.5 ps
     - 9.9 ps
     - 1.2 ps
   * - Model's worst access over the 4 GHz sweep (model_sweep_access_ps)
     - 92.6 ps
     - 103.6 ps
     - 122.0 ps
     - 81.1 ps

.. figure:: figures/model_access.png

   The model against the whole ROM on the compared transitions at the four corners.

The model takes every new column from its fully idle level. A column read again within a few reads has not
floated all the way up, so the model overstates such a step by up to 12 ps at slow_hot (0 to 7 and 7 to 0 in the
figure). On the 63 to 0 step at slow_hot the latch input of plane 0 crosses its half swing on a small plateau
left by the old column's pull-up, which the model reaches 10 ps early. The model bench takes 2 to 5 minutes a
corner.

Using it in a synthesizer
-------------------------

The synthesizer's 8-bit phase accumulator (logic/phase_accumulator.sv) takes a frequency control word F on a
1 GHz word clock and produces four phases per word clock, p, p + F, p + 2F and p + 3F, which a 4:1 CML
serializer puts onto A5..A0 at 4 GHz. Bit 7 of each phase is the sign and bit 6 mirrors the six address bits
into the quarter wave (address = bit 6 ? ~phase[5:0] : phase[5:0]). The accumulator is pipelined at one gate per
stage to meet 1 ns at the kit's slow corner, so a word's addresses and signs leave it 16 word clocks after the
word is sampled, and reset must be held for 17 word clocks. Delay the sign by the ROM's one clock of
latency and apply it at the DAC, whose output is then M + 1/2 for a positive half wave and -(M + 1/2) for a
negative one. The carrier is at F / 256 of the 4 GS/s rate.

The accumulator is checked by a testbench around the model in Verilator (logic_bench: phase, address, sign and
magnitude of 11 frequency control words against a Python reference), by a reset test in Icarus (logic_reset),
and by the kit's stock OpenROAD flow at a 1 ns clock with the slow and fast corners and a 5 % derate
(logic_flow, ``bash logic/flow.sh``). The flow's own ``make lvs`` is left out, because it fails as installed.

.. figure:: figures/spectra.png

   Output spectra at 4 GS/s for four frequency control words (M), from ``make spectra``; doc/spectra.rst
   gives the method and the table.

The 3-bit table limits the spurious-free dynamic range to about 35.8 dBc at every word tried (1, 18, 37 and 127),
and the model's output equals the ideal table's sample for sample, because every read completes in time.

Layout
------

Bit plane 0 (64 cells, 16 line sources, 16 pull-ups and the sense amplifier) is drawn by layout/plane0.tcl in
Magic. It passes DRC with no error, matches its schematic in LVS, and is extracted in every sign-off run
(signoff/plane0.toml). It measures 87.4 um by 80.6 um.

.. figure:: figures/plane0_layout.png

   Bit plane 0.

Changes from the GaAs original
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Change
     - Reason
   * - npn13G2 in IHP SG13G2 instead of a 1 um GaAs HBT, one +2.5 V supply instead of -4.6 V
     - the target process
   * - Cell collectors on an array rail one Vbe below VCC
     - npn13G2 breaks down near 1.6 V, so every cell is held to about one Vbe
   * - Every stack replanned for 2.375 V and a 1.5 V collector-emitter limit
     - headroom at slow_cold and breakdown at fast_hot
   * - NOR3 decoders with one tail each instead of collector-dotted gates
     - dotted gates sink 0.9 mA at some addresses and saturate their inputs
   * - Column select drivers with a level shift held at VBL by a servo
     - the line sources are referenced to ground and the decoders to VCC, and the shift between them changes by
       0.6 V over the corners
   * - Pull-ups at the cell's size, delta set by a ratio of same-type resistors
     - the two lines sit exactly delta apart at every sheet corner
   * - Sense amplifier with 150 ohm series inputs, driving the retiming latch directly
     - the bare common-base pair gives only about 28 mV at its input
   * - A CML master-slave latch per bit, its master inputs built from four repeated transistors
     - retiming inside the ROM, and matching
   * - HBT mirror bias from a reference current, and a 3-bit quarter-sine table computed in Python
     - the synthesizer that the ROM serves

Open items
----------

The sign-off lists what is not met in signoff/pending, which ``make check`` prints. In this release:
servo_startup_current (out of reach, above), the column rows under mismatch at slow_hot (met over two runs, but
run outside CI by ``make mismatch``, because a single run, alone on the machine, still leaves 5 of 30 samples without an operating
point within the bench's 20 minutes), and the crossings of the specification's ranges, which are a
recorded study (doc/crossings.rst) rather than sign-off corners. The crossings and the data-pattern reads
(doc/data_patterns.rst) were run on the circuit of 1.0.0, with VSA 30 mV lower, and not again for 1.1.0.
