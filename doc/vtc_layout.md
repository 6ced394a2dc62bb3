# VTC layout

The three VTCs (vtc_lo, vtc_mid, vtc_hi) and their trim are drawn by `layout/vtc.py`, a KLayout script that places the kit's SG13_dev PCells and wires them with straight metal. `make layout` writes one GDS a cell to build/gds. The VTCs differ only in the table that says which input unit joins which gate and drain, and in the skew device that vtc_lo and vtc_hi carry. The trim is a cell of its own (vtc_trim), placed once in each VTC, so that its schematic stays in circuit/vtc_trim.spice and LVS checks it on its own as well.

![vtc_mid](vtc_layout.png)

The picture shows vtc_mid. It is rendered by `$PYTHON_EXE layout/vtc.py --png doc/vtc_layout.png`.

## Floorplan

The cell has two device rows with a wiring channel on each side of each row.

- The PMOS row holds, from the left, the input unit array in its own well at TAIL, the boost pair and lineariser diodes in a well at SB, and the supply well with the tail and boost mirrors, the tail switch, the FIRE inverter, the release gate and the output stages.
- The NMOS row holds the trim under the unit array, then the FIRE inverter, the resets, the output and release devices and, in vtc_lo and vtc_hi, the skew device (1.68 um on SP of vtc_lo and 1.98 um on SM of vtc_hi, both 0.7 um long in four fingers).

Each terminal drops a stub to its own net's track in the channel next to it, and the tracks are Metal2. The ports and RELEASE are labelled on their Metal2 tracks in the top cell, RELEASE because the boost bench holds the boost tail off through it. A net that is used in more than one channel joins them with a Metal3 riser near its terminals. SP and SM rise side by side in the gap between the unit array and the boost well. In every channel SP and SM have TAIL or an empty track between them and empty tracks outside, and both tracks span the same length. AP and AM have FIRE or FIREB between them, and OUTP and OUTM have RELEASE. The output and release devices mirror about the FIRE devices, so both nodes of each pair see the same neighbours.

SP and SM leave every strip and gate bar on Metal3 instead of a Metal1 stub. The extraction hands a net's Metal1 area to one of its transistors as junction area (doc/failures/layout.md), and this keeps that area small and equal on both nodes.

## Input array

Every unit is one sg13_lv_pmos of 16 um in four fingers. The eight units sit in one row with a dummy unit at each end, and an ntap1 outside each dummy ties the well to TAIL. The dummies have gate, source and drain on TAIL, so LVS drops them as shorted.

| VTC | Slots 1 to 8 | Centroids |
|---|---|---|
| vtc_lo | M P I M M I P M | M, P and I at 4.5 |
| vtc_mid | M P P A B M M P | SP and SM drains at 4.5, M at 4.67, P at 4.33 |
| vtc_hi | P M A P P A M P | P, M and A at 4.5 |

M is an INM unit on SP, P an INP unit on SM, I an idle unit on SM and A an idle unit on SP (gates on VDD), and B an idle unit on SM in vtc_mid. Three units of each input in vtc_mid cannot share one centroid in a single row, so the order puts the drains of both nodes on the centre and leaves each input 0.17 slots off it.

## Boost pair and diodes

XBP and XBM are each drawn as two parallel 2 um devices, and XLP and XLM as two parallel 0.25 um devices, in the order BP LP BM LM LM BM LP BP. All four have their centroid in the middle of the group, and their well at SB has an ntap1 at each end.

## Areas and checks

| Cell | Width, um | Height, um | Area, um² |
|---|---|---|---|
| vtc_lo, vtc_mid, vtc_hi | 89.50 | 57.95 | 5186.5 |
| vtc_trim | 57.63 | 7.70 | 443.8 |

The areas are bounding boxes. The channels take most of the height, and a denser wiring is the obvious next step.

In a run of `signoff run signoff/vtc.toml -j 2` on the drawing without the tail reservoir, every cell has zero DRC errors in the kit's deck (antenna and density rules not run), and LVS matches for vtc_lo, vtc_mid, vtc_hi and vtc_trim.

## Extracted gain

The gain row of signoff/vtc.toml is judged on the netlists that signoff extracts from these layouts, with capacitance only. The table gives the gains and crossings of that run's vtc_gain bench (`signoff sim signoff/vtc.toml vtc_gain --corner C` gives the same), without mismatch.

| Corner | Least, ps/mV | vtc_lo | vtc_mid | vtc_hi | Crossings lo, mid, hi, mV | Trim step, mV | vtc_mid delay, ps |
|---|---|---|---|---|---|---|---|
| tt | 5.96 | 6.91 | 5.96 | 7.06 | -33.3, +1.4, +32.9 | 1.81 | 994 |
| ss_cold | 13.51 | 15.33 | 13.51 | 15.81 | -25.8, +1.5, +26.7 | 1.29 | 1529 |
| ss_hot | 7.34 | 8.67 | 7.34 | 8.79 | -34.7, +1.6, +34.9 | 1.72 | 1306 |
| ff_cold | 5.31 | 6.00 | 5.31 | 6.21 | -30.6, +1.1, +30.0 | 1.78 | 790 |

Every corner meets the limit of 1.0 ps/mV. The crossings are read on ideal floating plates at code 8, and the bench's outer pairs span 6 to 9 LSB of its 4.31 mV step, so that they also hold the crossings near 6 LSB at ss_cold.

The extracted VTCs are slower than their schematics (vtc_mid takes 994 ps from FIRE to its edges at tt against about 630 ps on the schematic with the reservoir), and the gain is higher and the trim step smaller for the same reason, since each node charges for longer. Part of the extra load is the Metal1 area that the extraction counts as junction, which is about 11 um² and 130 um of perimeter on each of SP and SM (layout failure notes). At ss_cold the edges arrive about 1.53 ns after FIRE, inside the 1.75 ns that FIRE stays high.

## Planted fault

tests/faults/vtc_input_unit_swapped.patch draws the first input unit of vtc_mid with its gate on INP instead of INM. signoff/vtc.toml lists it as a fault that must fail LVS of vtc_mid. In the same run the faults check reports it caught by lvs:vtc_mid, with 22 PMOS in the layout against 21 in the schematic after parallel devices are merged, and one gate more on INP.

## Converter configuration

signoff/fagtwostepadc.toml gives vtc_lo, vtc_mid, vtc_hi and vtc_trim a `[[cell]]` entry with their layouts, so every converter bench that holds them simulates the same extracted netlists. The planted fault boost_pair_crossed cross-wires the boost pair of vtc_mid in the schematic and in this script alike, so LVS still matches and the extracted netlist carries the fault into the boost bench.
