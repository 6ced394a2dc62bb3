# cdac_half and dacctl: failures met during design

## Reference switches off at ss_cold

With the plan's references (VRT = 0.5 V, VCM = 0.35 V, VRB = 0.2 V) an NMOS switch with its gate at VDD passes 15 uS per um at 0.5 V at ss_cold (1.08 V, -40 C), and a PMOS passes less than 1 uS per um at 0.35 V. No switch of reasonable size could settle a 40 fF unit there.

Fix: VRT = 0.30 V, VCM = 0.15 V, VRB = 0.00 V and VCMV = 0.35 V, all switches NMOS. The common mode of the plates moves down by alpha x 0.2 V, which the PMOS input pairs of the comparators and VTCs accept.

## Threshold enables too slow

The first dacctl made each threshold enable with a NOR gate (THR and not U). The stacked PMOS of sg13g2_nor2_1 took 250 ps to raise the 3 um VRT switch gates, so the thresholds had not settled when the comparators fired, and the arithmetic check read the wrong coarse code.

Fix: the unit switches take their gates straight from the decision latch (U, UB, D, DB), and three shared switches per side (XT, XM, XB) open the references once THR rises. dacctl shrank from 36 to 14 transistors per segment.

## Join kicked the shared reference nodes

With 40/20/10 um shared switches and 4 um join switches the residue was still 1 mV away from its final value 200 ps after the join, because the join drives every bottom plate's current through the shared switches at once.

Fix: 80 um shared switches and 8 um join switches. The residue is within 0.08 LSB at FIRE at tt.

## Comparator kickback turned into offset

The comparators' preamps lift both plates of a segment by about 100 mV when they start. That common-mode kick flows through the bottom-plate switches, and a plate whose units sit on a weaker path (the two series VCM switches, or a narrow VRB switch) lags the other one. The nominal cmp_offset run at tt read +31.5, +16.5, -5.5, 0.5, 12.5, -9.5 and 7.5 mV for comparators 1 to 7, exactly in the order of the path mismatch of their threshold patterns.

Fix: unit switches sized for equal impedance at tt (3 um to VRT, 3 um to VRB, two 5 um in series to VCM) and shared switches of 80, 40 and 80 um. The bisection bench at the loose tolerance then read -13.5, -10.5, -2.5, -2.5, 0.5, 4.5 and 18.5 mV without mismatch at tt, part of which was the solver's steps through the latch (benches failure notes). At the fine tolerance comparators 1 and 7 read -14.5 and +9.5 mV at tt and -30.3 and +21.8 mV at ss_cold, so the balance was far from enough. The kick must be removed at its source in the comparator, which is still open (cmp failure notes).

## Residue memory at ss_hot

A 16 um top-plate reset switch left about 3 mV of the previous residue on the plates at the end of track at ss_hot, and the final residue was off by up to 1 LSB at the VTC input.

Fix: 32 um. The largest residue error at ss_hot is now about 0.2 LSB.

## Up decision lost when the comparator reset

The first dacctl latched only D. U was OU·EN·!D, so it fell when its comparator reset, and DL then forced D, which flipped the segment. The comparators therefore ran until the CLK rising edge, and at FIRE each input pair still loaded its top plate with the 42 fF that the cmp_block bench reads after a decision (15 fF in reset).

Fix: U = OU·EN·!D + DL·U, as a transistor gate beside the D gate, so both decisions hold while DL is high and clear when DL falls at the end of the conversion. The comparators now reset at the deadline (clkgen and cmp failure notes). The dacctl bench (an up and a down decision that end 50 ps after DL is half way up, no decision, an up decision after the deadline, and segment 4 in calibration) reads no errors at all four corners.

## Decision gates too slow at ss_cold

U and D each drive about 20 fF of unit switch gates in both C-DAC halves and 6 fF of wire. Through the kit's nand3_1 the dacctl bench took 398 ps from OU to U at tt, and at ss_cold U did not reach half supply within a 350 ps OU pulse. In a converter run at ss_cold U followed OU by 0.4 to 0.7 ns and D followed OD by 0.3 to 0.5 ns, and a late up decision on segment 6 (OU 70 ps after DL) left the latch metastable until D rose 1.4 ns later. This is what still moved the residue before FIRE at the slow corners (timing failure notes).

Fix: both set gates are built from transistors with 3 um NMOS, three times the kit cells, and drive the lines through sg13g2_inv_4. The dacctl bench read 152, 235, 235 and 108 ps from OU to U at tt, ss_cold, ss_hot and ff_cold, and 83 to 180 ps from OD to D.

## Late down decision on top of a held up decision

A comparator still undecided at the deadline is now reset there, and the reset itself can resolve its latch. In a three-sample run at ss_cold, comparator 6 with +164 mV at the input (its threshold plus about its systematic offset) stayed undecided through DL, and its OD rose to full swing 0.17 ns after CMPCLK fell, then returned with the reset. There D had already been forced and nothing went wrong. But D was OD·EN + DL·!U, so a late OD would set D even where U was held, and with both set the A unit's bottom plate sits between VRT and VRB. On the short ramp at ss_cold the same sample read a residue of -2.6 mV where 24 mV belonged, which fits that state, and the fitted alpha fell to 0.285.

Fix: D = (OD·EN + DL)·!U, so U locks out both ways. The dacctl bench gained a case (an up decision, then a down pulse while DL is high), which the earlier gate fails and this one meets. The set delays are 155 ps (OU to U) and 139 ps (OD to D) at tt and 240 and 215 ps at ss_cold.


## Decision at the deadline left the segment half switched (open)

At ss_cold a comparator whose input lies a few microvolts from its trip point decides as DL rises. Its OU then sets U while DL forces D, and OU stays high for about 0.7 ns, because the comparator's 0.5 um reset devices are slow there. Both set inputs of the latch are on together, UB and DB meet through their lock-out devices, and the latch, whose nodes are the 46 fF switch lines, regenerates with a time constant of about 0.3 ns. In a converter run (ramp bench on a list of held inputs, ss_cold, trim codes 3, 6 and 11, the bench's own 100 ps step) U5 and D5 crept to 0.40 and 0.26 V while FIRE rose, the residue at FIRE was 0.3 mV where +12 or -12 mV belongs, and the dllrq took C5 from U5 at 0.33 V. 81.125 mV read 38 for 40.

The thresholds bench places its samples on the nominal thresholds at tt, and the dacctl block bench ends its decisions 50 ps after DL is half way up, so neither meets the real trip point at ss_cold. The trip bench (benches/trip.py, row trip_codes) now finds comparator 5's trip point at ss_cold by five passes of nine to eleven held inputs on grids from 8 mV down to 2 uV, 53 whole-converter conversions, and judges every code. On the design as it stands it reads 7 LSB: +81.1875 and +81.1934 mV read 34 and 33 for 40, and the inputs that fail are spread over about 20 uV.

A latch that decides at a deadline cannot be free of metastability; what can be chosen is how fast it resolves and how much time it has. DL comes about 0.73 ns before FIRE at ss_cold, and the lines need 0.25 to 0.3 ns after the latch has resolved. Three changed latches were simulated in copies of the tree, each with a sweep outside the repository that moves OU, with a 200 ps edge like DL's, from 150 ps before to 50 ps after DL in 10 ps and then 0.5 ps steps, with the dacctl bench's 20 fF line loads, and the trip bench at ss_cold:

1. Request gates in front of two cross-coupled NOR gates, a mutual-exclusion element with the lines behind inv_4 buffers. The pair sits near 0.5 V in a contest, where both its devices are barely on at ss_cold, and resolved no faster than the lines did (a single inv_4 pair started 1 mV apart takes 0.6 ns to split at ss_cold). The extra stages raised the set delay from 240 to 390 ps at ss_cold. The trip bench read 7 LSB (+79.297 mV read 33 for 40).
2. A small latch core on nodes of about 15 fF with a biased NMOS cross-coupled pair on a tail that is on while DL is high and neither line is set, and PMOS loads that keep the common mode high. The time constant in a contest fell to about 70 ps and the trip bench read 1 LSB, but the three buffer stages to the lines doubled the set delay (296 ps at tt, 477 ps at ss_hot from OU to U) and a copy of the dacctl bench with 31 such deadline cases added (OU half way up 45 ps before to 45 ps after DL) counted 4 failed checks at ss_hot, a line pair not settled 0.5 ns after DL among them.
3. The present latch with a small biased latch beside it that decides at the deadline and overrides the switch lines through 2 um devices. The set delays rose only from 155 to 170 ps at tt and from 235 to 264 ps at ss_hot and the trip bench read 1 LSB, but where the two latches decide differently the override takes up to 1.1 ns to turn the lines, and the same 31 cases counted 2 failed checks at tt and 4 at ss_hot.

None was kept, and the row stays open. A fix needs a latch that resolves in tens of picoseconds at ss_cold without adding buffer stages to the set paths, or more time between the deadline and FIRE.
