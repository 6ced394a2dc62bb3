# srlatch: failures met during design

## NOR pair too slow with slow inputs

A cross-coupled NOR pair fed directly by the falling interpolator outputs needed 210 to 225 ps from the later input edge to Q at 1 ps of skew, over every sizing we tried. The interpolator output follows a VTC edge of several hundred picoseconds, so both NOR nodes stay pinned near threshold while the inputs pass through it, and the 1 ps head start is mostly lost before regeneration begins. With 100 ps ramps in place of the VTC edges a NOR latch resolved in 73 ps.

Fix: an inverter on each input restores a sharp rising edge, and a NAND pair with the input device next to the output node regenerates faster than the series-PMOS NOR. Resolution at 1 ps of skew is 186 ps at tt with 450 ps VTC edges behind the interpolator. It costs four devices per latch, 68 in all.
