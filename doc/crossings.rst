Crossings of the specification's ranges
=======================================

The sign-off corners pair the slow process with the low supply and the fast process with the high supply. The
specification allows every supply from 2.375 to 2.625 V at every process and temperature, and the resistor,
capacitor and HBT corners of the kit vary apart from one another. This study runs each block's shortest bench
once at the crossings those ranges allow. It is a record, run outside CI.

Command and configuration
-------------------------

::

    make crossings

The target runs ``studies/crossings.sh``, which calls ``signoff sim`` for the benches nor3, cs_driver, servo,
column and offset (``--samples 0``, the nominal run) with ``studies/crossings.toml``, and the plane bench with
``studies/crossings_plane.toml``, at each corner of ``studies/crossing_corners.toml``, four corners at a time. Each
bench's output is kept in build/crossings/BENCH.CORNER.txt. The target fails when any bench fails to run or any
row is missed; it fails now because servo_startup_current is missed, as in the sign-off. The column bench's figures
below come from ``signoff sim studies/crossings.toml column --corner CORNER`` at each corner, run again after its
start took the default solver before KLU. The read's Vce comes from ``signoff sim studies/crossings.toml read4g
--corner CORNER`` at the crossings with 2.625 V, which the target does not run.

The rows servo_startup_current, servo_startup_surge and servo_startup_vce run at both 2.375 V and 2.625 V at every
corner, so at the crossings they give the worse of the two supplies, whatever the corner's own supply.

Results
-------

.. list-table:: Corners
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors
     - Capacitors
     - HBT
   * - slow_cold_high
     - ss
     - 2.625
     - -40
     - wcs
     - wcs
     - wcs
   * - fast_hot_low
     - ff
     - 2.375
     - 85
     - bcs
     - bcs
     - bcs
   * - fast_cold_low
     - ff
     - 2.375
     - -40
     - bcs
     - bcs
     - bcs
   * - fast_cold_high
     - ff
     - 2.625
     - -40
     - bcs
     - bcs
     - bcs
   * - slow_hbt_fast_passive_cold
     - ss
     - 2.375
     - -40
     - bcs
     - bcs
     - wcs
   * - slow_hbt_fast_passive_hot
     - ss
     - 2.375
     - 85
     - bcs
     - bcs
     - wcs
   * - fast_hbt_slow_passive_cold
     - ff
     - 2.625
     - -40
     - wcs
     - wcs
     - bcs
   * - fast_hbt_slow_passive_hot
     - ff
     - 2.625
     - 85
     - wcs
     - wcs
     - bcs
   * - typical_cold_high
     - tt
     - 2.625
     - -40
     - typical
     - typical
     - typical
   * - typical_hot_low
     - tt
     - 2.375
     - 85
     - typical
     - typical
     - typical

Every block reached its operating point at every crossing, except the column bench at the two fast, cold
crossings (below). The table gives each row's figure. In the headings SHFP is slow HBT with fast passives and
FHSP fast HBT with slow passives.

.. list-table:: Rows at the crossings (``make crossings`` on this circuit)
   :header-rows: 1
   :widths: 22 8 8 8 8 8 8 8 8 8 8

   * - Row (limit)
     - slow cold 2.625 V
     - fast hot 2.375 V
     - fast cold 2.375 V
     - fast cold 2.625 V
     - SHFP cold
     - SHFP hot
     - FHSP cold
     - FHSP hot
     - typical cold 2.625 V
     - typical hot 2.375 V
   * - nor3_input_vbc (at most 0.35 V)
     - 0.331
     - 0.278
     - 0.286
     - 0.286
     - 0.281
     - 0.273
     - 0.337
     - 0.330
     - 0.309
     - 0.301
   * - select_settling (at most 10 mV)
     - 0.71
     - 2.16
     - 1.73
     - 1.66
     - 0.58
     - 0.00
     - 1.81
     - 1.57
     - 1.26
     - 1.04
   * - select_unselected_margin (at least 300 mV)
     - 419
     - 327
     - 353
     - 352
     - 345
     - 309
     - 426
     - 409
     - 387
     - 362
   * - servo_phase_margin (at least 45 deg)
     - 97.9
     - 101.2
     - 104.6
     - 106.2
     - 103.0
     - 100.0
     - 99.6
     - 93.1
     - 105.3
     - 86.7
   * - servo_startup (at most 3 mV)
     - 1.20
     - 0.08
     - 0.59
     - 0.62
     - 0.59
     - 0.13
     - 1.18
     - 0.09
     - 0.60
     - 0.52
   * - servo_startup_surge (at most 4 mA)
     - 1.98
     - 1.48
     - 1.76
     - 1.76
     - 2.30
     - 2.57
     - 1.45
     - 0.42
     - 1.87
     - 0.26
   * - servo_startup_current (at most 16 mA)
     - 17.47, missed
     - 18.20, missed
     - 18.51, missed
     - 18.51, missed
     - 19.07, missed
     - 19.13, missed
     - 17.06, missed
     - 15.79
     - 17.86, missed
     - 16.08, missed
   * - servo_startup_vce (at most 1.5 V)
     - 1.437
     - 1.420
     - 1.366
     - 1.366
     - 1.350
     - 1.414
     - 1.446
     - 1.442
     - 1.411
     - 1.390
   * - pullup_headroom (at most 0.15 V)
     - 0.072
     - 0.077
     - no figure
     - no figure
     - 0.035
     - 0.062
     - 0.073
     - 0.118
     - 0.057
     - 0.092
   * - plane_sense_swing (at least 80 mV)
     - 128.8
     - 92.7
     - 103.1
     - 103.9
     - 100.1
     - 80.6
     - 126.7
     - 126.0
     - 117.1
     - 106.5

The nominal latch offset (offset bench without mismatch) stays within 0.1 mV at every crossing.

.. list-table:: Largest npn13G2 Vce over the 4 GHz read (read4g, plane 0 extracted)
   :header-rows: 1
   :widths: 40 15 15 30

   * - Corner
     - Vce
     - Bit errors
     - Device
   * - slow_cold_high (ss, wcs, 2.625 V, -40 C)
     - 1.422 V
     - 0
     - xrom.xbias.xqf
   * - fast_cold_high (ff, bcs, 2.625 V, -40 C; vce_max_fast_cold of the sign-off)
     - 1.355 V
     - 0
     - xrom.xbias.xqf
   * - fast_hbt_slow_passive_cold (ff, wcs, 2.625 V, -40 C)
     - 1.430 V
     - 0
     - xrom.xbias.xqf
   * - fast_hbt_slow_passive_hot (ff, wcs, 2.625 V, 85 C)
     - 1.438 V
     - 0
     - xrom.xbias.xqf
   * - typical_cold_high (tt, 2.625 V, -40 C)
     - 1.398 V
     - 0
     - xrom.xbias.xqf

What the crossings showed
-------------------------

- No npn13G2 exceeds 1.5 V at any crossing. The servo bench's largest Vce while VCC is within its range, the
  start-up from a 1 us ramp included, is at most 1.446 V (FHSP cold), and the settled read at the 2.625 V crossings
  at most 1.438 V (FHSP hot), both on the VSH follower QF. Before the servo's first stage got a diode in each
  collector path, the servo bench gave 1.730 V at slow_cold with 2.625 V and the read 1.609 V at fast_cold_high
  (doc/notes/servo-input-vce.md).
- The column bench has no figure at the two fast, cold crossings. At fast_cold_low its start run without
  self-heating finds no operating point with the default solver and the KLU run that follows finds it, but the
  sign-off voids a run whose output holds an ngspice error; at fast_cold_high the default solver's start had not
  ended after 11 minutes and was stopped. The same start with KLU first failed at three other crossings and at
  slow_cold. Both are listed in signoff/pending.
- Three rows hold with less than 4 % margin at a crossing: plane_sense_swing at SHFP hot (80.6 mV against 80 mV),
  select_unselected_margin at SHFP hot (309.1 mV against 300 mV) and servo_startup_vce at FHSP cold (1.446 V
  against 1.5 V). None of these corners is in the sign-off; a later change to the line current, delta or the sense
  amplifier's series resistors must be checked here again.
- servo_startup_current is missed at every crossing but FHSP hot, as at every sign-off corner but slow_hot, and
  is worst with slow transistors and fast passives at 85 C (19.13 mA). Its surge above the settled current stays at most 2.57 mA.
