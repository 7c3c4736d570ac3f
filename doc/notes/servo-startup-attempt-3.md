# Servo start-up current, attempt 3: RKE and an 80 mV threshold (the present circuit)

Part of servo-startup-surge.md. Run on the servo bench at both ends of the supply range at every corner, in the
CI run of this release (`signoff run signoff/drover_rom.toml`).

RKE holds K 0.11 to 0.23 V below the servo output, so the clamp's follower carries at most 0.4 uA in normal
operation, and the threshold moved from 100 mV to 80 mV above VBL. The peak supply current was 16.85 to 18.18 mA
over the eight cases, and the surge above the settled current 0.23 to 2.43 mA.

The settled current itself is 15.3 to 17.4 mA, because the real column decoder always selects one column and its
six line sources draw 0.6 mA each. The 16 mA of the row was set when the bench held every column unselected, so no
clamp can meet it without leaving the selected column off, which the ROM never does.

Result: 16.85 to 18.18 mA against 16 mA; out of reach.
