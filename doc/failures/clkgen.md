# clkgen: failures met during design

## Delays twice the RC estimate

The first delay line chained RC stages through small inverters. Each inverter saw a slow RC ramp and drove the next RC, so every stage added 130 ps to 170 ps of gate delay, and CMPCLK came at 0.84 ns instead of 0.3 ns.

Fix: every tap is its own RC from CLK or from one inverter of CLK, read by a single gate that drives only logic inputs.

## Track below 2 ns at the slow corners

With gate-dominated reset taps the reset and track edges stretched by 1.7 times at ss, and track fell to 1.75 ns. The reset and track taps now hang on CLK through an RC alone, which stretches by about 20%. Track was then 2.01 ns at ss_cold, the tightest corner. With the later changes below, the clkgen bench now gives 1.98 ns at ss_cold, 20 ps short of the 2 ns row, which stays open. The first analog reset comes 0.15 ns (ff_cold) to 0.30 ns (ss_cold) after CAP.

## RST and JOIN windows

RST and JOIN must fall 30 ps to 60 ps after SMP. Gate delays spread by 2.3 times from ff_cold to ss, wider than the window. Both now fall through a small rppd on CLK (RST) or CLKB (JOIN) into their gate, and the gap is 40 ps to 52 ps at every corner.

## SMP load

A 150 fF capacitor in place of the bootstraps misplaced SMP by about 25 ps, because the bootstrap pull-downs return their gate charge through SMP. The bench now carries both bootstraps with their switch loads.

## Thresholds applied to joined segments

RST (the threshold enable) fell 8 ps before JOIN at tt and 30 ps before it at ss_hot, so the threshold patterns were applied while the segments still shared charge with the main plate, and each comparator saw part of its neighbours' thresholds.

Fix: RST = NOR(JOINB, CMPCLK). It falls one gate after JOIN opens at every corner, and rises when the reset term ends CMPCLK, about 80 ps ahead of SMP.

## CMPCLK set by the reset tap

CMPCLK was NAND(RCMP, DRES), which rises with whichever input falls first. The reset tap fell first, so a longer comparator tap did not move CMPCLK at all.

Fix: CMPCLK = NOR(RCMP, RSTA), whose rising edge follows RCMP alone.

## FIRE depended on the previous cycle

The FIRE tap's time constant (2.4 ns) was close to the track phase, so its node started each conversion from wherever the previous cycle had left it. The first conversion after start-up fired 0.65 ns early, and the delay would shift with the sampling rate.

Fix: an NMOS clears the tap node during track, and the resistor was shortened to keep FIRE about 250 ps after JOIN.

## Bootstrap left on at ss_hot

The C-DAC first gated SMP with CAL through a sg13g2_nor2_1 in front of the bootstraps. The bootstraps return their gate charge through SMP, and the small NOR let VG fall over 1.5 ns at ss_hot, while the reference switches were already on.

Fix: CAL is gated inside the SMP driver (a third series device in its NAND), so the 16 um driver sinks the gate charge directly.

## Comparator reset at the deadline

The comparators now reset when DL rises, before the join. DL rises over about 200 ps behind its RC tap, and two inverters placed between DL and the CMPCLK gate, to keep its 30 fF off DL, only switched when DL was 0.65 V high and put the reset 125 to 180 ps after DL at tt. Driven from DL directly, the reset came 94 ps after DL with a 4 um pull-down, and the extra load moved DL from 0.96 to 1.02 ns.

Fix: DL itself pulls CMPCLK down through 12 um, with the DL driver and its tap inverter twice as wide and the deadline tap shortened to bring DL back. JOIN moved 70 ps later and FIRE 45 ps later, so the reset still comes ahead of the join. The clkgen bench gives the edges below (ns after the sampling edge).

| corner | CMPCLK | DL | comparator reset | JOIN | FIRE |
|---|---|---|---|---|---|
| tt | 0.46 | 1.00 | 1.06 | 1.08 | 1.37 |
| ss_cold | 0.67 | 1.29 | 1.39 | 1.49 | 1.91 |
| ss_hot | 0.63 | 1.26 | 1.36 | 1.42 | 1.83 |
| ff_cold | 0.34 | 0.80 | 0.84 | 0.85 | 1.04 |

RST followed the end of CMPCLK before, so it now takes the reset term through an inverter of its own (CONV), and still rises 77 to 106 ps ahead of SMP. Track is unchanged (1.99 ns at ss_cold, 2.13 ns at tt), and the block draws 551 uW at tt instead of 503 uW.

