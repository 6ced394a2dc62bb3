.subckt srlatch VDD VSS A B Q

* The interpolator outputs fall slowly (they follow 450 ps VTC edges), and a latch fed directly by
* them holds both nodes near threshold for too long. An inverter on each input restores a sharp
* rising edge, and a cross-coupled NAND pair resting with X and Y high lets the first rising edge
* pull its own node low and lock the other side. A first gives X low and Q high. Returning inputs
* reset the pair before the next conversion.

* INPUT INVERTERS
XIAN AR A VSS VSS sg13_lv_nmos w=2u l=0.13u             $ sharpens the interpolator edge
XIAP AR A VDD VDD sg13_lv_pmos w=4u l=0.13u
XIBN BR B VSS VSS sg13_lv_nmos w=2u l=0.13u
XIBP BR B VDD VDD sg13_lv_pmos w=4u l=0.13u

* NAND ON THE A SIDE
XXPA X AR VDD VDD sg13_lv_pmos w=1.5u l=0.13u           $ restores X while AR is low
XXPY X Y VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XXNA X AR XS VSS sg13_lv_nmos w=3u l=0.13u              $ input next to the output for the fastest pull
XXNY XS Y VSS VSS sg13_lv_nmos w=3u l=0.13u             $ cross-coupled, sets the regeneration speed

* NAND ON THE B SIDE
XYPB Y BR VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XYPX Y X VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XYNB Y BR YS VSS sg13_lv_nmos w=3u l=0.13u
XYNX YS X VSS VSS sg13_lv_nmos w=3u l=0.13u

* OUTPUT BUFFERS
* Q is the inverse of X and a matching inverter sits on Y, so the logic load on Q does not bias the race.
XQN Q X VSS VSS sg13_lv_nmos w=0.5u l=0.13u             $ drives about 3 fF of logic
XQP Q X VDD VDD sg13_lv_pmos w=1u l=0.13u
XDN YD Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u            $ matching load on Y
XDP YD Y VDD VDD sg13_lv_pmos w=1u l=0.13u

* WIRING ESTIMATES
CwX X VSS 1f                                            $ estimated wire, cross-coupling
CwY Y VSS 1f
.ends
