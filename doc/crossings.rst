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
row is missed; it fails now because servo_startup_current is missed at every corner, as in the sign-off.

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

The rows servo_startup_current and servo_startup_surge run at both 2.375 V and 2.625 V at every corner, so at
the crossings they give the worse of the two supplies, whatever the corner's own supply.

Results
-------

Every block works at every crossing: each bench reached its operating point and printed every figure, and the
plane bench read its plane without a bit error at every corner. The table gives each row's figure. In the headings
SHFP is slow HBT with fast passives and FHSP fast HBT with slow passives.

.. list-table:: Rows at the crossings (run of ``make crossings`` of this release)
   :header-rows: 1
   :widths: 22 10 9 9 9 9 9 9 9 9

   * - Row (limit)
     - slow cold 2.625 V
     - fast hot 2.375 V
     - fast cold 2.375 V
     - fast cold 2.625 V
     - SHFP cold
     - SHFP hot
     - FHSP cold
     - FHSP hot
   * - nor3_input_vbc (at most 0.35 V)
     - 0.331
     - 0.278
     - 0.286
     - 0.286
     - 0.281
     - 0.273
     - 0.337
     - 0.330
   * - select_settling (at most 10 mV)
     - 0.71
     - 2.16
     - 1.73
     - 1.66
     - 0.58
     - 0.004
     - 1.81
     - 1.57
   * - select_unselected_margin (at least 300 mV)
     - 419
     - 327
     - 353
     - 352
     - 345
     - 309
     - 426
     - 409
   * - servo_phase_margin (at least 45 deg)
     - 100.3
     - 104.5
     - 108.3
     - 111.5
     - 106.4
     - 103.0
     - 102.1
     - 95.3
   * - servo_startup (at most 3 mV)
     - 0.78
     - 0.08
     - 0.57
     - 0.61
     - 0.57
     - 0.13
     - 0.77
     - 0.32
   * - servo_startup_surge (at most 4 mA)
     - 2.43
     - 1.03
     - 3.33
     - 3.33
     - 3.34
     - 1.35
     - 2.52
     - 1.72
   * - servo_startup_current (at most 16 mA)
     - 18.18, missed
     - 17.59, missed
     - 20.31, missed
     - 20.31, missed
     - 20.19, missed
     - 17.70, missed
     - 18.42, missed
     - 17.20, missed
   * - pullup_headroom (at most 0.15 V)
     - 0.105
     - 0.104
     - 0.066
     - 0.068
     - 0.063
     - 0.089
     - 0.106
     - 0.149
   * - plane_sense_swing (at least 80 mV)
     - 128.7
     - 92.6
     - 103.0
     - 103.8
     - 100.1
     - 80.4
     - 126.6
     - 126.1

The nominal latch offset (offset bench without mismatch) stays within 0.1 mV at every crossing.

What the crossings showed
-------------------------

- select_unselected_margin was 298.8 mV at SHFP hot in the first run, against at least 300 mV. The unselected
  select node sits below VBL by the switch current times the driver's load resistor RL, and with fast passives
  and slow transistors at 85 C that product came out short. RL was lengthened from 2.31 to 2.40 um (667 to
  690 ohm), which gives 309.1 mV there and 323.9 mV at fast_hot, with Q2's Vbc still below 0.35 V. The sign-off
  has no such corner, so the case is listed in signoff/pending.
- Three rows hold with little margin at a crossing: plane_sense_swing at SHFP hot (80.4 mV against 80 mV,
  0.5 %), pullup_headroom at FHSP hot (0.149 V against 0.15 V, 0.4 %) and select_unselected_margin at SHFP hot
  (309.1 mV against 300 mV, 3 %).
  None of these corners is in the sign-off; a later change to the line current, delta or the sense amplifier's
  series resistors must be checked here again.
- servo_startup_current is missed at every crossing, as at every sign-off corner, and is worst with fast
  transistors at -40 C and 2.625 V (20.3 mA): the settled current of the selected column is higher there. Its
  surge above the settled current stays at most 3.34 mA.
