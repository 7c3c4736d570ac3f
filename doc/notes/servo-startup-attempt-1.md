# Servo start-up current, attempt 1: comparator clamp with a VBS floor

Part of servo-startup-surge.md. Run on the servo bench at tt (`signoff sim signoff/drover_rom.toml servo --corner tt`).

A comparator compared the replica select node SREP with VBL + 100 mV and, through a follower, held VSH up; a
floor from VBS kept VSH above 0.59 V. During the ramp the comparator's load node K started more than 0.7 V below
where the clamp acts, so the clamp engaged late.

| clamp loop compensation | clamp loop phase margin | peak supply current |
| --- | --- | --- |
| none | none, the clamp rang | 21.0 mA |
| 0.2 pF with 20 k | 48 deg | 24.5 mA |
| 0.5 pF with 59 k | 59 deg | 27.7 mA |

Result: 21.0 to 27.7 mA against 16 mA.
