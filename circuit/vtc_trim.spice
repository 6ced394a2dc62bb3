.subckt vtc_trim VDD VSS SP SM SEARCH T3 T2 T1 T0

* Each weight is the channel of an NMOS with source and drain on the node and the trim bit on the
* gate. A high bit inverts the channel and adds Cox*W*L to the node, a low bit leaves only overlap and
* junction, which the balance device on SM repeats. One device per weight keeps the cost low.

* CODE WEIGHTS ON SP
XT0 SP T0 SP VSS sg13_lv_nmos w=0.3u l=0.7u ng=1        $ unit, about 2.5 fF switched, one step
XT1 SP T1 SP VSS sg13_lv_nmos w=0.6u l=0.7u ng=2
XT2 SP T2 SP VSS sg13_lv_nmos w=1.2u l=0.7u ng=4
XT3 SP T3 SP VSS sg13_lv_nmos w=2.4u l=0.7u ng=8

* FIXED PADS
* The pads hold the node capacitance at code 8 where a 0.42 um unit left it. Without them the gain
* fell from 4.9 to 3.9 ps/mV, because the trim was a fifth of the node.
XPADP SP VDD SP VSS sg13_lv_nmos w=0.96u l=0.7u ng=2
XPADM SM VDD SM VSS sg13_lv_nmos w=0.96u l=0.7u ng=2

* FIXED LOAD ON SM
XFIX SM VDD SM VSS sg13_lv_nmos w=2.4u l=0.7u ng=8      $ eight units on, so code 8 balances
XOFF SM VSS SM VSS sg13_lv_nmos w=2.1u l=0.7u ng=7      $ off-state load of T0 to T2
XSRCH SM SEARCH SM VSS sg13_lv_nmos w=0.15u l=0.7u ng=1 $ half unit on SM, half a step toward smaller r
.ends
