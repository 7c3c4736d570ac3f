# Read run time

The first read at 4 GHz with a 2 ps print step took 460 s of ngspice time at tt, because ngspice caps its
internal step at the print step and 25 ns needed at least 12,600 points. With a 5 ps step the same run took 277 s
alone and gave the same figures within 0.5 ps (access 84.6 ps against 84.4 ps, swing 115.04 mV against 115.04 mV).
In the three CI runs of this release, with eight simulations side by side, read4g took 382 to 450 s at tt,
453 to 598 s at slow_cold and 506 to 625 s at slow_hot, against a target of 6 minutes on one thread. The target is still missed under
load.
