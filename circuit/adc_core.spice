.subckt adc_core VDD VSS INP INM CLK VRT VCM VRB VCMV IBIAS CAL CALUP CALDN SEARCH
+ TRIM_LO3 TRIM_LO2 TRIM_LO1 TRIM_LO0 TRIM_MID3 TRIM_MID2 TRIM_MID1 TRIM_MID0 TRIM_HI3 TRIM_HI2 TRIM_HI1 TRIM_HI0
+ CAP C1 C2 C3 C4 C5 C6 C7 F0 F1 F2 F3
+ F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ F16

* SAMPLE-AND-HOLD, C-DAC, COARSE COMPARATORS AND CLOCKS
XFRONT VDD VSS INP INM CLK VRT VCM VRB VCMV CAL CALUP CALDN TOPP TOPM FIRE CAP C1 C2 C3 C4 C5 C6 C7 adc_front

* VTCS, INTERPOLATOR AND LATCHES
XFINE VDD VSS TOPP TOPM FIRE IBIAS SEARCH TRIM_LO3 TRIM_LO2 TRIM_LO1 TRIM_LO0 TRIM_MID3 TRIM_MID2 TRIM_MID1 TRIM_MID0
+ TRIM_HI3 TRIM_HI2 TRIM_HI1 TRIM_HI0 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 adc_fine

* ESTIMATED WIRING
* top plates from the C-DAC to the VTC inputs, about 60 um each
CwTOPP TOPP VSS 12f
CwTOPM TOPM VSS 12f
CwFIRE FIRE VSS 15f
.ends adc_core

.subckt adc_front VDD VSS INP INM CLK VRT VCM VRB VCMV CAL CALUP CALDN TOPP TOPM FIRE CAP C1 C2 C3 C4 C5 C6 C7

* CLOCKS
XCLK VDD VSS CLK CAL CALB TPR SMP SMPB JOIN RST CMPCLK DL DL4 FIRE HOLD CAP clkgen

* SAMPLING AND C-DAC
* INP samples onto the P side, and the VTCs and comparators take INP from the M side.
XBP VDD VSS INP SMP VGP bootstrap
XBM VDD VSS INM SMP VGM bootstrap
XCP VDD VSS INP VGP SMPB TPR JOIN RST CAL CALDN CALUP VRT VCM VRB VCMV TOPP SP1 SP2 SP3 SP4 SP5 SP6 SP7
+ U1 UB1 DB1 D1 U1 UB1
+ DB2 VSS VSS D2 U2 UB2
+ DB3 VSS VSS D3 U3 UB3
+ DB4 VSS VSS D4 U4 UB4
+ U5 UB5 DB5 D5 DB5 D5
+ DB6 VSS VSS D6 U6 UB6
+ U7 UB7 DB7 D7 DB7 D7 cdac_half
XCM VDD VSS INM VGM SMPB TPR JOIN RST CAL CALUP CALDN VRT VCM VRB VCMV TOPM SM1 SM2 SM3 SM4 SM5 SM6 SM7
+ UB1 VSS VSS U1 UB1 U1
+ UB2 VSS VSS U2 UB2 U2
+ D3 UB3 DB3 U3 UB3 U3
+ UB4 VSS VSS U4 D4 DB4
+ UB5 VSS VSS U5 D5 DB5
+ D6 VSS VSS DB6 D6 DB6
+ D7 VSS VSS DB7 D7 DB7 cdac_half

* ESTIMATED WIRING
* phase nets from the clock generator across the C-DAC and comparator row
CwTPR TPR VSS 15f
CwSMP SMP VSS 10f
CwSMPB SMPB VSS 20f
CwJOIN JOIN VSS 20f
CwRST RST VSS 15f
CwCMPCLK CMPCLK VSS 15f
CwDL DL VSS 10f
CwHOLD HOLD VSS 10f

* COARSE COMPARATORS AND SEGMENT CONTROL
* In calibration segment 4 ignores its comparator and deadline and keeps the neutral
* pattern, while the other six decide against their 75 mV margins. Comparator 4 still
* runs, so the plates carry the same kickback as in conversion.
XK1 VDD VSS SM1 SP1 CMPCLK OU1 OD1 cmp
XK2 VDD VSS SM2 SP2 CMPCLK OU2 OD2 cmp
XK3 VDD VSS SM3 SP3 CMPCLK OU3 OD3 cmp
XK4 VDD VSS SM4 SP4 CMPCLK OU4 OD4 cmp
XK5 VDD VSS SM5 SP5 CMPCLK OU5 OD5 cmp
XK6 VDD VSS SM6 SP6 CMPCLK OU6 OD6 cmp
XK7 VDD VSS SM7 SP7 CMPCLK OU7 OD7 cmp
XD1 VDD VSS OU1 OD1 DL VDD HOLD U1 UB1 D1 DB1 C1 dacctl
XD2 VDD VSS OU2 OD2 DL VDD HOLD U2 UB2 D2 DB2 C2 dacctl
XD3 VDD VSS OU3 OD3 DL VDD HOLD U3 UB3 D3 DB3 C3 dacctl
XD4 VDD VSS OU4 OD4 DL4 CALB HOLD U4 UB4 D4 DB4 C4 dacctl
XD5 VDD VSS OU5 OD5 DL VDD HOLD U5 UB5 D5 DB5 C5 dacctl
XD6 VDD VSS OU6 OD6 DL VDD HOLD U6 UB6 D6 DB6 C6 dacctl
XD7 VDD VSS OU7 OD7 DL VDD HOLD U7 UB7 D7 DB7 C7 dacctl
.ends adc_front

.subckt adc_fine VDD VSS TOPP TOPM FIRE IBIAS SEARCH TRIM_LO3 TRIM_LO2 TRIM_LO1 TRIM_LO0 TRIM_MID3 TRIM_MID2 TRIM_MID1 TRIM_MID0
+ TRIM_HI3 TRIM_HI2 TRIM_HI1 TRIM_HI0 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16

XVLO VDD VSS TOPM TOPP FIRE IBIAS SEARCH TRIM_LO3 TRIM_LO2 TRIM_LO1 TRIM_LO0 LOP LOM vtc_lo
XVMI VDD VSS TOPM TOPP FIRE IBIAS SEARCH TRIM_MID3 TRIM_MID2 TRIM_MID1 TRIM_MID0 MIP MIM vtc_mid
XVHI VDD VSS TOPM TOPP FIRE IBIAS SEARCH TRIM_HI3 TRIM_HI2 TRIM_HI1 TRIM_HI0 HIP HIM vtc_hi
XTDI VDD VSS LOP LOM MIP MIM HIP HIM A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16 tdi
XL0 VDD VSS A0 B0 F0 srlatch
XL1 VDD VSS A1 B1 F1 srlatch
XL2 VDD VSS A2 B2 F2 srlatch
XL3 VDD VSS A3 B3 F3 srlatch
XL4 VDD VSS A4 B4 F4 srlatch
XL5 VDD VSS A5 B5 F5 srlatch
XL6 VDD VSS A6 B6 F6 srlatch
XL7 VDD VSS A7 B7 F7 srlatch
XL8 VDD VSS A8 B8 F8 srlatch
XL9 VDD VSS A9 B9 F9 srlatch
XL10 VDD VSS A10 B10 F10 srlatch
XL11 VDD VSS A11 B11 F11 srlatch
XL12 VDD VSS A12 B12 F12 srlatch
XL13 VDD VSS A13 B13 F13 srlatch
XL14 VDD VSS A14 B14 F14 srlatch
XL15 VDD VSS A15 B15 F15 srlatch
XL16 VDD VSS A16 B16 F16 srlatch

* ESTIMATED WIRING
* routes from the VTC outputs to the interpolator, outside the drawn VTCs
CwLOP LOP VSS 10f
CwLOM LOM VSS 10f
CwMIP MIP VSS 10f
CwMIM MIM VSS 10f
CwHIP HIP VSS 10f
CwHIM HIM VSS 10f
.ends adc_fine
