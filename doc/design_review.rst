Design review
=============

The plan of drover-rom was reviewed before any circuit was designed, and a second review of the plan came
later. Each fault below was shown with a concrete failing case. The table keeps the case, its severity, the
fix that was built (or the reason there is none), the test or run that covers it, and its status in the
current release. Figures name the run that made them. The schematic read runs are `signoff run
signoff/drover_rom.toml` and `signoff sim signoff/drover_rom.toml read4g --corner tt`.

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
     - met: at most 0.330 V (slow_cold)
   * - DR-2
     - The column step charges about 46 fF of bit line through a 0.33 V excursion, so the bit-line term is 25
       to 34 ps rather than 10 to 14 ps.
     - serious
     - Pull-ups at the cell's size, 0.6 mA line current, the column step budgeted at 25 ps.
     - read4g access_ps at every corner, and the worst transition printed by the read measurement.
     - met on the schematic at tt, slow_cold and slow_hot (worst 126.7 ps, the 63 to 0 step); fast_hot not measured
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
     - met in the cs_driver bench (at most 2.24 mV, at least 313 mV); read at fast_hot not measured
   * - DR-4
     - Large pull-ups put the lines delta - VT ln(Nx) apart, and a delta from IREF times a poly resistor
       falls with the sheet, so the swing at fast_hot drops below 80 mV.
     - serious
     - Pull-ups at the cell's size and density. Delta is a current set by a voltage across a resistor of the
       same type as the delta resistor, so it does not follow the sheet.
     - read4g sense_swing_mv at every corner.
     - met at tt, slow_cold and slow_hot (at least 116.7 mV); fast_hot not measured
   * - DR-5
     - Bias sinks under VCC-referenced nodes see Vce of 1.9 to 2.04 V at fast_hot.
     - serious
     - A diode-connected npn13G2 or a cascode above every such sink.
     - read4g vce_max_v over every npn13G2 of the ROM, bias included (636 devices), at every corner.
     - met at tt, slow_cold and slow_hot (at most 1.315 V); fast_hot, the binding corner, not measured
   * - DR-6
     - A single-instance latch input pair has 3 sigma of about 11.3 mV, so one seed set in three fails
       12 mV.
     - serious
     - Each master data transistor is four repeated instances.
     - offset bench, 30 fixed-seed samples at typical, row latch_offset.
     - met: -6.6 to 7.4 mV
   * - DR-7
     - The old word line falls to VPU in 37 ps on 0.6 mA, and the old column's bases fall in 38 ps, so two
       columns conduct for about 25 ps on the 7 to 0 step.
     - serious
     - Word-line pull-down 0.9 mA, and a select pull-down of its own in the cs_driver.
     - read4g access_ps at slow_cold and slow_hot.
     - met on the schematic at slow_cold and slow_hot
   * - DR-8
     - About 500 VBIC devices over 25 ns take about 9 minutes a run, which crowds the 30-minute CI.
     - serious
     - read4g saves only the nodes its figures need and is timed at every corner; faults aim at short
       benches.
     - read4g prints run_seconds at each corner.
     - open: 382 to 450 s at tt and up to 625 s at slow_hot with eight runs side by side; fast_hot times out at 14 minutes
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
     - met at tt, slow_cold and slow_hot; fast_hot not measured
   * - SR-2
     - No figure covered the select servo's stability or start-up, so an unstable or stuck servo would pass
       every read.
     - serious
     - A servo bench with named figures for start-up from a supply ramp and for the step response.
     - servo bench, rows servo_stability (at least 45 degrees), servo_startup_error (at most 3 mV) and servo_startup_current (at most 16 mA) at every corner.
     - stability and final error met; start-up current open (37.3 to 89.4 mA), listed in signoff/pending
   * - SR-3
     - No bench was told to use the extracted plane, and the plane to be drawn was not named, so a
       comparison of model and extracted access could take the worst bit from a schematic plane.
     - serious
     - Plane 0 is the drawn plane. Its bit changes most often in the ascending sweep (seven times), so it
       carries the worst access. Once drawn, read4g and read5g include its extracted netlist and the model
       comparison takes its access from that plane's bit.
     - Layout and model releases.
     - open: not built yet, listed in signoff/pending
