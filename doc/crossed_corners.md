# Block benches at crossed corners

The locked corners pair slow transistors with slow passives at 1.08 V and fast ones with fast passives at 1.32 V. `make crossed` (scripts/crossed.py) runs each block deck once, without mismatch, at six pairings that the specification's ranges also allow, and prints each figure against the row that judges it. It is a design sweep outside CI, and the figures below come from schematics. The bootstrap and srlatch benches ran on the design after the later capture, and the others on the design with the boost and the latched dacctl, the one CI runs.

| Crossing | Transistors | Passives | Temperature | VDD |
|---|---|---|---|---|
| ss_cold_high | ss | wcs | -40 C | 1.32 V |
| ff_hot_low | ff | bcs | 85 C | 1.08 V |
| ff_slow_passives | ff | wcs | -40 C | 1.32 V |
| ss_fast_passives | ss | bcs | 85 C | 1.08 V |
| sf, fs | sf, fs | typ | 27 C | 1.20 V |

Every block works at every crossing. Four figures miss their rows, and each of those rows is already open at a locked corner:

| Row | Limit | Crossing | Figure |
|---|---|---|---|
| srlatch_resolve | 200 ps | ff_hot_low | 204 ps |
| srlatch_resolve | 200 ps | ss_fast_passives | 352 ps |
| cmp_decision | 600 ps | ss_fast_passives | 698 ps |
| tdi_interpolation | 0.25 LSB | ss_fast_passives | 0.27 LSB |

ss_fast_passives reads close to ss_hot, where the same three rows are open. The one miss that no locked corner shows is srlatch_resolve at ff_hot_low, 4 ps over its limit, where the latch runs hot at low supply.

The other figures at the crossings (clkgen_track 2.09 to 2.17 ns, vtc_gain 3.82 to 8.20 ps/mV, boost_ratio 1.26 to 1.61, bootstrap_gate 3.0 to 4.7 %, tdi_latches 0, srlatch_first_arrival 0) meet their rows.
