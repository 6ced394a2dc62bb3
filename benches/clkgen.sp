clkgen block bench

* SUPPLY, CLOCK AND CAL
VDD vdd 0 {vdd}
* The bootstraps have their own supply, so power_uw is clkgen alone.
VDDB vddb 0 {vdd}
VCLK clksrc 0 PULSE(0 {vdd} 0 50p 50p 2.45n 5n)
RCLK clksrc clk 50
* CAL goes high during the third track, so the third conversion checks DL4 and the held SMP.
VCAL cal 0 PWL(0 0 11n 0 11.05n {vdd})
VCM vcmsrc 0 0.35
RCM vcmsrc vcm 50

XDUT vdd 0 clk cal calb tpr smp smpb join rst cmpclk dl dl4 fire hold cap clkgen

* LOADS
* Switch gates are real devices, merged where they share gate and terminals.
XTPR vcm tpr vcm 0 sg13_lv_nmos w=4u l=0.13u m=2
CwTPR tpr 0 20f
* The two bootstraps also sink their gate discharge into SMP.
XBSP vddb 0 vcm smp vgp bootstrap
XBSM vddb 0 vcm smp vgm bootstrap
XSWP vcm vgp vcm 0 sg13_lv_nmos w=0.6u l=0.13u m=15
XSWM vcm vgm vcm 0 sg13_lv_nmos w=0.6u l=0.13u m=15
CwVGP vgp 0 15f
CwVGM vgm 0 15f
CwSMP smp 0 10f
XSMPB vcm smpb vcm 0 sg13_lv_nmos w=0.3u l=0.13u m=30
CwSMPB smpb 0 20f
XJOIN vcm join vcm 0 sg13_lv_nmos w=2u l=0.13u m=14
CwJOIN join 0 30f
CRST rst 0 175f                ; seven dacctl blocks
CCMP cmpclk 0 90f              ; seven comparator clock inputs and wire
CCALB calb 0 8f
CDL dl 0 50f                   ; six dacctl deadline inputs
CDL4 dl4 0 9f
CFIRE fire 0 30f               ; three VTCs
CHOLD hold 0 25f               ; seven coarse latches and wire
CCAP cap 0 10f                 ; capture clock of the logic

.option method=gear reltol=1e-4
.tran 2p 16n
.save v(clk) v(tpr) v(smp) v(smpb) v(join) v(rst) v(cmpclk) v(calb) v(dl) v(dl4) v(fire) v(hold) v(cap) i(VDD)

* EDGES OF THE SECOND CONVERSION, t0 = CLK falling edge
.meas tran t0 when v(clk)='vdd/2' fall=2
.meas tran tr when v(clk)='vdd/2' rise=3
.meas tran ttpr when v(tpr)='vdd/2' fall=2
.meas tran tsmp when v(smp)='vdd/2' fall=2
.meas tran tjoinf when v(join)='vdd/2' fall=2
.meas tran trstf when v(rst)='vdd/2' fall=2
.meas tran tcmp when v(cmpclk)='vdd/2' rise=2
.meas tran tdl when v(dl)='vdd/2' rise=2
.meas tran tjoin when v(join)='vdd/2' rise=2
.meas tran tfire when v(fire)='vdd/2' rise=2
.meas tran tcap when v(cap)='vdd/2' rise=3
.meas tran thold when v(hold)='vdd/2' rise=3
.meas tran tcmpf when v(cmpclk)='vdd/2' fall=2
.meas tran tdlr when v(dl)='vdd/2' fall=3
.meas tran tfirer when v(fire)='vdd/2' fall=3
.meas tran trstr when v(rst)='vdd/2' rise=3
.meas tran ttprr when v(tpr)='vdd/2' rise=3
.meas tran tsmpr when v(smp)='vdd/2' rise=3
.meas tran ttpr3 when v(tpr)='vdd/2' fall=3

.meas tran tpr_ps param='(ttpr-t0)*1e12'
.meas tran smp_after_tpr_ps param='(tsmp-ttpr)*1e12'
.meas tran join_after_smp_ps param='(tjoinf-tsmp)*1e12'
.meas tran rst_after_smp_ps param='(trstf-tsmp)*1e12'
.meas tran cmpclk_ns param='(tcmp-t0)*1e9'
.meas tran dl_ns param='(tdl-t0)*1e9'
.meas tran join_ns param='(tjoin-t0)*1e9'
.meas tran fire_ns param='(tfire-t0)*1e9'
.meas tran cap_ps param='(tcap-tr)*1e12'
.meas tran cmp_reset_ns param='(tcmpf-t0)*1e9'
.meas tran cmp_reset_after_dl_ps param='(tcmpf-tdl)*1e12'
.meas tran join_after_cmp_reset_ps param='(tjoin-tcmpf)*1e12'
.meas tran hold_before_reset_ps param='(tdlr-thold)*1e12'
.meas tran fire_after_cap_ps param='(tfirer-tcap)*1e12'
.meas tran rst_before_smp_ps param='(tsmpr-trstr)*1e12'
.meas tran track_ns param='(ttpr3-max(ttprr, tsmpr))*1e9'
.meas tran ivdd avg i(VDD) from=5n to=10n
.meas tran cal4 max v(smp) from=12.6n to=15.4n
.meas tran dl4cal max v(dl4) from=12.6n to=15.4n
.meas tran cal_hold_mv param='1000*max(cal4, dl4cal)'
.meas tran tdl4 when v(dl4)='vdd/2' rise=2
.meas tran gated_skew_ps param='1e12*abs(tdl4-tdl)'
.meas tran power_uw param='-ivdd*vdd*1e6'
.end
