.subckt tdi VDD VSS LOP LOM MIP MIM HIP HIM A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16

* Crossing i is an inverter weighted (8-n):n between VTC a and its upper neighbour b, with n = i mod 8.
* The P outputs form A_i and the M outputs form B_i. Every unit is two fingers, so a weight of k units
* has 2k fingers. The model computes drain area differently for odd finger counts, which put odd
* weights about 0.1 LSB off.

* CROSSINGS 0 TO 7, VTC_LO TO VTC_MID
XA0LON A0 LOP VSS VSS sg13_lv_nmos w=2.4u l=0.2u ng=16    $ unit 0.3u/0.2u, 0.48 um2 per crossing side
XA0LOP A0 LOP VDD VDD sg13_lv_pmos w=3.2u l=0.2u ng=16    $ unit 0.4u/0.2u
XB0LON B0 LOM VSS VSS sg13_lv_nmos w=2.4u l=0.2u ng=16
XB0LOP B0 LOM VDD VDD sg13_lv_pmos w=3.2u l=0.2u ng=16
XA1LON A1 LOP VSS VSS sg13_lv_nmos w=2.1u l=0.2u ng=14
XA1LOP A1 LOP VDD VDD sg13_lv_pmos w=2.8u l=0.2u ng=14
XA1MIN A1 MIP VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=2
XA1MIP A1 MIP VDD VDD sg13_lv_pmos w=0.4u l=0.2u ng=2
XB1LON B1 LOM VSS VSS sg13_lv_nmos w=2.1u l=0.2u ng=14
XB1LOP B1 LOM VDD VDD sg13_lv_pmos w=2.8u l=0.2u ng=14
XB1MIN B1 MIM VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=2
XB1MIP B1 MIM VDD VDD sg13_lv_pmos w=0.4u l=0.2u ng=2
XA2LON A2 LOP VSS VSS sg13_lv_nmos w=1.8u l=0.2u ng=12
XA2LOP A2 LOP VDD VDD sg13_lv_pmos w=2.4u l=0.2u ng=12
XA2MIN A2 MIP VSS VSS sg13_lv_nmos w=0.6u l=0.2u ng=4
XA2MIP A2 MIP VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=4
XB2LON B2 LOM VSS VSS sg13_lv_nmos w=1.8u l=0.2u ng=12
XB2LOP B2 LOM VDD VDD sg13_lv_pmos w=2.4u l=0.2u ng=12
XB2MIN B2 MIM VSS VSS sg13_lv_nmos w=0.6u l=0.2u ng=4
XB2MIP B2 MIM VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=4
XA3LON A3 LOP VSS VSS sg13_lv_nmos w=1.5u l=0.2u ng=10
XA3LOP A3 LOP VDD VDD sg13_lv_pmos w=2u l=0.2u ng=10
XA3MIN A3 MIP VSS VSS sg13_lv_nmos w=0.9u l=0.2u ng=6
XA3MIP A3 MIP VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=6
XB3LON B3 LOM VSS VSS sg13_lv_nmos w=1.5u l=0.2u ng=10
XB3LOP B3 LOM VDD VDD sg13_lv_pmos w=2u l=0.2u ng=10
XB3MIN B3 MIM VSS VSS sg13_lv_nmos w=0.9u l=0.2u ng=6
XB3MIP B3 MIM VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=6
XA4LON A4 LOP VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=8
XA4LOP A4 LOP VDD VDD sg13_lv_pmos w=1.6u l=0.2u ng=8
XA4MIN A4 MIP VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=8
XA4MIP A4 MIP VDD VDD sg13_lv_pmos w=1.6u l=0.2u ng=8
XB4LON B4 LOM VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=8
XB4LOP B4 LOM VDD VDD sg13_lv_pmos w=1.6u l=0.2u ng=8
XB4MIN B4 MIM VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=8
XB4MIP B4 MIM VDD VDD sg13_lv_pmos w=1.6u l=0.2u ng=8
XA5LON A5 LOP VSS VSS sg13_lv_nmos w=0.9u l=0.2u ng=6
XA5LOP A5 LOP VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=6
XA5MIN A5 MIP VSS VSS sg13_lv_nmos w=1.5u l=0.2u ng=10
XA5MIP A5 MIP VDD VDD sg13_lv_pmos w=2u l=0.2u ng=10
XB5LON B5 LOM VSS VSS sg13_lv_nmos w=0.9u l=0.2u ng=6
XB5LOP B5 LOM VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=6
XB5MIN B5 MIM VSS VSS sg13_lv_nmos w=1.5u l=0.2u ng=10
XB5MIP B5 MIM VDD VDD sg13_lv_pmos w=2u l=0.2u ng=10
XA6LON A6 LOP VSS VSS sg13_lv_nmos w=0.6u l=0.2u ng=4
XA6LOP A6 LOP VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=4
XA6MIN A6 MIP VSS VSS sg13_lv_nmos w=1.8u l=0.2u ng=12
XA6MIP A6 MIP VDD VDD sg13_lv_pmos w=2.4u l=0.2u ng=12
XB6LON B6 LOM VSS VSS sg13_lv_nmos w=0.6u l=0.2u ng=4
XB6LOP B6 LOM VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=4
XB6MIN B6 MIM VSS VSS sg13_lv_nmos w=1.8u l=0.2u ng=12
XB6MIP B6 MIM VDD VDD sg13_lv_pmos w=2.4u l=0.2u ng=12
XA7LON A7 LOP VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=2
XA7LOP A7 LOP VDD VDD sg13_lv_pmos w=0.4u l=0.2u ng=2
XA7MIN A7 MIP VSS VSS sg13_lv_nmos w=2.1u l=0.2u ng=14
XA7MIP A7 MIP VDD VDD sg13_lv_pmos w=2.8u l=0.2u ng=14
XB7LON B7 LOM VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=2
XB7LOP B7 LOM VDD VDD sg13_lv_pmos w=0.4u l=0.2u ng=2
XB7MIN B7 MIM VSS VSS sg13_lv_nmos w=2.1u l=0.2u ng=14
XB7MIP B7 MIM VDD VDD sg13_lv_pmos w=2.8u l=0.2u ng=14

* CROSSINGS 8 TO 15, VTC_MID TO VTC_HI
XA8MIN A8 MIP VSS VSS sg13_lv_nmos w=2.4u l=0.2u ng=16
XA8MIP A8 MIP VDD VDD sg13_lv_pmos w=3.2u l=0.2u ng=16
XB8MIN B8 MIM VSS VSS sg13_lv_nmos w=2.4u l=0.2u ng=16
XB8MIP B8 MIM VDD VDD sg13_lv_pmos w=3.2u l=0.2u ng=16
XA9MIN A9 MIP VSS VSS sg13_lv_nmos w=2.1u l=0.2u ng=14
XA9MIP A9 MIP VDD VDD sg13_lv_pmos w=2.8u l=0.2u ng=14
XA9HIN A9 HIP VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=2
XA9HIP A9 HIP VDD VDD sg13_lv_pmos w=0.4u l=0.2u ng=2
XB9MIN B9 MIM VSS VSS sg13_lv_nmos w=2.1u l=0.2u ng=14
XB9MIP B9 MIM VDD VDD sg13_lv_pmos w=2.8u l=0.2u ng=14
XB9HIN B9 HIM VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=2
XB9HIP B9 HIM VDD VDD sg13_lv_pmos w=0.4u l=0.2u ng=2
XA10MIN A10 MIP VSS VSS sg13_lv_nmos w=1.8u l=0.2u ng=12
XA10MIP A10 MIP VDD VDD sg13_lv_pmos w=2.4u l=0.2u ng=12
XA10HIN A10 HIP VSS VSS sg13_lv_nmos w=0.6u l=0.2u ng=4
XA10HIP A10 HIP VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=4
XB10MIN B10 MIM VSS VSS sg13_lv_nmos w=1.8u l=0.2u ng=12
XB10MIP B10 MIM VDD VDD sg13_lv_pmos w=2.4u l=0.2u ng=12
XB10HIN B10 HIM VSS VSS sg13_lv_nmos w=0.6u l=0.2u ng=4
XB10HIP B10 HIM VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=4
XA11MIN A11 MIP VSS VSS sg13_lv_nmos w=1.5u l=0.2u ng=10
XA11MIP A11 MIP VDD VDD sg13_lv_pmos w=2u l=0.2u ng=10
XA11HIN A11 HIP VSS VSS sg13_lv_nmos w=0.9u l=0.2u ng=6
XA11HIP A11 HIP VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=6
XB11MIN B11 MIM VSS VSS sg13_lv_nmos w=1.5u l=0.2u ng=10
XB11MIP B11 MIM VDD VDD sg13_lv_pmos w=2u l=0.2u ng=10
XB11HIN B11 HIM VSS VSS sg13_lv_nmos w=0.9u l=0.2u ng=6
XB11HIP B11 HIM VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=6
XA12MIN A12 MIP VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=8
XA12MIP A12 MIP VDD VDD sg13_lv_pmos w=1.6u l=0.2u ng=8
XA12HIN A12 HIP VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=8
XA12HIP A12 HIP VDD VDD sg13_lv_pmos w=1.6u l=0.2u ng=8
XB12MIN B12 MIM VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=8
XB12MIP B12 MIM VDD VDD sg13_lv_pmos w=1.6u l=0.2u ng=8
XB12HIN B12 HIM VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=8
XB12HIP B12 HIM VDD VDD sg13_lv_pmos w=1.6u l=0.2u ng=8
XA13MIN A13 MIP VSS VSS sg13_lv_nmos w=0.9u l=0.2u ng=6
XA13MIP A13 MIP VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=6
XA13HIN A13 HIP VSS VSS sg13_lv_nmos w=1.5u l=0.2u ng=10
XA13HIP A13 HIP VDD VDD sg13_lv_pmos w=2u l=0.2u ng=10
XB13MIN B13 MIM VSS VSS sg13_lv_nmos w=0.9u l=0.2u ng=6
XB13MIP B13 MIM VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=6
XB13HIN B13 HIM VSS VSS sg13_lv_nmos w=1.5u l=0.2u ng=10
XB13HIP B13 HIM VDD VDD sg13_lv_pmos w=2u l=0.2u ng=10
XA14MIN A14 MIP VSS VSS sg13_lv_nmos w=0.6u l=0.2u ng=4
XA14MIP A14 MIP VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=4
XA14HIN A14 HIP VSS VSS sg13_lv_nmos w=1.8u l=0.2u ng=12
XA14HIP A14 HIP VDD VDD sg13_lv_pmos w=2.4u l=0.2u ng=12
XB14MIN B14 MIM VSS VSS sg13_lv_nmos w=0.6u l=0.2u ng=4
XB14MIP B14 MIM VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=4
XB14HIN B14 HIM VSS VSS sg13_lv_nmos w=1.8u l=0.2u ng=12
XB14HIP B14 HIM VDD VDD sg13_lv_pmos w=2.4u l=0.2u ng=12
XA15MIN A15 MIP VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=2
XA15MIP A15 MIP VDD VDD sg13_lv_pmos w=0.4u l=0.2u ng=2
XA15HIN A15 HIP VSS VSS sg13_lv_nmos w=2.1u l=0.2u ng=14
XA15HIP A15 HIP VDD VDD sg13_lv_pmos w=2.8u l=0.2u ng=14
XB15MIN B15 MIM VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=2
XB15MIP B15 MIM VDD VDD sg13_lv_pmos w=0.4u l=0.2u ng=2
XB15HIN B15 HIM VSS VSS sg13_lv_nmos w=2.1u l=0.2u ng=14
XB15HIP B15 HIM VDD VDD sg13_lv_pmos w=2.8u l=0.2u ng=14

* CROSSING 16
XA16HIN A16 HIP VSS VSS sg13_lv_nmos w=2.4u l=0.2u ng=16
XA16HIP A16 HIP VDD VDD sg13_lv_pmos w=3.2u l=0.2u ng=16
XB16HIN B16 HIM VSS VSS sg13_lv_nmos w=2.4u l=0.2u ng=16
XB16HIP B16 HIM VDD VDD sg13_lv_pmos w=3.2u l=0.2u ng=16

* DUMMY LOADS
* vtc_mid drives 64 units and vtc_lo, vtc_hi drive 36 each. A 28-unit inverter on every output of
* vtc_lo and vtc_hi gives all six outputs the same load and edge, and its own output carries the load
* of three and a half latch inputs so that its Miller charge matches a real crossing.
XDLOPN DLOP LOP VSS VSS sg13_lv_nmos w=8.4u l=0.2u ng=56
XDLOPP DLOP LOP VDD VDD sg13_lv_pmos w=11.2u l=0.2u ng=56
XCLOP DLOP VSS cap_cmim w=4.3u l=4.3u                   $ 28 fF, 3.5 latch inputs at rest
XDLOMN DLOM LOM VSS VSS sg13_lv_nmos w=8.4u l=0.2u ng=56
XDLOMP DLOM LOM VDD VDD sg13_lv_pmos w=11.2u l=0.2u ng=56
XCLOM DLOM VSS cap_cmim w=4.3u l=4.3u
XDHIPN DHIP HIP VSS VSS sg13_lv_nmos w=8.4u l=0.2u ng=56
XDHIPP DHIP HIP VDD VDD sg13_lv_pmos w=11.2u l=0.2u ng=56
XCHIP DHIP VSS cap_cmim w=4.3u l=4.3u
XDHIMN DHIM HIM VSS VSS sg13_lv_nmos w=8.4u l=0.2u ng=56
XDHIMP DHIM HIM VDD VDD sg13_lv_pmos w=11.2u l=0.2u ng=56
XCHIM DHIM VSS cap_cmim w=4.3u l=4.3u

* WIRING ESTIMATES
CwA0 A0 VSS 2f                                           $ estimated wire to the latch
CwB0 B0 VSS 2f
CwA1 A1 VSS 2f
CwB1 B1 VSS 2f
CwA2 A2 VSS 2f
CwB2 B2 VSS 2f
CwA3 A3 VSS 2f
CwB3 B3 VSS 2f
CwA4 A4 VSS 2f
CwB4 B4 VSS 2f
CwA5 A5 VSS 2f
CwB5 B5 VSS 2f
CwA6 A6 VSS 2f
CwB6 B6 VSS 2f
CwA7 A7 VSS 2f
CwB7 B7 VSS 2f
CwA8 A8 VSS 2f
CwB8 B8 VSS 2f
CwA9 A9 VSS 2f
CwB9 B9 VSS 2f
CwA10 A10 VSS 2f
CwB10 B10 VSS 2f
CwA11 A11 VSS 2f
CwB11 B11 VSS 2f
CwA12 A12 VSS 2f
CwB12 B12 VSS 2f
CwA13 A13 VSS 2f
CwB13 B13 VSS 2f
CwA14 A14 VSS 2f
CwB14 B14 VSS 2f
CwA15 A15 VSS 2f
CwB15 B15 VSS 2f
CwA16 A16 VSS 2f
CwB16 B16 VSS 2f
.ends
