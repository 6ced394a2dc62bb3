* Coarse comparator
.subckt cmp VDD VSS INP INM CLK OU OD

* CLOCK INVERTER
XCKN CLKB CLK VSS VSS sg13_lv_nmos w=3.5u l=0.13u      ; fast CLKB fall starts the preamp early
XCKP CLKB CLK VDD VDD sg13_lv_pmos w=3u l=0.13u        ; reset within 100 ps of the deadline

* PREAMP
* Both drains end at VDD with the tail on, so the input pair leaves equal charge on both plates.
XTA TA CLKB VDD VDD sg13_lv_pmos w=8u l=0.13u          ; keeps TA within 0.1 V of VDD
XINP FP INP TA VDD sg13_lv_pmos w=10u l=0.35u          ; area and length set the 2.6 mV pair mismatch
XINM FM INM TA VDD sg13_lv_pmos w=10u l=0.35u
* The reset must drain the input pair's channel through FP and FM before FIRE, because
* a comparator still on at FIRE loads each top plate with about 28 fF more than in reset.
XRFP FP CLKB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XRFM FM CLKB VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* LATCH
* FP and FM start at VSS, so the latch stays off until the preamp has integrated to Vtn.
XM2P NP FP VSS VSS sg13_lv_nmos w=6u l=0.35u           ; 1.7 mV input-referred after the preamp gain of 3
XM2M NM FM VSS VSS sg13_lv_nmos w=6u l=0.35u
XLNP XP XM NP VSS sg13_lv_nmos w=2.5u l=0.25u          ; long channel for matching
XLNM XM XP NM VSS sg13_lv_nmos w=2.5u l=0.25u
XLPP XP XM VDD VDD sg13_lv_pmos w=1.5u l=0.13u         ; keeps the losing node above the output trip point
XLPM XM XP VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XRXP XP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u        ; precharge within the 2 ns reset
XRXM XM CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* OUTPUTS
* Trip point below VDD/2, so the common-mode dip of XP and XM before regeneration does not
* reach OU or OD.
XOUN OU XM VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XOUP OU XM VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XODN OD XP VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XODP OD XP VDD VDD sg13_lv_pmos w=0.8u l=0.13u

* WIRING
CwFP FP VSS 1f                                          ; estimated
CwFM FM VSS 1f
CwXP XP VSS 1f
CwXM XM VSS 1f
.ends
