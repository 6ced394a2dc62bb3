bootstrap block bench

* SUPPLY AND INPUT
VDD vdd 0 {vdd}
VSRC src 0 PWL(0 0.35 4.0n 0.35 4.2n 0.18 9.0n 0.18 9.2n 0.52 14.0n 0.52 14.2n 0.18)
RSRC src vin 50

* SAMPLING CLOCK
* SMP is high (track) for 2.0 ns of each 5 ns period, as clkgen makes it.
VCLK clk 0 PULSE(0 {vdd} 0.5n 50p 50p 1.95n 5n)
RCLK clk smp 50

XDUT vdd 0 vin smp vg bootstrap

* SAMPLING SWITCHES AND BOTTOM PLATES
* 15 identical switches of the side share gate, input and plate potential.
XSW vin vg plate 0 sg13_lv_nmos w=0.6u l=0.13u m=15
CPLATE plate 0 640f
CwVG vg 0 15f
* Plates sit at a reference level in hold, so every track starts with a real step.
VREF ref 0 0.35
VHLD hold 0 PULSE({vdd} 0 0.45n 50p 50p 2.05n 5n)
XREF ref hold plate 0 sg13_lv_nmos w=4u l=0.13u

.option method=gear reltol=1e-4
.tran 2p 20n
.save v(vin) v(vg) v(smp) v(plate) v(vdd)

* GATE DRIVE, SECOND HALF OF EACH TRACK
.meas tran drive2 min par('v(vg)-v(vin)') from=6.5n to=7.45n
.meas tran drive3 min par('v(vg)-v(vin)') from=11.5n to=12.45n
.meas tran drive4 min par('v(vg)-v(vin)') from=16.5n to=17.45n
.meas tran gate_error_pct param='100*(1 - min(drive2, min(drive3, drive4))/vdd)'

* TURN-OFF
.meas tran fall2 when v(smp)='vdd/2' fall=2
.meas tran off2 when par('v(vg)-v(vin)')=0.3 fall=2
.meas tran fall3 when v(smp)='vdd/2' fall=3
.meas tran off3 when par('v(vg)-v(vin)')=0.3 fall=3
.meas tran fall4 when v(smp)='vdd/2' fall=4
.meas tran off4 when par('v(vg)-v(vin)')=0.3 fall=4
.meas tran turnoff_ps param='1e12*max(off2-fall2, max(off3-fall3, off4-fall4))'
.end
