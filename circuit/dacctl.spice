.subckt dacctl VDD VSS OU OD DL EN HOLD U UB D DB C

* DECISION LATCH
* D = (OD*EN + DL)*!U and U = OU*EN*!D + DL*U. Once either is set the other is locked out,
* so a decision arriving after the deadline cannot change the subtraction, nor can a
* comparator that was reset undecided and resolves late. Both hold while
* DL is high, so the comparators can reset at the deadline, and both return to neutral when
* DL falls. EN low keeps the segment neutral while its comparator still runs (segment 4 in CAL).
* All four latch nodes drive unit switches of the C-DAC directly; the threshold
* phase itself is gated by the shared reference switches in the C-DAC.
* Each line carries 20 fF of switch gates and 6 fF of wire, which the kit's nand3_1 and
* a22oi_1 took up to 0.7 ns to switch at ss_cold, so both gates are built here.
XDN1 DB OD DN1 VSS sg13_lv_nmos w=3u l=0.13u         ; decision down
XDN2 DN1 EN DN2 VSS sg13_lv_nmos w=3u l=0.13u
XDN3 DB DL DN2 VSS sg13_lv_nmos w=3u l=0.13u         ; deadline
XDN4 DN2 UB VSS VSS sg13_lv_nmos w=4u l=0.13u        ; shared by both set paths
XDP1 DB UB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XDP2 DP1 OD VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XDP3 DP1 EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XDP4 DB DL DP1 VDD sg13_lv_pmos w=1.12u l=0.13u
XD D DB VDD VSS sg13g2_inv_4

XUN1 UB OU UN1 VSS sg13_lv_nmos w=3u l=0.13u         ; decision up
XUN2 UN1 DB UN2 VSS sg13_lv_nmos w=3u l=0.13u
XUN3 UN2 EN VSS VSS sg13_lv_nmos w=3u l=0.13u
XUN4 UB DL UN4 VSS sg13_lv_nmos w=0.74u l=0.13u      ; hold
XUN5 UN4 U VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XUP1 UP1 OU VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XUP2 UP1 DB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XUP3 UP1 EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XUP4 UB DL UP1 VDD sg13_lv_pmos w=1.12u l=0.13u
XUP5 UB U UP1 VDD sg13_lv_pmos w=1.12u l=0.13u
XU U UB VDD VSS sg13g2_inv_4

* COARSE OUTPUT
* U clears when DL falls, ahead of CAP, so C is U through a latch that closes at the
* CLK rising edge (HOLD high) and opens again at the next sampling edge.
XC C U HOLD VDD VDD VSS sg13g2_dllrq_1

* ESTIMATED WIRING
* gate runs to both C-DAC halves, about 40 um each
CwU U VSS 6f
CwUB UB VSS 6f
CwD D VSS 6f
CwDB DB VSS 6f
.ends dacctl
