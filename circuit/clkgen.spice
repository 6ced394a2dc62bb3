* Conversion phase generator
.subckt clkgen VDD VSS CLK CAL CALB TPR SMP SMPB JOIN RST CMPCLK DL DL4 FIRE HOLD CAP

* CLOCK INPUT
XCKBN CLKB CLK VSS VSS sg13_lv_nmos w=6u l=0.13u        ; one stage to TPR, 40 fF fan-out
XCKBP CLKB CLK VDD VDD sg13_lv_pmos w=9u l=0.13u
XRCBN RCB CLK VSS VSS sg13_lv_nmos w=2u l=0.13u         ; drives the late RC taps only
XRCBP RCB CLK VDD VDD sg13_lv_pmos w=3u l=0.13u

* DELAY TAPS
* Each phase edge is an rppd and cap_cmim delay of CLK or its inverse, read by one gate.
* The comparator, reset and track taps hang on CLK itself, because an RC stretches only
* about 20% at the slow corners, which keeps track above 2 ns there.
XRCMP CLK RCMP VSS rppd w=0.5u l=15u                    ; CMPCLK 0.45 ns (tt) after the sampling edge
XCCMP RCMP VSS cap_cmim w=4.1u l=4.1u                   ; feeds the CMPCLK gates directly

XRRES CLK RRES VSS rppd w=0.5u l=5u                     ; resets 0.3 ns after the CLK rising edge
XCRES RRES VSS cap_cmim w=4.1u l=4.1u                   ; 25 fF, as every small tap
XBRESN BRES RRES VSS VSS sg13_lv_nmos w=4u l=0.13u      ; analog reset tap
XBRESP BRES RRES VDD VDD sg13_lv_pmos w=6u l=0.13u

XRTRK CLK RTRK VSS rppd w=0.5u l=10.8u                  ; TPR and SMP 0.1 ns after the resets
XCTRK RTRK VSS cap_cmim w=4.1u l=4.1u
XBTRKN BTRK RTRK VSS VSS sg13_lv_nmos w=4u l=0.13u      ; track start, drives TPR gate
XBTRKP BTRK RTRK VDD VDD sg13_lv_pmos w=6u l=0.13u

* The deadline tap uses long-channel devices so that it stretches with the comparators.
XRDL RCB RDL VSS rppd w=0.5u l=42u                      ; DL 1.0 ns (tt) after the sampling edge
XCDL RDL VSS cap_cmim w=4.1u l=4.1u
XDDLN DDL RDL VSS VSS sg13_lv_nmos w=2u l=0.4u          ; long channel for tracking, drives the 12 um DL stack
XDDLP DDL RDL VDD VDD sg13_lv_pmos w=3u l=0.4u

XRJN RCB RJN VSS rppd w=0.5u l=60u                      ; JOIN 40 ps (tt) after the comparator reset
XCJN RJN VSS cap_cmim w=4.1u l=4.1u
XDJNN DJN RJN VSS VSS sg13_lv_nmos w=1u l=0.25u         ; some tracking, light load
XDJNP DJN RJN VDD VDD sg13_lv_pmos w=1.5u l=0.25u

XRFR RCB RFR VSS rppd w=0.5u l=50u                      ; FIRE 290 ps (tt) after JOIN
XCFR RFR VSS cap_cmim w=5.5u l=5.5u                     ; 45 fF keeps the resistor short
* The FIRE tap's time constant is close to the track phase, so its node is cleared during
* track; otherwise its start level, and FIRE, would depend on the previous cycle and the rate.
XFRC RFR CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
XDFRN DFR RFR VSS VSS sg13_lv_nmos w=1u l=0.25u         ; same tap inverter as JOIN
XDFRP DFR RFR VDD VDD sg13_lv_pmos w=1.5u l=0.25u

* CAPTURE AND FINE RESET
* The fine stage runs on the VTC edges alone and needs about 1.75 ns after FIRE at ss_cold,
* so CAP comes from a tap late in the track phase and FIRE is held over the CLK rising edge
* until CAP. The VTC reset kicks the top plates, so FIRE must fall early enough in track for
* the top-plate reset to settle them before the next sampling edge. The tap node is cleared
* while CLK is low, so its start level does not depend on the previous cycle or the rate.
XCKFN CKF CLK VSS VSS sg13_lv_nmos w=1u l=0.13u         ; clears the tap, holds FIRE
XCKFP CKF CLK VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XRCP CLK RCP VSS rppd w=0.5u l=40u                      ; CAP 0.9 ns (ff_cold) to 1.6 ns (ss_cold) after CLK rises
XCCP RCP VSS cap_cmim w=5.5u l=5.5u                     ; 45 fF, as the FIRE tap
XCPC RCP CKF VSS VSS sg13_lv_nmos w=1u l=0.13u          ; clears the tap while CLK is low
XDCPN DCP RCP VSS VSS sg13_lv_nmos w=1u l=0.13u         ; tap inverter
XDCPP DCP RCP VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XCPN CAP DCP VSS VSS sg13_lv_nmos w=0.74u l=0.13u       ; 10 fF of capture clock
XCPP CAP DCP VDD VDD sg13_lv_pmos w=1.5u l=0.13u

* F holds for 0.6 ns or more after FIRE falls, while the VTC outputs and the interpolator
* return, so FIRE can end with CAP.
XFEN FEND DCP VSS VSS sg13_lv_nmos w=1u l=0.13u         ; ends FIRE
XFEP FEND DCP VDD VDD sg13_lv_pmos w=1.5u l=0.13u

* SAMPLING PHASES
* TPR is CLK and the delayed CLK at RTRK, HOLD is CLK alone. Both pass the CLKB inverter
* and one NOR2. HOLD closes the coarse latches 210 ps (ff_cold) to 430 ps (ss_cold) before
* DL falls and clears U, and opens them with the sampling edge.
XTPN1 TPR CLKB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2   ; 150 fF of reset gates and wire
XTPN2 TPR BTRK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XTPP1 TP1 CLKB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2
XTPP2 TPR BTRK TP1 VDD sg13_lv_pmos w=16u l=0.13u ng=2
XHDN1 HOLD CLKB VSS VSS sg13_lv_nmos w=1.5u l=0.13u     ; seven latch gates and wire, 25 fF
XHDN2 HOLD VSS VSS VSS sg13_lv_nmos w=1.5u l=0.13u      ; tied-off input keeps the NOR2 stack of TPR
XHDP1 HD1 CLKB VDD VDD sg13_lv_pmos w=6u l=0.13u
XHDP2 HOLD VSS HD1 VDD sg13_lv_pmos w=6u l=0.13u

* SMP must also sink the gate discharge of both bootstraps, whose pull-downs return to SMP,
* so nothing may stand between this driver and the bootstraps.
* The weak NAND pull-up sets the 10 to 50 ps lag behind TPR.
XSNN1 SN CLK SN1 VSS sg13_lv_nmos w=8u l=0.13u          ; fast track start
XSNN2 SN1 RTRK SN2 VSS sg13_lv_nmos w=8u l=0.13u
XSNN3 SN2 CALB VSS VSS sg13_lv_nmos w=8u l=0.13u        ; no sampling while CAL is high
XSNP1 SN CLK VDD VDD sg13_lv_pmos w=4u l=0.13u          ; sets the SMP lag
XSNP2 SN RTRK VDD VDD sg13_lv_pmos w=4u l=0.13u
XSNP3 SN CALB VDD VDD sg13_lv_pmos w=2u l=0.13u
XCBN CALB CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; static, also enables segment 4
XCBP CALB CAL VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XSMN SMP SN VSS VSS sg13_lv_nmos w=16u l=0.13u          ; sinks the gate discharge of both bootstraps
XSMP SMP SN VDD VDD sg13_lv_pmos w=16u l=0.13u          ; also lifts both gates through the pull-downs
XSBN SMPB SMP VSS VSS sg13_lv_nmos w=1.5u l=0.13u       ; 30 dummy gates and wire
XSBP SMPB SMP VDD VDD sg13_lv_pmos w=2.2u l=0.13u

* RESETS
* RSTA = NAND(CLKB, BRES) is the common analog reset term: low from the
* conversion start until the reset tap follows CLK up.
XRAN1 RSTA CLKB VSS VSS sg13_lv_nmos w=2u l=0.13u       ; releases RST within 40 ps of SMP
XRAN2 RSTA BRES VSS VSS sg13_lv_nmos w=2u l=0.13u
XRAP1 RA1 CLKB VDD VDD sg13_lv_pmos w=8u l=0.13u        ; reset edge for DL and DL4
XRAP2 RSTA BRES RA1 VDD sg13_lv_pmos w=8u l=0.13u

* RST = NOR(JOINB, CONV) falls one gate after JOIN opens, so the thresholds never reach
* joined segments at any corner, and rises one gate after the reset term ends the conversion.
XCVN CONV RSTA VSS VSS sg13_lv_nmos w=4u l=0.13u        ; 45 fF of RST gates, as CMPCLK drove them
XCVP CONV RSTA VDD VDD sg13_lv_pmos w=2u l=0.13u        ; CONV rises long before JOIN
XRSN1 RST JOINB VSS VSS sg13_lv_nmos w=8u l=0.13u       ; two 130 fF THR inverters and the CAL gates
XRSN2 RST CONV VSS VSS sg13_lv_nmos w=4u l=0.13u
XRSP1 RS1 JOINB VDD VDD sg13_lv_pmos w=36u l=0.13u ng=6
XRSP2 RST CONV RS1 VDD sg13_lv_pmos w=36u l=0.13u ng=6  ; rises ahead of SMP

* JOIN
* Same RC trick on CLKB for the 30 to 60 ps gap after SMP.
XJN1 JNB CLKB JN1 VSS sg13_lv_nmos w=2u l=0.13u
XJN2 JN1 DJN VSS VSS sg13_lv_nmos w=2u l=0.13u
XJP1 JNB CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u
XJP2 JNB DJN VDD VDD sg13_lv_pmos w=2u l=0.13u
XJIN JOINB JNB VSS VSS sg13_lv_nmos w=6u l=0.13u
XJIP JOINB JNB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
XJON JOIN JOINB VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2  ; 14 join gates of 8 um, about 300 fF
XJOP JOIN JOINB VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4  ; closes the join switches in 50 ps

* COMPARATOR CLOCKS
* CMPCLK = NOR(RCMP, RSTA, DL): the rising edge follows the comparator tap alone, and the
* deadline ends it. The segment decisions are latched once DL is high, so the comparators
* reset before the join and their input channels leave the segment top plates.
XCMN1 CMPCLK RCMP VSS VSS sg13_lv_nmos w=3u l=0.13u
XCMN2 CMPCLK RSTA VSS VSS sg13_lv_nmos w=2u l=0.13u      ; holds the reset through track
XCMN3 CMPCLK DL VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2  ; wins over the stack once DL is half way up
XCMP1 CM1 RCMP VDD VDD sg13_lv_pmos w=21u l=0.13u ng=3   ; three in series, seven comparator clocks in 40 ps
XCMP2 CM2 RSTA CM1 VDD sg13_lv_pmos w=21u l=0.13u ng=3
XCMP3 CMPCLK DL CM2 VDD sg13_lv_pmos w=21u l=0.13u ng=3

* DEADLINE AND FIRE
XDLN1 DL DDL VSS VSS sg13_lv_nmos w=1u l=0.13u          ; RSTA sets the falling edge
XDLN2 DL RSTA VSS VSS sg13_lv_nmos w=2u l=0.13u         ; a slow fall only lengthens the hold of C
XDLP1 DL1 DDL VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2  ; six dacctl inputs and the CMPCLK gate, 90 fF
XDLP2 DL RSTA DL1 VDD sg13_lv_pmos w=12u l=0.13u ng=2
XD4N1 DL4 DDL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XD4N2 DL4 RSTA VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XD4N3 DL4 CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; static CAL hold
XD4P1 D41 DDL VDD VDD sg13_lv_pmos w=2.5u l=0.13u       ; one dacctl input, as fast as DL
XD4P2 D42 RSTA D41 VDD sg13_lv_pmos w=2.5u l=0.13u
XD4P3 DL4 CAL D42 VDD sg13_lv_pmos w=2.5u l=0.13u
* FIRE = !(FEND + DFR*CKF). The FIRE tap sets it, CKF holds it over the CLK rising edge
* and FEND ends it with CAP. At the CLK rising edge CKF falls one gate after CLK, well
* before DFR rises behind the discharge of RFR through XFRC, so FIRE does not dip.
XFRN1 FR2 DFR VSS VSS sg13_lv_nmos w=0.74u l=0.13u      ; holds FIRE low until the tap
XFRN2 FIRE CKF FR2 VSS sg13_lv_nmos w=0.74u l=0.13u
XFRN3 FIRE FEND VSS VSS sg13_lv_nmos w=1.5u l=0.13u     ; 30 fF reset edge
XFRP1 FR1 DFR VDD VDD sg13_lv_pmos w=5u l=0.13u         ; three VTC inputs
XFRP2 FR1 CKF VDD VDD sg13_lv_pmos w=1u l=0.13u          ; holds FIRE only, small drain on FR1
XFRP3 FIRE FEND FR1 VDD sg13_lv_pmos w=5u l=0.13u

* WIRING
CwCLKB CLKB VSS 5f                                       ; estimated, fans out across the block
CwRSTA RSTA VSS 5f                                       ; estimated
CwBRES BRES VSS 5f                                       ; estimated
CwCKF CKF VSS 3f                                         ; estimated
.ends
