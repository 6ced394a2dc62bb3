# bootstrap: failures met during design

## Gate drive 15% short

With a 384 fF boost capacitor the gate reached only VIN + 1.05 V at tt. The shortfall is plain charge sharing with about 55 fF on VG that does not move with the input (switch overlap, the pull-down drain and wiring), and at the start of track the bottom plate was pushed to -0.48 V.

Fix: 1.54 pF (32 um by 32 um), about 25 times the VG load. The gate error is now 3.4% to 4.3% over the four corners.

## Turn-off 82 ps

A cascode pull-down switched by an inverter on SMP needed the inverter delay plus the discharge of two 6 um devices in series.

Fix: one NMOS from VG to SMP with its gate at VDD. VG starts to fall with the SMP edge, and the clkgen SMP driver sinks the charge. Its bulk is tied to SMP, so the device needs an isolated p-well. Turn-off is 28 ps to 39 ps from an ideal SMP edge, and 32 ps to 69 ps when SMP comes from clkgen with both bootstraps on it.
