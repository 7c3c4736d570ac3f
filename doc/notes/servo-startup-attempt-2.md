# Servo start-up current, attempt 2: a catch from IREF

Part of servo-startup-surge.md. Run on the servo bench at every corner and at fast_hot with 2.375 V.

A catch transistor from IREF held K close below the servo output during the ramp, so the clamp needed to move K
only about 0.1 V when SREP reached its threshold. The peak fell to 17.2 to 18.5 mA over the five cases. In
normal operation K then sat only 55 mV below the servo output at slow_hot and 79 mV at fast_hot, so the clamp's
follower drew about 2 uA from the servo output, which is too close to acting.

Result: 17.2 to 18.5 mA against 16 mA.
