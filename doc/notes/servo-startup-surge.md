# Start-up surge through the line sources (open)

During a 1 us supply ramp the replica select node sits below VBL, because even with no shift the driver cannot
reach VBL at low VCC. The servo therefore drives VSH to its floor and its Miller capacitor winds down. When VCC
arrives, VSH lags by about 0.3 V for some 200 ns, every select node rises to about 1.2 V and all 48 line sources
conduct at about 1.75 mA each. The servo bench shows a peak of 37.3 to 89.4 mA against 12.2 mA settled at tt
(`signoff run`, row servo_startup_current, limit 16 mA).

Not fixed in this release. The intended fix is an anti-windup floor on the servo output, so that VSH cannot fall
below the lowest level any corner needs (about 0.88 V) while the loop is out of range, or a start-up clamp that
holds every select node low until the servo has settled.
