# Changelog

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
