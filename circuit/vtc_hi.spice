.subckt vtc_hi VDD VSS INP INM FIRE IBIAS SEARCH T3 T2 T1 T0 OUTP OUTM

* INPUT PAIR
* INM units charge SP and INP units charge SM, so SP leads for INP above INM. Four INP units against
* two INM units, with the skew cap below, put the crossing at about +34.5 mV (r = +8 LSB). The two
* idle units balance the drain load of SP against SM.
XU1 SP INM TAIL TAIL sg13_lv_pmos w=16u l=0.13u ng=4    $ 2.1 um2 unit, 1.5 mV sigma, moderate inversion
XU2 SP INM TAIL TAIL sg13_lv_pmos w=16u l=0.13u ng=4
XU3 SM INP TAIL TAIL sg13_lv_pmos w=16u l=0.13u ng=4
XU4 SM INP TAIL TAIL sg13_lv_pmos w=16u l=0.13u ng=4
XU5 SM INP TAIL TAIL sg13_lv_pmos w=16u l=0.13u ng=4
XU6 SM INP TAIL TAIL sg13_lv_pmos w=16u l=0.13u ng=4
XD1 SP VDD TAIL TAIL sg13_lv_pmos w=16u l=0.13u ng=4    $ idle unit, drain load only
XD2 SP VDD TAIL TAIL sg13_lv_pmos w=16u l=0.13u ng=4    $ idle unit, drain load only

* TAIL
XBIAS IBIAS IBIAS VDD VDD sg13_lv_pmos w=2u l=0.3u      $ 7 uA reference leg
XCS TAILS IBIAS VDD VDD sg13_lv_pmos w=44u l=0.3u ng=8  $ 22:1 mirror, 154 uA tail
XSW TAIL FIREB TAILS VDD sg13_lv_pmos w=20u l=0.13u ng=4 $ 28 mV drop at 154 uA
* TAILS has no reservoir cap. Charged to VDD while idle, a cap there drives a burst through the
* input pair at FIRE that grows with VDD and temperature, and it moved the outer crossings out of
* the trim range at 1.32 V and 85 C.

* FIRE AND RESET
XFN FIREB FIRE VSS VSS sg13_lv_nmos w=2u l=0.13u        $ drives the tail switch and both resets
XFP FIREB FIRE VDD VDD sg13_lv_pmos w=4u l=0.13u
XRP SP FIREB VSS VSS sg13_lv_nmos w=1u l=0.13u          $ clears SP and the tail charge in 0.7 ns at ss_cold
XRM SM FIREB VSS VSS sg13_lv_nmos w=1u l=0.13u

* GAIN BOOST AND LINEARISER
* The cross-coupled pair has its own tail, so it regenerates through the whole ramp without taking
* current from the input units. The opposing diodes take back an eighth of its gain. RELEASE rises as
* soon as AP or AM falls and switches the boost tail off, so the lagging node ends on its own units
* and its edge always arrives.
XBP SP SM SB SB sg13_lv_pmos w=4u l=0.13u               $ boost, about 25 uA each at balance
XBM SM SP SB SB sg13_lv_pmos w=4u l=0.13u
XLP SP SP SB SB sg13_lv_pmos w=0.5u l=0.13u             $ linearising diode, 1:8 of the boost
XLM SM SM SB SB sg13_lv_pmos w=0.5u l=0.13u
XCB SB IBIAS SBS VDD sg13_lv_pmos w=16u l=0.3u ng=4     $ 8:1 mirror, 56 uA boost tail
XBS SBS RELEASE VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2  $ on the supply side, so no charged node dumps into SB at FIRE
* The pair and the diodes sit in their own well at SB. Without body effect SB stays lower, which leaves
* the boost tail its headroom while SP and SM approach the trip.

* BOOST RELEASE
XRLN1 RELEASE AP REL1 VSS sg13_lv_nmos w=1.5u l=0.13u   $ turns the boost on about 100 ps after FIRE
XRLN2 REL1 AM REL2 VSS sg13_lv_nmos w=1.5u l=0.13u
XRLN3 REL2 FIRE VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XRLP1 RELEASE AP VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRLP2 RELEASE AM VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRLP3 RELEASE FIRE VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* OUTPUT STAGES
* AP and AM are precharged while FIRE is low and fall when SP or SM passes the NMOS threshold.
* The weak output PMOS then gives rising edges of about 450 ps (10 to 90 percent) into the
* interpolator, slow enough to average edges of neighbouring VTCs that are 80 ps apart.
XAPN AP SP VSS VSS sg13_lv_nmos w=4u l=0.13u            $ trip at about 0.5 V on SP
XAPP AP FIRE VDD VDD sg13_lv_pmos w=0.5u l=0.13u        $ precharge only
XAMN AM SM VSS VSS sg13_lv_nmos w=4u l=0.13u
XAMP AM FIRE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XOPP OUTP AP VDD VDD sg13_lv_pmos w=1.8u l=0.13u        $ sets the slow edge into 64 interpolator units
XOPN OUTP AP VSS VSS sg13_lv_nmos w=1u l=0.13u          $ holds OUTP low while idle
XOMP OUTM AM VDD VDD sg13_lv_pmos w=1.8u l=0.13u
XOMN OUTM AM VSS VSS sg13_lv_nmos w=1u l=0.13u

* TRIM
XTRIM VDD VSS SP SM SEARCH T3 T2 T1 T0 vtc_trim
* The unit ratio alone puts the crossing well beyond +8 LSB, from the current density and from
* kickback of the other VTCs through the shared top plates. A fixed cap of 6.6 trim units on
* SM pulls it back to +8 LSB, and it scales with the gain over corners like the trim step. It is
* one unit more than vtc_lo's, because the extracted vtc_hi crossed a step further out.
XSKEW SM VDD SM VSS sg13_lv_nmos w=1.98u l=0.7u ng=4

.ends
