.subckt cdac_half VDD VSS VIN VG SMPB TPR JOIN RST CAL CALT CALB VRT VCM VRB VCMV TOP S1 S2 S3 S4 S5 S6 S7
+ A1T A1M A1N A1B B1T B1B A2T A2M A2N A2B B2T B2B A3T A3M A3N A3B B3T B3B
+ A4T A4M A4N A4B B4T B4B A5T A5M A5N A5B B5T B5B A6T A6M A6N A6B B6T B6B
+ A7T A7M A7N A7B B7T B7B

* COMPARATOR SEGMENTS
XS1 VDD VSS VIN VG SMPB JOIN CALTRK VCMV XT XM XB TOP S1 A1T A1M A1N A1B B1T B1B cdac_segment
XS2 VDD VSS VIN VG SMPB JOIN CALTRK VCMV XT XM XB TOP S2 A2T A2M A2N A2B B2T B2B cdac_segment
XS3 VDD VSS VIN VG SMPB JOIN CALTRK VCMV XT XM XB TOP S3 A3T A3M A3N A3B B3T B3B cdac_segment
XS4 VDD VSS VIN VG SMPB JOIN CALTRK VCMV XT XM XB TOP S4 A4T A4M A4N A4B B4T B4B cdac_segment
XS5 VDD VSS VIN VG SMPB JOIN CALTRK VCMV XT XM XB TOP S5 A5T A5M A5N A5B B5T B5B cdac_segment
XS6 VDD VSS VIN VG SMPB JOIN CALTRK VCMV XT XM XB TOP S6 A6T A6M A6N A6B B6T B6B cdac_segment
XS7 VDD VSS VIN VG SMPB JOIN CALTRK VCMV XT XM XB TOP S7 A7T A7M A7N A7B B7T B7B cdac_segment

* SHARED REFERENCE SWITCHES
* The unit switches take their gates straight from the decision latches, and
* these three switches open the references only after sampling (THR high).
* During track the unit switches may bridge bottom plates through XT, XM and
* XB, which is harmless because every input unit then sits on VIN. They are
* wide because the join kicks every unit's bottom plate through them at once.
XMT XT THR VRT VSS sg13_lv_nmos w=80u l=0.13u ng=16   ; all 15 units at VRT, the weakest level
XMM XM THR VCM VSS sg13_lv_nmos w=40u l=0.13u ng=8
XMB XB THR VRB VSS sg13_lv_nmos w=80u l=0.13u ng=16

* FIXED UNITS
* Both fixed units always share one level. Their bottom plate is the VCM node XM
* itself, which follows VIN during track.
XCF1 TOP XM cap_cmim w=5.1u l=5.1u
XCF2 TOP XM cap_cmim w=5.1u l=5.1u
XMFS XM VG VIN VSS sg13_lv_nmos w=1.2u l=0.13u     ; sampling switch of two units
XMFD XM SMPB XM VSS sg13_lv_nmos w=0.6u l=0.13u    ; half-size dummy
XMFC XM CALTRK VCMV VSS sg13_lv_nmos w=1u l=0.13u  ; samples VCMV in calibration

* CALIBRATION UNITS
* Four units swing together, so one switch set drives their common bottom plate.
XCC1 TOP BC cap_cmim w=5.1u l=5.1u
XCC2 TOP BC cap_cmim w=5.1u l=5.1u
XCC3 TOP BC cap_cmim w=5.1u l=5.1u
XCC4 TOP BC cap_cmim w=5.1u l=5.1u
XMCT BC GCT VRT VSS sg13_lv_nmos w=4u l=0.13u
XMCM BC GCM VCM VSS sg13_lv_nmos w=2u l=0.13u
XMCB BC GCB VRB VSS sg13_lv_nmos w=2u l=0.13u

* TOP-PLATE RESET
* NMOS only: at VCMV = 0.35 V a PMOS of this kit barely conducts. 32 um keeps
* the reset near 120 ohm at ss_hot, so the previous residue is gone within track.
XMR TOP TPR VCMV VSS sg13_lv_nmos w=32u l=0.13u ng=8

* CONTROL
XTHR THR RST VDD VSS sg13g2_inv_16   ; 140 um of shared switch gates in 50 ps
XCTN CTN CAL TPR VDD VSS sg13g2_nand2_1
XCTR CALTRK CTN VDD VSS sg13g2_inv_1
XCTA CTA CAL CALT VDD VSS sg13g2_nand2_1
XCBA CBA CAL CALB VDD VSS sg13g2_nand2_1
XGCT GCT RST CTA VDD VSS sg13g2_nor2_1
XGCB GCB RST CBA VDD VSS sg13g2_nor2_1
XGCM GCM GCT GCB VDD VSS sg13g2_nor2_1

* ESTIMATED WIRING
CwTOP TOP VSS 40f      ; main top plate across the array and to the VTCs
CwVIN VIN VSS 20f
CwVG VG VSS 15f        ; boosted gate line to 15 switches
CwTHR THR VSS 20f
CwXT XT VSS 15f
CwXM XM VSS 10f
CwXB XB VSS 15f
CwBF XM VSS 1f
CwBC BC VSS 2f
.ends cdac_half

* One comparator segment of one side: two units of 40 fF on their own top plate S.
* Unit A reaches VRT, VCM and VRB, unit B only VRT and VRB, which every threshold
* pattern can be arranged to need. The VCM path of unit A is two switches in
* series (AM and AN), so that it conducts only while neither decision is set.
.subckt cdac_segment VDD VSS VIN VG SMPB JOIN CALTRK VCMV XT XM XB TOP S AT AM AN AB BT BB

* UNITS
XCA S NA cap_cmim w=5.1u l=5.1u    ; 39.8 fF with the fringe
XCB S NB cap_cmim w=5.1u l=5.1u

* SAMPLING
* 0.6 um gives about 800 ohm with the boosted gate, 32 ps on one unit.
XMSA NA VG VIN VSS sg13_lv_nmos w=0.6u l=0.13u
XMSB NB VG VIN VSS sg13_lv_nmos w=0.6u l=0.13u
XMDA NA SMPB NA VSS sg13_lv_nmos w=0.3u l=0.13u   ; half-size dummy
XMDB NB SMPB NB VSS sg13_lv_nmos w=0.3u l=0.13u
XMCA NA CALTRK VCMV VSS sg13_lv_nmos w=1u l=0.13u
XMCB NB CALTRK VCMV VSS sg13_lv_nmos w=1u l=0.13u

* UNIT SWITCHES
* VRT is 0.30 V, where the NMOS has the least overdrive, so its switch is the widest.
XMAT NA AT XT VSS sg13_lv_nmos w=3u l=0.13u
XMAM NA AM NM VSS sg13_lv_nmos w=5u l=0.13u
XMAN NM AN XM VSS sg13_lv_nmos w=5u l=0.13u
XMAB NA AB XB VSS sg13_lv_nmos w=3u l=0.13u
XMBT NB BT XT VSS sg13_lv_nmos w=3u l=0.13u
XMBB NB BB XB VSS sg13_lv_nmos w=3u l=0.13u

* JOIN
XMJ S JOIN TOP VSS sg13_lv_nmos w=8u l=0.13u ng=2    ; residue within 0.1 LSB 200 ps after the join

* ESTIMATED WIRING
CwS S VSS 10f
CwNA NA VSS 1f
CwNB NB VSS 1f
.ends cdac_segment
