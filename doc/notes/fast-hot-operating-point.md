# Operating points that would not converge (fixed)

The whole ROM had no operating point at fast_hot (ff, 2.625 V, 85 C, bcs), so the read rows had no figure at
the corner that binds vce_max. Later, with the real decoder in the servo bench, 5 to 6 of 30 mismatch samples at
slow_hot had none either, and the column bench had none at fast_hot. In every case dynamic gmin stepping, true
gmin stepping, source stepping and the transient operating point all failed.

## How the causes were found

Each failing netlist was reduced to its operating point alone and rerun with the npn13G2 self-heating switched
off (selft=0) on one cell, then on one device, at a time. selft=0 only located the cause; every figure is
simulated with the kit's self-heating on. Solver settings were tried on the same netlists and none was a cure:
pivrel 0.1 and 0.5, pivtol, rshunt 1e9 and 1e12, itl1 1000, gminsteps and srcsteps 50 and 100, noopiter, and the
KLU solver (which found the column bench's point at fast_hot but lost read4g's at tt to a singular matrix in the
first iteration). The NaN that the self-heating temperature limiter reports in the first iteration appears in
converging runs too and is not a cause.

## Causes and fixes

1. Array rail. Its three followers were diode-connected straight across the supply (base and collector on VCC),
   with nothing but the rail's load to limit them. selft=0 on these three devices alone let the whole ROM converge
   at fast_hot. The hazard is real as well: before the servo had its start-up clamp, the supply ramp at tt pulled
   the rail to VCC - 1.3 V and 108 mA flowed. Fix: a 46 ohm rppd emitter resistor on each follower (REa, REb,
   REc), and the start-up clamp of the select servo (servo-startup-surge.md).
2. Select driver. QD, a diode from VCC, fed the collector of the follower QF. It held that collector one Vbe below
   VCC while the base of QF sits only the level shift (0.4 to 0.6 V) below VCC, so QF of the selected column was
   saturated: by 0.24 V at slow_hot in the operating point of mismatch sample 7, and by about 0.5 V at slow_cold.
   selft=0 on QD alone cured that sample; selft=0 on any other device of the driver did not. Fix: QD is now a
   follower with its base on NP, so the collector of QF sits one Vbe below NP and moves with its base. QF is out
   of saturation at every corner and no junction is tied across the supply. All 30 samples of the servo bench at
   slow_hot now converge. The 46 ohm resistor once added in series with QD is gone.
3. Latches. The slave stage of each master-slave latch holds while the clock is low, so the balance of its
   cross-coupled pair is also a solution of the operating point. The column bench at fast_hot failed with
   self-heating on and with it off on every device, and converged once Q and Q_N of each latch had a .nodeset.
   Every bench with a latch (read4g, read5g, read6g, pattern, column, plane, offset) now gives its latches that
   defined start.

The devices that first drew suspicion, those with the largest Vce and a high-impedance base at fast_hot (the VBS
helper in the bias cell and the servo's input pair, 1.39 to 1.42 V), were not the cause: the read netlist
converges at fast_hot with their self-heating on.

## Result

In the CI run of this release read4g at fast_hot reads without a bit error (access 80.1 ps, sense swing 96.3 mV,
vce_max 1.422 V) in 963 s of ngspice time, within its 25-minute time-out. The benches' DAC loads now draw their
tail current through a resistor instead of an ideal current source, which left the emitters' node without a DC
path whenever an iteration turned the pair off; a singular matrix at those nodes showed in a failing run, but this
change alone did not make that run converge.

Still open: the column bench under mismatch at slow_hot loses its operating point in most samples, and switching
off the self-heating of either stage of the latches lets the one sample tried converge
(pullup-headroom-mismatch.md).
