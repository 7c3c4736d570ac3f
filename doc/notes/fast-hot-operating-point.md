# No operating point for the whole ROM at fast_hot (open)

At fast_hot (ff, 2.625 V, 85 C, bcs) ngspice finds no operating point for the whole ROM. Dynamic gmin stepping,
true gmin stepping and source stepping fail, the read run times out, and the read rows have no fast_hot figure.
Every block bench converges there (nor3, cs_driver, servo, column and offset), and so does the bias cell alone with
110 unit sources on VBS. The first Newton iteration at every corner reports NaN in the self-heating temperature
limiter, and at fast_hot the NaN settles in the bias cell's VBS loop (QR1, QR2 and their thermal nodes).

Tried without success, each as an operating point alone on the fast_hot read netlist: nodesets on the bias nets,
on IREF and the VBS loop, on every follower output and latch output; gminsteps=100; itl1=1000; srcsteps=100;
noopiter; gmin=1e-10; rshunt=1e8 and 1e10; ngspice's transient operating point (optran) with and without a
supply ramp of 500 ns and 1 us, which ends in "timestep too small" with NaN in the same loop.

Next step: bisect the ROM at fast_hot (bias with the decoders, then with the planes) to find the block that
breaks the loop, and check the VBS loop for a second solution under the full base-current load.
