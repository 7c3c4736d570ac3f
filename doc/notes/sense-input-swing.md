# Sense input swing

The sense swing was first planned between the bit lines, which differ by delta by construction. The real sense
input is the pair of data lines at the common-base emitters, where a bare pair with 0.3 mA standing and 0.6 mA
more on the selected side swings only VT ln(0.9/0.3), about 28 mV at 27 C.

Fix: 150 ohm series resistors at the sense amplifier's inputs add 90 mV at 0.6 mA, and the read measurement takes
the swing between the sense amplifier's input ports. VSA stays at VCC - 0.10 V. The read gave 116.7 mV at tt,
128.7 mV at slow_cold and 118.2 mV at slow_hot (`signoff run`, read4g).
