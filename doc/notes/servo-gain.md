# Select servo gain and margin

A single-stage servo amplifier reached only about 28 of loop gain. At slow_hot its input pair saturated and the
replica select node sat 14 mV above VBL. After the cs_driver's shift resistor changed from 3 k to 2 k, the
two-stage version had only 8 degrees of phase margin at slow_hot.

Fix: two stages, the second against a quiet replica of the balanced input half, with a 5 pF Miller capacitor and
a 5.2 k zero resistor. The servo bench gives 74.7 to 118.3 degrees of phase margin and at most 0.89 mV of final
error over the four corners (`signoff run`, rows servo_stability and servo_startup_error). Rerun the servo bench
at slow_hot first whenever the cs_driver changes.
