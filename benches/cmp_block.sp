cmp block bench

.param vcm=0.35 vd=1m clk0=0

* SOURCES
VDD vdd 0 {vdd}
VP srcp 0 dc {vcm+vd/2} ac 0.5
VM srcm 0 dc {vcm-vd/2} ac -0.5
RP srcp inp_s 50
RM srcm inm_s 50

* SEGMENT PLATES
* The plate switch opens at 0.5 ns and CLK rises at 0.8 ns, as after a threshold settles.
VTRK trk 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0)
XSWP inp_s trk plp 0 sg13_lv_nmos w=2u l=0.13u mm_ok=0
XSWM inm_s trk plm 0 sg13_lv_nmos w=2u l=0.13u mm_ok=0
CSEGP plp 0 80f
CSEGM plm 0 80f
CwP plp 0 10f
CwM plm 0 10f
VIP plp gp 0
VIM plm gm 0

* DUT
VCLK clksrc 0 PWL(0 {clk0} 0.8n {clk0} 0.85n {vdd} 2.6n {vdd} 2.65n 0)
RCLK clksrc clk 50
XDUT vdd 0 gp gm clk ou od cmp
CLU ou 0 4f
CLD od 0 4f

.option method=gear reltol=1e-4
.save v(vdd) v(clk) v(ou) v(od) v(plp) v(plm) v(gp) v(gm) i(VIP)

.control
* input capacitance in reset and after a decision
op
let vsup = v(vdd)
let half = vsup / 2
set vsupply = "$&vsup"
set vhalf = "$&half"
ac lin 1 1g 1g
let cr = 1e15 * imag(i(vip)) / (2 * pi * 1e9 * real(v(gp)))
echo "c_in_reset_ff = $&cr"
alterparam clk0 = $vsupply
reset
op
ac lin 1 1g 1g
let ch = 1e15 * imag(i(vip)) / (2 * pi * 1e9 * real(v(gp)))
echo "c_in_hold_ff = $&ch"
alterparam clk0 = 0

* offset by bisection, 12 steps over +-30 mV
set lo = -0.03
set hi = 0.03
repeat 12
  let mid = ($lo + $hi) / 2
  set midv = "$&mid"
  alterparam vd = $midv
  reset
  tran 4p 1.8n
  meas tran fin find v(ou) at=1.75n
  if fin > $vhalf
    set hi = "$midv"
  else
    set lo = "$midv"
  end
end
let off = 500 * ($lo + $hi)
echo "offset_mv = $&off"
set offv = "$&off"

* decision times and kickback, 1 mV and 0.1 mV past the trip point
let vd1 = $offv / 1000 + 1m
set vd1v = "$&vd1"
alterparam vd = $vd1v
reset
tran 2p 2.5n
meas tran tclk when v(clk)=$vhalf rise=1
meas tran tou when v(ou)=$vhalf rise=1
meas tran loser max v(od)
meas tran pbefore find v(plp) at=0.79n
meas tran mbefore find v(plm) at=0.79n
meas tran pafter find v(plp) at=2.5n
meas tran mafter find v(plm) at=2.5n
let decision = (tou - tclk) * 1e12
let kick = 90 * ((pafter - mafter) - (pbefore - mbefore))
let cmstep = 500 * ((pafter + mafter) - (pbefore + mbefore))
let losermv = 1000 * loser
echo "decision_ps = $&decision"
echo "kickback_fc = $&kick"
echo "kick_cm_mv = $&cmstep"
echo "loser_peak_mv = $&losermv"
let vd01 = $offv / 1000 + 0.1m
set vd01v = "$&vd01"
alterparam vd = $vd01v
reset
tran 2p 2.5n
meas tran tclk when v(clk)=$vhalf rise=1
meas tran tou when v(ou)=$vhalf rise=1
let decision01 = (tou - tclk) * 1e12
echo "decision_01mv_ps = $&decision01"

.endc
.end
