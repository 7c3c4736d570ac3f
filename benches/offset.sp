latch input offset

.param cm={vdd-0.24} span=20m ramp=50n settle=2n per=250p

* Supply and bias cell, with the replica select driver that closes its servo
Vcc VCC 0 {vdd}
Iref VCC iref {iref}
Rref VCC iref 1meg
Xbias iref vbs vbsl vref vpu vsa vsh nrep srep VCC 0 bias
Xreplica nrep srep vsh vbs VCC 0 cs_driver

* Drive the clock pins through 100 ohm
Vck ckp 0 PULSE({vdd-0.3} {vdd} {per/2} 20p 20p {per/2-20p} {per})
Vckn ckn 0 PULSE({vdd} {vdd-0.3} {per/2} 20p 20p {per/2-20p} {per})
Rck ckp CLK 100
Rckn ckn CLK_N 100
Xclock CLK CLK_N CK CK_N vbs VCC 0 clock_buffer

* Ramp the input up and back down through 400 ohm
Vin vin 0 PWL(0 {-span} {settle} {-span} {settle+ramp} {span} {settle+2*ramp} {-span})
Bd dsrc 0 V={cm+v(vin)/2}
Bdn dsrcn 0 V={cm-v(vin)/2}
Rd dsrc D 400
Rdn dsrcn D_N 400

Xlatch D D_N CK CK_N Q Q_N vbsl VCC 0 latch
* Start the latches from a defined state: the slave stage holds while the clock is low, and an operating point
* started from the balance of its cross-coupled pair may not converge.
.nodeset v(Q)={vdd} v(Q_N)={vdd-0.3}

* Load Q with a DAC switch pair and wire
Xdac1 VCC Q dac 0 npn13G2 Nx=1
Xdac2 VCC Q_N dac 0 npn13G2 Nx=1
Idac dac 0 0.6m
Cq Q 0 20f
Cqn Q_N 0 20f

.control
set num_threads=1
save vin Q Q_N
echo "offset: ramping the input"
tran 5p 102n
let vq = v(Q)-v(Q_N)

* Take the input at the flip on each ramp. The mean cancels the latch delay and the hysteresis.
meas tran tup when vq=0 rise=1
meas tran tdown when vq=0 fall=1 from=52n
if tup < 2n or tdown < 53n
  echo "offset: no flip found on one ramp"
  let offset = 999
else
  meas tran vup find v(vin) at=tup
  meas tran vdown find v(vin) at=tdown
  let offset = 1000*(vup+vdown)/2
  echo "offset: flips at $&vup V up and $&vdown V down"
end
echo "offset_mv = $&offset"
.endc
.end
