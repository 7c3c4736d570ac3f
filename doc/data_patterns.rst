Data patterns
=============

Each bit plane of drover-rom has eight columns of eight npn13G2 cells. A cell's base is on the word line of its
row, and its emitter is on the high line H of its column to store a 1 or on the low line L to store a 0. In a
read, the selected cell holds its own line one Vbe below the word line, and the pull-up of the other line carries
that line's 0.6 mA into its data line (DH or DL). The sense amplifier turns the difference of the two data-line
currents into the latch input.

The sign-off reads the ROM with the quarter-sine table in the array, so its margins could owe something to that
table. This study rewrites bit plane 0 with patterns that stress the array and reads each one at slow_hot, the
corner with the least speed and swing. The read must not depend on the stored data, so every pattern must read
without a bit error and with margins close to those of the sine table.

Patterns
--------

Planes 1 and 2 keep the sine table in every run. Plane 0 is written from the pattern by the plane writer, with
the wire loads that plane 1 carries (the floorplan loads, raised to those of the extracted plane 0). Rows and
columns are counted from 0.

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Pattern
     - Plane 0
     - Why it is hard
   * - sine
     - the sine table
     - It is the reference. Plane 0 is read from its schematic with the same loads as in the other runs, so the
       comparison is like for like.
   * - columns
     - even columns all on H, odd columns all on L
     - Every cell of a column is on one line. The line that carries the pull-up current has no cell at all, and
       the other line carries eight emitters. Plane 0 changes on every read of the ascending sweep.
   * - rows
     - even rows all ones, odd rows all zeros
     - It holds all-ones and all-zeros rows, and every column alternates line from row to row. Plane 0 holds one
       value for eight reads and then changes together with the word line.
   * - checkerboard
     - ones and zeros alternate along every row and every column
     - Every column alternates line from row to row, and plane 0 changes on every column step within a row.
   * - diagonal
     - a 1 where the row equals the column, 0 elsewhere
     - Each column has a lone cell on H and seven on L. When the lone 1 is read, the seven unselected cells sit
       on the pull-up's line with their bases 150 mV below the pull-up's base. At 85 C each of them takes about
       0.8 % of the line current to the array rail, which the data line loses.
   * - inverse_diagonal
     - the complement of diagonal
     - The same case with the lone cell on L.

Running the study
-----------------

Build the project and run every pattern with::

    make patterns

For each pattern in turn, the target writes plane 0 and the stored words into build/patterns, lists the nodes and
npn13G2 of that schematic plane 0 for the saves and the Vce measurement, and runs::

    signoff sim studies/pattern.toml pattern --corner slow_hot

The testbench benches/pattern.sp is the 4 GHz read testbench with plane 0 taken from build/patterns. It has the
same stimulus, output loads and saved nodes. Its post script compares every latched bit with the pattern's stored
words (``drover.read --table``). Because every run rewrites build/patterns and reuses signoff's run folder, the
patterns must run one at a time.

The configuration studies/pattern.toml includes the locked limits for their corners only and has no rows of its
own, so a run is a record and not a sign-off. It reads plane 0 from its schematic, whereas the sign-off reads the
drawn plane 0 extracted, so the sine run of this study is the reference here and not the sign-off figure.

The target keeps its results under build/patterns:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - NAME.txt
     - the output that ``signoff sim`` printed for pattern NAME
   * - NAME.read.txt
     - the read measurement's own output, with the worst transition of every plane
   * - summary.txt
     - one line per pattern

The target fails if a run or a measurement fails, or if any pattern reads with a bit error.

Results
-------

The results below are from the run of ``make patterns`` of release 0.2.0, with the select driver of that
release. All runs are at slow_hot (ss, 2.375 V, 85 C, wcs), with the ascending sweep and the column 7 to 0 and 3 to 4
steps of every row at 4 GHz. The access is from the address edge to half the settled swing at the latch input,
and the sense swing is the smallest differential swing at the sense-amplifier input at the sampling edge. Both are
the worst over all three planes. Because planes 1 and 2 are the same in every run, plane 0's own worst cases are
given too.

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 18 12 20 16

   * - Pattern
     - Bit errors
     - Access (ps)
     - Worst transition
     - Sense swing (mV)
     - Plane 0 access (ps)
     - Plane 0 swing (mV)
   * - sine
     - 0
     - 132.5
     - 63 to 0, plane 0
     - 117.8
     - 132.5 (63 to 0)
     - 117.8 (address 21)
   * - columns
     - 0
     - 128.5
     - 63 to 0, plane 2
     - 118.4
     - 100.0 (3 to 4)
     - 125.7 (address 0)
   * - rows
     - 0
     - 128.4
     - 63 to 0, plane 2
     - 118.4
     - 113.2 (63 to 0)
     - 122.0 (address 7)
   * - checkerboard
     - 0
     - 128.4
     - 63 to 0, plane 2
     - 118.4
     - 124.2 (3 to 4)
     - 119.1 (address 7)
   * - diagonal
     - 0
     - 135.0
     - 7 to 0 in row 0, plane 0
     - 115.8
     - 135.0 (7 to 0)
     - 115.8 (address 27)
   * - inverse_diagonal
     - 0
     - 135.0
     - 7 to 0 in row 0, plane 0
     - 115.8
     - 135.0 (7 to 0)
     - 115.8 (address 27)

Every pattern reads without a bit error, within the 160 ps access limit and above the 80 mV swing limit.

With columns, rows and checkerboard in plane 0, plane 0 is faster than with the sine table and its swing is
larger, so the worst access of the ROM moves to plane 2 on the 63 to 0 step. A column with all its cells on one
line is the easiest case for the sense amplifier, because the pull-up's line then has no unselected cell on it.

The diagonal is the only pattern with a smaller margin than the sine table, by 2.5 ps of access and 2.1 mV of
swing. Its smallest swing is at address 27, the lone 1 of column 3, with seven unselected cells on the pull-up's
line. The sine table's own smallest swing, at address 21, is the same kind of read with five unselected cells on
that line, so the diagonal adds two cells, about 1.5 % of the line current. Its slowest read is the 7 to 0 step in
row 0, where plane 0 changes from 0 to the lone 1 of column 0. Both differences are small against the limits, so
the read does not rely on the sine table for its margins.

The inverse diagonal gives the same figures as the diagonal to the last printed digit. Plane 0 is symmetric
between its H and L sides (pull-ups, line sources, wire loads and sense-amplifier inputs), so the complement only
turns the sign of every plane 0 waveform.

The largest npn13G2 Vce was 1.271 V in every run, so it does not depend on the stored data. Each read took 217 to
445 s of ngspice time on one thread, while a CI run shared the machine.
