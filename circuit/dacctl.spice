.subckt dacctl VDD VSS OU OD DL EN HOLD U UB D DB C

* DECISION LATCH
* D = OD*EN + DL*!U and U = OU*EN*!D. Once either is set the other is locked out,
* so a decision arriving after the deadline cannot change the subtraction. EN low
* keeps the segment neutral while its comparator still runs (segment 4 in CAL).
* All four latch nodes drive unit switches of the C-DAC directly; the threshold
* phase itself is gated by the shared reference switches in the C-DAC.
XDB DB OD EN DL UB VDD VSS sg13g2_a22oi_1
XD D DB VDD VSS sg13g2_inv_2
XUB UB OU DB EN VDD VSS sg13g2_nand3_1
XU U UB VDD VSS sg13g2_inv_2

* COARSE OUTPUT
* U clears when the comparator resets, ahead of CAP, so C is U through a latch that
* closes at the CLK rising edge (HOLD high) and opens again at the next sampling edge.
XC C U HOLD VDD VDD VSS sg13g2_dllrq_1

* ESTIMATED WIRING
* gate runs to both C-DAC halves, about 40 um each
CwU U VSS 6f
CwUB UB VSS 6f
CwD D VSS 6f
CwDB DB VSS 6f
.ends dacctl
