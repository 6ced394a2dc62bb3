dacctl block bench

* CONVERSIONS
* Every 5 ns from 1 ns: up, down, no decision, a decision after the deadline, up again, and
* up followed by a down pulse while DL is high, as from a comparator reset undecided.
* DL rises over 200 ps (half way 0.95 ns after each start), as behind its RC tap, and a
* decision ends 50 ps after DL is half way up, earlier than any comparator output falls.
VDD vdd 0 {vdd}
VOU ou 0 PWL(0 0 1.6n 0 1.65n {vdd} 2.0n {vdd} 2.05n 0
+ 17.3n 0 17.35n {vdd} 17.6n {vdd} 17.65n 0
+ 21.6n 0 21.65n {vdd} 22.0n {vdd} 22.05n 0
+ 26.6n 0 26.65n {vdd} 27.0n {vdd} 27.05n 0)
VOD od 0 PWL(0 0 6.6n 0 6.65n {vdd} 7.0n {vdd} 7.05n 0
+ 27.5n 0 27.55n {vdd} 27.8n {vdd} 27.85n 0)
VDL dl 0 PWL(0 0 1.85n 0 2.05n {vdd} 3.8n {vdd} 3.85n 0
+ 6.85n 0 7.05n {vdd} 8.8n {vdd} 8.85n 0
+ 11.85n 0 12.05n {vdd} 13.8n {vdd} 13.85n 0
+ 16.85n 0 17.05n {vdd} 18.8n {vdd} 18.85n 0
+ 21.85n 0 22.05n {vdd} 23.8n {vdd} 23.85n 0
+ 26.85n 0 27.05n {vdd} 28.8n {vdd} 28.85n 0)
VHOLD hold 0 PWL(0 0 3.5n 0 3.55n {vdd} 6.0n {vdd} 6.05n 0
+ 8.5n 0 8.55n {vdd} 11.0n {vdd} 11.05n 0
+ 13.5n 0 13.55n {vdd} 16.0n {vdd} 16.05n 0
+ 18.5n 0 18.55n {vdd} 21.0n {vdd} 21.05n 0
+ 23.5n 0 23.55n {vdd} 26.0n {vdd} 26.05n 0
+ 28.5n 0 28.55n {vdd} 31.0n {vdd} 31.05n 0)

* DUT
* The second segment is segment 4 in calibration: EN and its deadline held low.
XDUT vdd 0 ou od dl vdd hold u ub d db c dacctl
XCAL vdd 0 ou od 0 0 hold u4 ub4 d4 db4 c4 dacctl

* LOADS
* unit switch gates of both C-DAC halves, and the encoder input
CU u 0 20f
CUB ub 0 20f
CD d 0 20f
CDB db 0 20f
CC c 0 5f
CU4 u4 0 20f
CUB4 ub4 0 20f
CD4 d4 0 20f
CDB4 db4 0 20f
CC4 c4 0 5f

.option method=gear reltol=1e-4
.tran 2p 31.5n
.save v(ou) v(od) v(dl) v(hold) v(u) v(d) v(c) v(u4) v(d4) v(c4)

* CHECKS
* Decisions held 1 ns after the deadline, C at the latest CAP plus 0.2 ns, and every
* segment neutral 0.1 ns before the next sampling edge.
.meas tran u0 find v(u) at=3n
.meas tran d0 find v(d) at=3n
.meas tran c0 find v(c) at=5.4n
.meas tran n0 find par('v(u)+v(d)') at=5.9n
.meas tran u1 find v(u) at=8n
.meas tran d1 find v(d) at=8n
.meas tran c1 find v(c) at=10.4n
.meas tran n1 find par('v(u)+v(d)') at=10.9n
.meas tran u2 find v(u) at=13n
.meas tran d2 find v(d) at=13n
.meas tran n2 find par('v(u)+v(d)') at=15.9n
.meas tran u3 find v(u) at=18n
.meas tran d3 find v(d) at=18n
.meas tran c3 find v(c) at=20.4n
.meas tran n3 find par('v(u)+v(d)') at=20.9n
.meas tran u4 find v(u) at=23n
.meas tran d4 find v(d) at=23n
.meas tran c4 find v(c) at=25.4n
.meas tran u5 find v(u) at=28n
.meas tran d5 find v(d) at=28n
.meas tran c5 find v(c) at=30.4n
.meas tran n5 find par('v(u)+v(d)') at=30.9n
.meas tran cal max par('v(u4)+v(d4)+v(c4)') from=1n to=31.5n

* SET DELAYS
* from the comparator output, or from DL for a forced decision, to the switch gate line
.meas tran tou when v(ou)='vdd/2' rise=1
.meas tran tu when v(u)='vdd/2' rise=1
.meas tran tod when v(od)='vdd/2' rise=1
.meas tran td1 when v(d)='vdd/2' rise=1
.meas tran tdl2 when v(dl)='vdd/2' rise=3
.meas tran td2 when v(d)='vdd/2' rise=2
.meas tran up_ps param='(tu-tou)*1e12'
.meas tran down_ps param='(td1-tod)*1e12'
.meas tran deadline_ps param='(td2-tdl2)*1e12'

.meas tran errors param='(u0<0.9*vdd)+(d0>0.1*vdd)+(c0<0.9*vdd)+(n0>0.1*vdd)+(u1>0.1*vdd)+(d1<0.9*vdd)+(c1>0.1*vdd)+(n1>0.1*vdd)+(u2>0.1*vdd)+(d2<0.9*vdd)+(n2>0.1*vdd)+(u3>0.1*vdd)+(d3<0.9*vdd)+(c3>0.1*vdd)+(n3>0.1*vdd)+(u4<0.9*vdd)+(d4>0.1*vdd)+(c4<0.9*vdd)+(u5<0.9*vdd)+(d5>0.1*vdd)+(c5<0.9*vdd)+(n5>0.1*vdd)+(cal>0.1*vdd)'
.end
