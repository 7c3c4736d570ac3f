# Read run time

The first read at 4 GHz with a 2 ps print step took 460 s of ngspice time at tt, because ngspice caps its
internal step at the print step and 25 ns needed at least 12,600 points. With a 5 ps step the same run took 277 s
alone and gave the same figures within 0.5 ps (access 84.6 ps against 84.4 ps, swing 115.04 mV against 115.04 mV).
In the three CI runs of this release, with eight simulations side by side, read4g took 382 to 450 s at tt,
453 to 598 s at slow_cold and 506 to 625 s at slow_hot, against a target of 6 minutes on one thread. The target is still missed under
load.

In release 0.2.0, with plane 0 extracted and the fast_hot read added, two clean-clone CI runs gave read4g 387 s at
tt, 879 s at slow_cold, 410 s at slow_hot and 479 s at fast_hot when CI had the machine alone (17 minutes in all),
and 802 to 1378 s when studies ran beside it (25 minutes). The read benches now allow 25 minutes each.
