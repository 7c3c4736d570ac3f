Design review
=============

The plan of drover-rom was reviewed before any circuit was designed, a second review of the plan came later,
and the revised plan was reviewed again after the first release (RR-1 to RR-5). Release 1.1.0 was reviewed
(LR-1 to LR-14), the plan revised after it was reviewed (RV-1 to RV-5), and so was a power-down mode that was
not adopted (PD-1 to PD-5). The cases met while building the second and later releases follow as NC-1 to NC-9.
Each fault below was shown with a concrete failing case. The table keeps the case, its severity, the fix that was
built (or the reason there is none), the test or run that covers it, and its status in the current release
(1.1.2, whose circuit is that of 1.1.1). Figures name the run that made them: the read figures come from
``signoff sim signoff/drover_rom.toml read4g --corner CORNER`` with plane 0 extracted (the select, δ, forward-Vbc,
source-Vce and output-swing figures from ``.venv/bin/python -m drover.read read4g --margins --dir RUN`` on that
run's folder, on the circuit of 1.1.1), the block figures from the same command with the block bench named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 18 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - A collector-dotted NOR3 with three tails sinks 0.9 mA in its load at address 7, so its inputs
       saturate (Vbc about 0.85 V) and recover slowly on the column 7 to 0 step.
     - serious
     - One tail per NOR3 with three inputs against VREF = VCC - 0.15 V and a 500 ohm load, so the low level
       is VCC - 0.3 V whatever the inputs. A 100 ohm resistor above the tail keeps the source's Vce below
       1.4 V at fast_hot.
     - nor3 bench, all eight input states, row nor3_input_vbc (at most 0.35 V) at every corner.
     - met: at most 0.330 V (slow_cold), 0.331 V at the slow, cold, 2.625 V crossing
   * - DR-2
     - The column step charges about 46 fF of bit line through a 0.33 V excursion, so the bit-line term is 25
       to 34 ps rather than 10 to 14 ps.
     - serious
     - Pull-ups at the cell's size, 0.6 mA line current, the column step budgeted at 25 ps.
     - read4g access_ps at every corner, and the worst transition printed by the read measurement.
     - met at every corner with plane 0 extracted (worst 132.3 ps at slow_hot, the 63 to 0 step on plane 0, in the sign-off run of 1.1.1)
   * - DR-3
     - A shift current mirrored from IREF cannot follow VCC, so at slow_cold no line source conducts and at
       fast_hot every column conducts.
     - serious
     - A servo in the bias cell sets the shift current of every cs_driver from a replica select node held at
       VBL. The cs_driver puts a current switch in front of its follower and takes the shift at the follower
       base with a speed-up MIM, so the select node settles within 10 mV in 60 ps and no shift current loads
       the NOR3.
     - cs_driver bench, rows select_settling (at most 10 mV) and select_unselected_margin (at least 300 mV)
       at every corner; servo bench; read4g at every corner.
     - met: cs_driver bench at most 1.65 mV and at least 324 mV; read at every corner without error
   * - DR-4
     - Large pull-ups put the lines delta - VT ln(Nx) apart, and a delta from IREF times a poly resistor
       falls with the sheet, so the swing at fast_hot drops below 80 mV.
     - serious
     - Pull-ups at the cell's size and density. Delta is a current set by a voltage across a resistor of the
       same type as the delta resistor, so it does not follow the sheet.
     - read4g sense_swing_mv at every corner.
     - met at every corner (smallest 96.3 mV at fast_hot)
   * - DR-5
     - Bias sinks under VCC-referenced nodes see Vce of 1.9 to 2.04 V at fast_hot.
     - serious
     - A diode-connected npn13G2 or a cascode above every such sink.
     - read4g vce_max_v over every npn13G2 of the ROM, bias included (636 devices), at every corner.
     - met at every corner: at most 1.422 V at fast_hot (xrom.xbias.xqh), 647 devices; 1.355 V at ff, bcs, 2.625 V, -40 C (NC-9)
   * - DR-6
     - A single-instance latch input pair has 3 sigma of about 11.3 mV, so one seed set in three fails
       12 mV.
     - serious
     - Each master data transistor is four repeated instances.
     - offset bench, 30 fixed-seed samples at typical, row latch_offset.
     - met: -8.6 to 9.0 mV with the latch biased from the bias cell (offset bench, 30 samples at tt)
   * - DR-7
     - The old word line falls to VPU in 37 ps on 0.6 mA, and the old column's bases fall in 38 ps, so two
       columns conduct for about 25 ps on the 7 to 0 step.
     - serious
     - Word-line pull-down 0.9 mA, and a select pull-down of its own in the cs_driver.
     - read4g access_ps at slow_cold and slow_hot.
     - met at slow_cold and slow_hot
   * - DR-8
     - About 500 VBIC devices over 25 ns take about 9 minutes a run, which crowds the 30-minute CI.
     - serious
     - read4g saves only the nodes its figures need and is timed at every corner; faults aim at short
       benches.
     - read4g prints run_seconds at each corner; the model bench reads eight addresses on the whole ROM (2 to 5
       minutes a corner).
     - open: up to 1378 s at slow_cold in a CI run that shared the machine (25 minutes), 387 to 879 s in one that did not (17 minutes); the read benches now allow 25 minutes each
   * - DR-9
     - Access taken at the last zero crossing reports early on a row step, where the latch input sits near
       zero while the swing builds.
     - minor
     - Access runs to the last crossing of half the settled swing.
     - Measurement tests on synthetic slow and late edges; read4g.
     - met: tests pass
   * - SR-1
     - The sense-swing figure was planned between the bit lines, which differ by delta by construction, while
       the sense amplifier's real input (the data lines) swings only VT ln(0.9/0.3), about 28 mV.
     - serious
     - The swing is measured between the sense amplifier's input ports. The sense amplifier carries 150 ohm
       series input resistors, so the data lines swing about 120 mV. VSA is VCC - 0.10 V, and the common-base
       pair is Nx=2, to keep the pull-up Vbc below 0.15 V with the larger swing.
     - read4g sense_swing_mv at every corner.
     - met at every corner (read4g smallest 96.3 mV at fast_hot; plane bench at least 95.3 mV)
   * - SR-2
     - No figure covered the select servo's stability or start-up, so an unstable or stuck servo would pass
       every read.
     - serious
     - A servo bench with named figures for start-up from a supply ramp and for the step response.
     - servo bench, locked rows servo_phase_margin (at least 45 degrees) and servo_startup (at most 3 mV), and
       the project's servo_startup_current and servo_startup_surge, at every corner.
     - phase margin and final error met; start-up surge fixed (RR-1); servo_startup_current out of reach, listed in signoff/pending
   * - SR-3
     - No bench was told to use the extracted plane, and the plane to be drawn was not named, so a
       comparison of model and extracted access could take the worst bit from a schematic plane.
     - serious
     - Plane 0 is the drawn plane. Its bit changes most often in the ascending sweep (seven times), so it
       carries the worst access. Once drawn, read4g and read5g include its extracted netlist and the model
       comparison takes its access from that plane's bit.
     - read4g, read5g and read6g through the models configuration's plane0 layout key; the model bench's whole-ROM
       reads, row model_agreement at every corner.
     - fixed: plane 0 is drawn and every read bench reads it extracted; the model bench compares its access on the
       transistors' worst transition, which is plane 0's 63 to 0 step at every corner
   * - RR-1
     - A fixed floor on the servo output cannot serve every corner, since the shift runs from 0.40 V to 0.95 V: a
       floor fit for slow_cold lets about 55 mA flow at fast_hot while starting, one safe at fast_hot holds the
       selected node 0.3 V below VBL at slow_cold.
     - serious
     - A clamp on VSH that senses the replica select node itself, engaging at VBL + 80 mV, with a catch from IREF
       that keeps the clamp close to its threshold during the ramp.
     - servo bench at both supply ends of every corner: servo_startup (at most 3 mV), servo_startup_surge (at
       most 4 mA above the settled current) and servo_startup_current (16 mA).
     - surge met (0.28 to 1.98 mA in the sign-off run, 2.57 mA at the crossings); servo_startup_current out of reach (met at slow_hot, 15.54 mA; up to 18.20 mA at fast_hot)
   * - RR-2
     - The build writes planes 1 and 2 before any extraction exists, so on a clean clone their loads cannot come
       from plane 0's extraction.
     - serious
     - make extracts plane 0 with `signoff extract` before it writes planes 1 and 2, and raises their floorplan
       loads to plane 0's extracted ones.
     - the clean-clone CI run.
     - fixed
   * - RR-3
     - Magic names unlabelled inner nets by position, so DH, DL and the bit lines of the extracted plane have no
       stable names.
     - serious
     - Every probed inner net of plane 0 is labelled with its schematic name in layout/plane0.tcl; a missing trace
       fails the measurement.
     - read4g prints plane 0's access and swing; tests/test_measure.py, test_missing_trace_fails.
     - fixed
   * - RR-4
     - A plane bench driven from bench sources cannot follow VBL across corners.
     - minor
     - The plane bench drives plane 0 from real wl_driver and cs_driver cells, with the bias cell and its servo,
       and loads it with a latch.
     - plane bench, plane_sense_swing at every corner.
     - met: at least 95.3 mV (fast_hot), no bit error
   * - RR-5
     - The pull-up stack row used VSA = VCC - 0.25 V and left out the drop across the series input.
     - minor
     - The row uses the built VSA (VCC - 0.10 V, VCC - 0.07 V from 1.1.0) and the column bench's real series
       inputs.
     - column bench, pullup_headroom at every corner.
     - met: at most 0.103 V (slow_hot), 0.135 V before VSA was raised in 1.1.0
   * - LR-1
     - The select level follows VCC and is trimmed through an always-on replica: in the read of 1.1.0 the
       selected select node sat 3.0 to 10.3 mV below VBL at the sampling edges while the replica held 1 mV, and
       above the servo's crossover a 50 mV supply step moves the line current by about 35 %.
     - serious
     - None built yet: the select path is still the servo-trimmed replica. The planned fix sets each driver's
       selected level against a ground-referenced node of the bias cell.
     - ``drover.read read4g --margins`` prints select_error_mv and line_current_spread_pct from the read; no row
       gates them, and no bench steps the supply.
     - open: the selected node sits 4.6, 3.2, 10.4 and 7.5 mV below VBL (tt, slow_cold, slow_hot, fast_hot) and
       the line current is up to 9.7 % below 0.6 mA (slow_hot)
   * - LR-2
     - The select rows come from stand-in benches: an ideal VBS buffer, ideal IBS, IBL and VREF, VSH found by
       bisection, and servo-bench line sources with collectors on VCC, where they avalanche. The settling row's
       definition applied to the read gives 14.7 to 25.9 mV at slow_hot against the bench's 0.54 mV.
     - serious
     - The servo bench drives its select lines into line sources whose lines pull-ups hold at bit-line level
       into sense amplifiers (benches/column_load.spice), with IREF rising from the supply's start (release
       1.1.1). The nor3 and
       cs_driver benches still buffer VBS ideally, take IBS, IBL and VREF from ideal sources and bisect VSH.
     - servo bench at every corner (servo_startup_vce and the servo rows); ``drover.read read4g --margins``
       prints select_settling_mv; no row gates it.
     - open for the nor3 and cs_driver benches: the read's select settling is 3.7, 7.5, 29.0 and 7.0 mV (tt,
       slow_cold, slow_hot, fast_hot) against the cs_driver bench's 0.54 to 1.65 mV
   * - LR-3
     - Saturation that no row covers: latch tails dipping at every clock crossing, select followers and line
       sources at 0.61 V of forward Vbc and the sense pair at 0.363 V at slow_cold; the latch offset is shown at
       tt alone.
     - serious
     - None built yet.
     - ``drover.read read4g --margins`` prints vbc_max_v and source_vce_min_v with their devices; no row gates
       them. latch_offset at tt only.
     - open: forward Vbc at most 0.430, 0.612, 0.387 and 0.391 V (tt on the VPU cascode xbias.xqv2, slow_cold
       on the select follower xcolumns.xdriver1.xqf); current-source Vce at least 0.495, 0.206, 0.429 and 0.623
       V (slow_cold on the latch tail xlatch0.xqm7a)
   * - LR-4
     - δ is 112 to 118 mV at fast_hot against the plan's 120 mV floor: VPU is a Vbe multiplier from VCC whose
       replica path has no NOR3, while the selected NOR3 output sags.
     - serious
     - None built yet.
     - ``drover.read read4g --margins`` prints delta_mv; no row gates it.
     - open: δ at least 139.7, 161.5, 124.6 and 111.6 mV (tt, slow_cold, slow_hot, fast_hot on plane 2,
       address 7)
   * - LR-5
     - The model is compared on plane 0's bit alone; on the 63 to 0 step at slow_hot plane 2 was 16.1 ps from
       the model in 1.1.0; the model keeps built-in delays for a missing parameter, and the logic bench and the
       spectra run on those delays.
     - serious
     - None built yet.
     - model bench at every corner (model_agreement, plane 0 only).
     - open: model_agreement on plane 0 at most 9.9 ps (slow_hot); the other planes are not compared
   * - LR-6
     - The operating point depends on the stored pattern and the mismatch sample; the plane bench types in the
       sine table's stored bits and the model bench picks its reads for the sine table.
     - serious
     - In part: the column bench starts from a run without self-heating (NC-8). The other benches start from
       ngspice's own operating point, and the plane and model benches are still written for the sine table.
     - column bench at every corner; studies/mismatch.toml outside CI.
     - open; the column bench under mismatch is listed in signoff/pending (mismatch)
   * - LR-7
     - The line sources and the sense sinks of plane 0 return through one 2.47 um Metal1 bus joined to the tap
       trunk at one point, so the source resistors sit 2.6 to 4.8 mV above the ground port, column by column.
     - serious
     - None built yet: plane 0's layout is that of 1.1.0.
     - none yet; the drop is to be computed from the drawn geometry and the kit's sheet resistance.
     - open
   * - LR-8
     - Tests: Vce and the netlist walk had none; the smallest sense swing was not tested with unequal values in
       both orders; the model bench's worst pick was untested; two tests evaluated the code's own formula.
     - minor
     - In part: the servo bench's Vce and the netlist walk have known-answer tests in both orders and a missing
       node (tests/test_startup.py); the read's margin figures have them too (tests/test_margins.py); the
       thermal-resistance test compares with figures typed in from the kit card. The read's vce_max and the
       table test (which evaluates the specification's formula) are unchanged.
     - pytest.
     - open in part
   * - LR-9
     - No row bounds the output swing of at least 250 mV per side; clock edges were accepted in both
       directions; the Vce device list comes from the extraction rather than the simulated netlist.
     - minor
     - In part: the read takes rising clock edges only (tests/test_measure.py swaps CLK and CLK_N and expects no
       edge). The Vce list is flattened by the build from the netlists the read includes, not from the
       simulated deck.
     - ``drover.read read4g --margins`` prints q_swing_mv; no row gates it.
     - open: output swing at least 296.5, 327.3, 307.4 and 270.2 mV per side (tt, slow_cold, slow_hot,
       fast_hot)
   * - LR-10
     - Documents: the README and datasheet disagreed on which run drew the curves, results stand in four
       documents, two notes said work was done by hand, and the crossings entry hid that the crossings ran on an
       old circuit.
     - minor
     - In part: the README and datasheet name the sign-off run of 1.1.1 for the tables and the circuit of 1.0.0
       for the curves; the notes say what was run; the crossings ran on this circuit (doc/crossings.rst). One
       generated home for the results is not built.
     - reading.
     - open in part
   * - LR-11
     - Wire loads: the coupling between a column's two lines is lumped to ground; CK, the data outputs beyond
       the plane and the bias nets carry no wire load; a dense select bus could reach about 52 fF against 35 fF
       simulated.
     - minor
     - None built yet: loads from the drawn blocks as they come.
     - extracted planes and latches, when drawn.
     - open
   * - LR-12
     - Start-up: IREF ideal and present at VCC = 0, a 1 us ramp only, and the start-up clamp's loop not shown
       stable.
     - minor
     - In part: the servo bench raises IREF with the 1 us supply ramp (release 1.1.1), and the datasheet asks
       for IREF with VCC (PD-3). No slow ramp, late IREF or brown-out case, and no phase margin of the clamp's
       loop.
     - servo bench at every corner.
     - open
   * - LR-13
     - The VBS helper QH runs at Vce 1.42 V at fast_hot (5 % margin) with its base on the IREF node.
     - minor
     - None built yet.
     - read4g vce_max_v with its device (row vce_max).
     - open: 1.422 V on xbias.xqh at fast_hot, within the 1.5 V limit
   * - LR-14
     - The xschem cells are grids of devices joined by net labels, with no wire.
     - serious (review)
     - None built yet.
     - netgen comparison of each redrawn cell with its netlist, when redrawn.
     - open
   * - RV-1
     - A servo that aims a clamped replica at VBL gives the drivers' clamps no overdrive; a ground-referenced
       follower stage saturates the switch and cannot source seven drivers.
     - serious
     - The clamped select path it reviews is not built (LR-1).
     - a supply-step bench and the read's select error, when built.
     - open with LR-1
   * - RV-2
     - 3 mV under mismatch is out of reach with single instances; a cold clamp against an always-on reference
       adds self-heating error.
     - serious
     - The clamped select path it reviews is not built (LR-1); the servo's input pair is already four repeated
       instances a side.
     - the read's select error at the corners and under mismatch, when built.
     - open with LR-1
   * - RV-3
     - With IREF late every NOR3 output sits high, so all 48 line sources might conduct; in 1.1.0 the settled
       state with IREF absent kept every column off, but the moment IREF arrives was not simulated.
     - minor (settled state shown safe in 1.1.0)
     - None built: no bench brings IREF after the supply. The datasheet asks for IREF with VCC (PD-3).
     - a start-up bench with IREF 1 us late, when built.
     - open
   * - RV-4
     - A uniform 0.4 V forward-Vbc bound contradicts the planned stacks of the line sources and latch tails.
     - serious
     - The bounds it sets (0.4 V for switching pairs and followers, Vce at least 0.3 V for current sources) are
       printed by the read, not gated (LR-3).
     - ``drover.read read4g --margins`` vbc_max_v and source_vce_min_v.
     - open with LR-3
   * - RV-5
     - The 5 % supply-step requirement had no bench.
     - minor
     - None built yet.
     - a supply-step bench, when built.
     - open
   * - PD-1
     - No column can be held off in power-down for less than 1.5 to 3 mA; entry and release select every column
       for tens of nanoseconds.
     - serious
     - No power-down mode is built; it waits for a design of its own.
     - a power-down bench, when the mode is designed.
     - not built
   * - PD-2
     - The read benches' supply figure holds about 1.9 mA of bench current: the DAC load tails, IREF and its
       1 Mohm.
     - minor now (safe side of supply_current), serious for a standby figure
     - None built yet: the read benches still draw their loads and IREF from VCC.
     - read4g supply_ma (row supply_current).
     - open: 45.7 mA at tt, bench current included
   * - PD-3
     - With no current nothing splits VCC across a stack: with IREF absent the tails, sinks and line sources sit
       at Vce 2.0 to 2.1 V (fast_hot, 1.1.0).
     - serious for power-down; to be stated for start-up
     - Stated: the README's and the datasheet's ports tables and the datasheet's operating conditions ask for
       IREF applied with VCC and kept while VCC is on. No hold of the unpowered bases is built.
     - servo bench with IREF held at 0 (``signoff sim signoff/drover_rom.toml servo --corner tt --at iref=0``;
       the unbiased loop has no crossover, so the run gives no servo figure, and
       ``.venv/bin/python -m drover.startup servo --dir RUN`` prints the Vce).
     - stated: with IREF absent at tt the servo's input pair xbias.xqa1 to xqa4 sits at 2.04, 2.11 and 2.14 V
       (2.375, 2.5 and 2.625 V)
   * - PD-4
     - The wake-up is set by open-loop RC nodes of the start-up clamp and the servo.
     - serious
     - No power-down mode is built.
     - a power-down bench at slow_cold, when the mode is designed.
     - not built
   * - PD-5
     - A power-down bench at read4g's step density would take 21 to 54 minutes.
     - serious for CI
     - No power-down mode is built.
     - CI time, when the mode is designed.
     - not built
   * - NC-1
     - The whole ROM had no operating point at fast_hot, so the rows that fast_hot binds had no figure. Three
       causes: rail followers diode-connected across the supply, a select follower held in saturation by a diode
       from VCC, and latches whose holding stage started from its balance point.
     - serious
     - Emitter ballast on the rail followers, the select follower's collector fed from NP, a defined start for
       every latch, and an ideal DAC tail replaced by a resistor (doc/notes/fast-hot-operating-point.md).
     - read4g at fast_hot; servo bench with 30 samples at slow_hot; column bench at fast_hot.
     - fixed for the nominal corners and the servo samples; the column bench under mismatch as NC-8
   * - NC-2
     - Start-up surge: while the supply ramps the servo winds down and every select node rises, so all 48 line
       sources conduct (37 to 89 mA).
     - serious
     - The start-up clamp of RR-1.
     - servo bench, as RR-1.
     - fixed, as RR-1
   * - NC-3
     - Bench stand-ins: the servo bench fed its drivers from a behavioural source and the offset bench biased the
       latch from ideal current sources, so neither saw the real blocks.
     - minor
     - The servo bench drives its drivers from the real column decoder and three address buffers at a held
       address; the offset bench biases the latch and clock buffer from the bias cell with IREF.
     - servo and offset benches.
     - fixed: latch_offset -8.6 to 9.0 mV (3 sigma, 30 samples, tt)
   * - NC-4
     - The data lines were estimated at 10 fF for about 100 um of wire; the drawn plane has 12.8 fF.
     - minor
     - Planes 1 and 2 take the larger of their floorplan loads and plane 0's extracted ones (bit line 10.3 fF,
       data line 12.8 fF, rail 57.3 fF).
     - make prints the loads it used; read4g at every corner.
     - fixed
   * - NC-5
     - Select offset under mismatch: each cs_driver's own offset reaches its line sources, 20.4 mV sigma with 1 um
       rhigh shift resistors, so the pull-up saturates in some samples and the swing shrinks in others.
     - serious
     - Shift resistors in rppd (0.41 and 0.65 % mismatch) and a wider sink emitter resistor: 14.5 mV sigma. Four
       repeated shift sinks were tried and withdrawn (select_settling 27.4 mV at slow_cold). The fix is 30 mV
       more pull-up headroom: VSA = VCC - 0.07 V, so the sense pair's forward Vbc rises by as much (printed as
       column_sense_vbc_max_v, no row) (doc/notes/pullup-headroom-mismatch.md).
     - servo bench with 30 samples at slow_hot (servo_select_offset_mv); column bench with 30 samples at slow_hot,
       studies/mismatch.toml (`make mismatch`).
     - met over two runs of 30 samples at slow_hot: pull-up Vbc at most 0.145 V, swing at least 97.8 mV; run
       outside CI and listed in signoff/pending (NC-8)
   * - NC-6
     - The model's first sense terms, one for each kind of step, missed the 63 to 0 step at slow_hot by 14.4 ps
       against 15 ps, because a column's idle line sits higher when the old word line has a cell on it and the
       old column's pull-up feeds the old data line until a cell of the new word line lifts its line.
     - serious
     - Two column-step line falls and a tail term for an old line left floating, each characterised on its own
       reads of plane 0 (doc/notes/model-agreement.md).
     - model bench, row model_agreement at every corner.
     - met: 2.6, 2.4, 9.9 and 1.2 ps (tt, slow_cold, slow_hot, fast_hot)
   * - NC-7
     - The phase accumulator as a plain 8-bit adder loop with three lane adders missed setup by 1.36 ns at the
       kit's slow corner at 1 ns, where a flip-flop leaves about 0.43 ns for logic.
     - serious
     - The accumulator is pipelined at one gate per stage: phase bits 7 to 2 accumulate bit by bit, two word
       clocks apart, each loop a 2:1 mux between precomputed next values, and the lanes follow at the same pace
       and are realigned at the output (16 word clocks of latency, 373 flip-flops). Port budgets count from the
       registers' mean clock arrival.
     - logic_flow, rows logic_setup_slow and logic_hold_slow.
     - met: setup 0.080 ns and hold 0.124 ns slow, setup 0.593 ns and hold 0.081 ns fast, no routing violation
   * - NC-8
     - The column bench under mismatch found no operating point in 8 to 17 of 30 samples at slow_hot. At any
       corner but 27 C the first Newton iteration of an npn13G2 whose thermal node has no start value meets a
       NaN in the self-heating limiter, so every operating point was left to gmin stepping alone; and a start
       without self-heating leaves each device's thermal node unconnected.
     - serious
     - The column bench (drover/column_bench.py) first finds the operating point without self-heating (the
       default solver, then KLU if it fails), then runs the unchanged deck with self-heating from a .nodeset of every
       node and of every thermal node at the device's power times its thermal resistance
       (doc/notes/column-operating-point.md).
     - column bench at every corner; studies/mismatch.toml (`make mismatch`).
     - improved, open: one run gives 23 to 27 of 30 samples, two runs all 30; listed in signoff/pending
   * - NC-9
     - The servo's first stage followed VCC: QR3 at Vce 1.609 V in the read with ff, bcs, 2.625 V, -40 C; QB at
       1.686 V in start-up at slow_cold.
     - serious
     - A diode in each collector path, QK2's too (doc/notes/servo-input-vce.md).
     - servo_startup_vce; vce_max_fast_cold.
     - met: 1.437 V and 1.355 V
