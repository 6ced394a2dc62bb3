# layout: failures met while drawing the VTCs

## Notches in the buried layer (NBL.a)

The kit's deck generates nBuLay inside every NWell wider than about 3 um, 1 um in from its edge, and unions it with the nBuLay that each ntap1 draws. With the taps at the ends of a well, the two shapes overlapped at a corner and left notches under 1 um, 8 markers in each VTC. We now draw nBuLay over the whole well, on the same box as the NWell, so the union is one rectangle.

## Narrow fingers drawn as dogbones

The first script placed the source and drain strips and the gate fingers at a fixed pitch of l + 0.38 um from the PCell origin. Below 0.3 um of finger width (the 0.21 um search device of the trim and the 0.25 um diode halves) the PCell draws a dogbone instead: 0.3 um contact pads, the gate 30 nm further right, and strips that start 20 nm above the channel. The stubs missed the strips, which gave M1.b and M1.d markers, a pSD.b marker between diode halves, and an open search device in the trim's LVS (two unmatched nets on SM).

Fix: the script reads the strip and finger positions and the Activ width from each PCell variant before it draws the gate bar and the stubs.

## Ideal wire estimates in the schematics

LVS refused the VTC schematics because they still held the estimated wire capacitors CwSP, CwSM, CwOP and CwOM. The drain bus estimates are now replaced by the extraction. The 10 fF output routes to the interpolator lie outside the drawn cell, so they moved to adc_fine and to the benches that load the VTC outputs (vtc_gain, vtc_boost, tdi).

## Crossing of vtc_lo pushed out of the bench window

With the first wiring every net that appeared in more than one channel rose at the right end of the cell, so the SP and SM tracks ran the full 100 um width side by side, with TAIL next to SP only. The extraction gave 53 fF from SP to SM, 24 fF from SP to TAIL against 9 fF from SM, and 12 fF more from SM to VDD. TAIL rises about 0.4 V at FIRE, so the unequal coupling alone gave SP a head start, and the vtc_gain bench stopped at tt because the crossing of vtc_lo lay more than one LSB beyond its -8 LSB step.

Fix:

- Each net rises near its own terminals, and SP and SM rise side by side in the gap between the unit array and the boost well. This brought the SP to SM coupling to 15 fF.
- In every channel, SP and SM have TAIL or an empty track between them and empty tracks outside, and both tracks of a pair cover the same span. AP and AM have FIRE or FIREB between them, and OUTP and OUTM have RELEASE.
- The output and release devices mirror about the FIRE devices in both rows, so AP and AM see the same neighbouring stubs.

## First metal extracted as junction

After the wiring was made symmetric, vtc_mid still crossed at -2.2 mV at tt (+0.07 mV on the schematic) and vtc_lo at -40.2 mV, outside the bench's window, and at ss_cold the lagging edges of vtc_lo came 1.80 to 1.94 ns after FIRE, beyond the 1.75 ns that FIRE stays high, so the bench found no time difference. The delay of vtc_mid at tt was 1017 ps against 617 ps on the schematic.

The cause is in the extraction. The kit's Magic extraction style lists no resistance class for n or p diffusion (those lines are commented out), and each net's first-metal area and perimeter ends up as the source or drain area of one of its transistors. In the trim alone, SM's node carries 7.86 um² and 100.3 um of Metal1, exactly the `as` and `ps` that its first load device receives, while its drawn n diffusion is about 3 um². In a whole VTC, SP and SM each carried 21 to 27 um² and 260 to 320 um, simulated as n+ junction, and SM had 5.6 um² more than SP. With those areas set to 0.2 um² in a trial deck at ss_cold, the edges came 1.37 to 1.60 ns after FIRE.

Fix: SP and SM leave every strip and gate bar through a via stack and run to their tracks on Metal3, so only the PCell strips stay on Metal1. Their junction areas fell to 12 um² and 143 um, equal on both nodes to within 1%. Before this fix, a 5 um by 10 um plate on SP over first metal on a substrate tap (4.9 fF) had brought vtc_mid to -0.2 mV at tt. With equal junction areas it pushed the crossings up instead, so it was removed. The remaining extra area is still not real diffusion, and it stays in the figures of the extracted runs.

## Fine stage late at ss_cold on the drawn VTCs (not fixed)

With the converter on the extracted VTCs, the 128-sample ramp at ss_cold (CI run of 2026-12-22) still reads every code within 1 LSB, but its capture margin is -0.169 ns with 4 bits undecided at CAP. The lagging output of vtc_hi (HIP) rises only 0.14 to 0.30 ns before CAP, and a first-arrival latch whose inputs are a few picoseconds apart then needs up to 460 ps to decide. In the tdi bench, whose FIRE lasts 1.75 ns against about 2.3 ns in the converter at ss_cold, the late lagging edges give 72 wrong latch decisions (43 with the tail reservoir, 0 on the schematics). The cause is the slower extracted SP and SM nodes (vtc_mid takes 1.53 ns from FIRE at ss_cold against about 1.1 ns on the schematic), part of it the Metal1 area that the extraction counts as junction. A capture tap 7% later did not help: the margin fell to -0.285 ns and the residue moved by 3.4 LSB before FIRE on the same ramp. Both rows stand in signoff/pending, with design review R31.
