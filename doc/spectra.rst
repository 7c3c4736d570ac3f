Output spectra
==============

The synthesizer around drover-rom has an 8-bit phase accumulator clocked by a 1 GHz word clock. On each word
clock it forms four phases p, p + F, p + 2F and p + 3F (mod 256) for the frequency control word F, and a 4:1
serializer puts them onto the ROM address one after the other at 4 GHz. Bit 7 of a phase is the sign, and bit 6
mirrors the six address bits into the quarter wave. For a stored word M, the signed output is M + 1/2 when the
sign is 0 and -(M + 1/2) when it is 1, because the table carries a half-step phase offset. The output repeats
after 256 / gcd(F, 256) samples, and its carrier is at F / 256 of the 4 GS/s rate.

The spectra on this page come from the real-number model of the ROM (model/drover_rom.sv) driven by the phase
accumulator (logic/phase_accumulator.sv) in Verilator. They show what the stored table and the logic deliver. The
analog read, the output DAC and clock jitter are not part of them.

How the spectrum is made
------------------------

The logic bench (logic/tb/logic_bench.sv) holds the accumulator, a behavioural serializer and the model. The
serializer drives each address 30 ps after the rising ROM clock edge, as the read benches do, and the model
latches its word at the next rising edge with its typical stage delays. The sign is delayed by one ROM clock so
that it lines up with Q. The accumulator is pipelined, so each word's addresses and signs leave it 16 word
clocks after the word is sampled, and the bench allows for that. After a synchronous reset, the bench writes the signed output of every ROM clock, lane 0
of the first word clock first. While it runs, it also checks the accumulator, every lane's address and sign, and
every ROM output against the reference of drover/logic_reference.py.

Each record holds 4096 samples, which is a whole number of periods for every word, so every line of the spectrum
falls on an FFT bin and no window is used. The spectrum is given in dB below the carrier bin (dBc) from DC to
2 GHz. The spurious-free dynamic range (SFDR) is the carrier over the largest other bin, DC included.

The ideal spectrum is computed from the same 3-bit table (drover/table.py) in Python, without the model. The
model's sequence is also compared with the ideal one sample by sample.

Results
-------

.. list-table:: SFDR at 4 GS/s, 4096 samples
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - F
     - Carrier (MHz)
     - Model SFDR (dBc)
     - Ideal SFDR (dBc)
     - Largest spur (MHz)
     - Model equals ideal
   * - 1
     - 15.625
     - 35.794
     - 35.794
     - 109.375
     - 4096 of 4096 samples
   * - 18
     - 281.250
     - 35.620
     - 35.620
     - 1968.750
     - 4096 of 4096 samples
   * - 37
     - 578.125
     - 35.794
     - 35.794
     - 46.875
     - 4096 of 4096 samples
   * - 127
     - 1984.375
     - 35.794
     - 35.794
     - 1890.625
     - 4096 of 4096 samples

The model reads every address in time at 4 GHz, so its output equals the ideal table's output and the two spectra
are the same. The SFDR of about 35.8 dBc comes from the 3-bit magnitude alone, because every accumulator bit
reaches the ROM and the phase is not truncated.

.. figure:: figures/spectra.png

   Output spectra of the model (lines) and of the ideal table (circles) for four frequency control words.

Running the spectra
-------------------

Build the spectra and the figure with::

    make spectra

which runs::

    .venv/bin/python -m drover.spectra --out build/spectra --figure doc/figures/spectra.png

The figures are printed as ``sfdr_dbc_F<word>``, ``ideal_sfdr_dbc_F<word>`` and ``differing_samples_F<word>``
and written to build/spectra/spectra.txt. The bench and the model's output are kept in build/spectra/bench. The
command fails when the bench cannot be built or run, or when its output cannot be read.

You can choose other words with ``--words`` and a longer record with ``--samples`` (a multiple of 256).
Because the sequence is periodic, a longer record gives the same SFDR and only reads more addresses through the
model. A record of 65536 samples is run outside CI with::

    .venv/bin/python -m drover.spectra --out build/spectra/long --samples 65536
