* Bootstrapped gate driver for one side's sampling switches
.subckt bootstrap VDD VSS VIN SMP VG

* CLOCK INVERTER
XINN SMPB SMP VSS VSS sg13_lv_nmos w=1u l=0.13u        ; drives the bottom-plate reset only
XINP SMPB SMP VDD VDD sg13_lv_pmos w=1.5u l=0.13u

* BOOST CAPACITOR
XCB TOP BOT cap_cmim w=32u l=32u                        ; 1.54 pF, 25x the VG load for 5% gate drive

* RECHARGE IN HOLD
* The wells of the two PMOS on TOP ride on TOP, the highest node in track.
XCHG TOP VG VDD TOP sg13_lv_pmos w=1.5u l=0.13u        ; recharges Cb in the 3 ns hold
XBOT BOT SMPB VSS VSS sg13_lv_nmos w=2u l=0.13u        ; bottom plate to VSS in hold

* BOOST PATH IN TRACK
XTOP VG GT TOP TOP sg13_lv_pmos w=4u l=0.13u           ; connects Cb to VG in track
XIN BOT VG VIN VSS sg13_lv_nmos w=2u l=0.13u           ; carries the bottom plate to VIN
XGTP GT SMP VDD VDD sg13_lv_pmos w=1u l=0.13u          ; holds the TOP switch off in hold
XGTN GT SMP BOT VSS sg13_lv_nmos w=1u l=0.13u          ; TOP switch gate follows BOT in track

* GATE PULL-DOWN
* The source is SMP itself, so VG starts to fall with the SMP edge and no inverter delay.
* Bulk is tied to the source to keep drain-to-bulk below VDD + 10%, so the device must sit
* in an isolated p-well (isolbox).
XPD VG VDD SMP SMP sg13_lv_nmos w=8u l=0.13u           ; VG below VIN + 0.3 V within 50 ps

* WIRING
CwVG VG VSS 3f                                          ; estimated, inside the cell
CwTOP TOP VSS 3f                                        ; estimated
.ends
