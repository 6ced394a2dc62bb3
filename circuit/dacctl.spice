.subckt dacctl VDD VSS OU OD DL EN HOLD U UB D DB C

* DECISION LATCH
* D = OD*EN + DL*!U and U = OU*EN*!D. Once either is set the other is locked out,
* so a decision arriving after the deadline cannot change the subtraction. EN low
* keeps the segment neutral while its comparator still runs (segment 4 in CAL).
XDBL DBL OD EN DL UBL VDD VSS sg13g2_a22oi_1
XUBL UBL OU DBL EN VDD VSS sg13g2_nand3_1

* SWITCH DRIVERS
* The latch nodes stay inside the cell. Loaded with 14 um of unit switch gates, the
* nand3_1 output took 450 ps at tt and 750 ps at ss_cold to fall, so the segments
* switched after the join at ss_cold. UB and DB follow U and D one inverter later,
* which briefly joins VRT or VRB to the VCM path of one unit.
XU U UBL VDD VSS sg13g2_inv_2
XD D DBL VDD VSS sg13g2_inv_2
XUB UB U VDD VSS sg13g2_inv_2
XDB DB D VDD VSS sg13g2_inv_2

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
