read at 4 GHz

* supply and reference
vcc vcc 0 {vdd}
iref vcc iref {iref}
rref vcc iref 1meg

* ROM
.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/column_decoder.spice
.include $ROOT/build/spice/plane0.spice
.include $ROOT/build/spice/plane1.spice
.include $ROOT/build/spice/plane2.spice
.include $ROOT/spice/rom.spice
xrom a0 a0_n a1 a1_n a2 a2_n a3 a3_n a4 a4_n a5 a5_n clk clk_n q0 q0_n q1 q1_n q2 q2_n iref vcc 0 rom
* Start the latches from a defined state: the slave stage holds while the clock is low, and an operating point
* started from the balance of its cross-coupled pair may not converge.
.nodeset v(q0)={vdd} v(q0_n)={vdd-0.3} v(q1)={vdd} v(q1_n)={vdd-0.3} v(q2)={vdd} v(q2_n)={vdd-0.3}

* address and clock pins
.include $ROOT/build/stim/read4g.spice

* output loads: one DAC switch pair with its tail, and the wire
* The tail is a resistor that draws about 0.6 mA: an ideal current source on the emitters leaves their node
* without a DC path whenever an iteration turns the pair off.
xdac0p vcc q0 dac0 0 npn13G2
xdac0n vcc q0_n dac0 0 npn13G2
rdac0 dac0 0 {(vdd-0.85)/0.6m}
cload0p q0 0 20f
cload0n q0_n 0 20f
xdac1p vcc q1 dac1 0 npn13G2
xdac1n vcc q1_n dac1 0 npn13G2
rdac1 dac1 0 {(vdd-0.85)/0.6m}
cload1p q1 0 20f
cload1n q1_n 0 20f
xdac2p vcc q2 dac2 0 npn13G2
xdac2n vcc q2_n dac2 0 npn13G2
rdac2 dac2 0 {(vdd-0.85)/0.6m}
cload2p q2 0 20f
cload2n q2_n 0 20f

.include $ROOT/build/spice/read_saves.spice

.control
set num_threads=1
tran 5p 25.25n
write read4g.raw
.endc
.end
