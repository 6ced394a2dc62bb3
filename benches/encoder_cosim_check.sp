Encoder through d_cosim: codes from thermometer patterns

.include encoder_cosim.spice

* SUPPLY, RESET AND CAPTURE CLOCK
Vdd vdd 0 {vdd}
Vrstn rstn_src 0 pwl(0 0 1n 0 1.05n {vdd})
Rrstn rstn_src rstn 50
Vcap cap_src 0 pulse(0 {vdd} 2.475n 50p 50p 2.45n 5n)
Rcap cap_src cap 50

* THERMOMETER PATTERNS
* Each pattern is valid from 0.9 ns before its CAP edge to 0.4 ns after it, then returns low like the analog resets.
* Conversions 0 to 8 as (k, m): (0, 0), (0, 4), (0, 6), (3, 9), (4, 5) with a bubble in F,
* (5, 10) with a bubble in C, (7, 12), (7, 17) and (2, 3).
Vc1 c1_src 0 pwl(0 0 16.6n 0 16.65n {vdd} 17.9n {vdd} 17.95n 0 21.6n 0 21.65n {vdd} 22.9n {vdd}
+ 22.95n 0 26.6n 0 26.65n {vdd} 27.9n {vdd} 27.95n 0 31.6n 0 31.65n {vdd} 32.9n {vdd}
+ 32.95n 0 36.6n 0 36.65n {vdd} 37.9n {vdd} 37.95n 0 41.6n 0 41.65n {vdd} 42.9n {vdd}
+ 42.95n 0)
Rc1 c1_src c1 50
Vc2 c2_src 0 pwl(0 0 16.6n 0 16.65n {vdd} 17.9n {vdd} 17.95n 0 21.6n 0 21.65n {vdd} 22.9n {vdd}
+ 22.95n 0 26.6n 0 26.65n {vdd} 27.9n {vdd} 27.95n 0 31.6n 0 31.65n {vdd} 32.9n {vdd}
+ 32.95n 0 36.6n 0 36.65n {vdd} 37.9n {vdd} 37.95n 0 41.6n 0 41.65n {vdd} 42.9n {vdd}
+ 42.95n 0)
Rc2 c2_src c2 50
Vc3 c3_src 0 pwl(0 0 16.6n 0 16.65n {vdd} 17.9n {vdd} 17.95n 0 21.6n 0 21.65n {vdd} 22.9n {vdd}
+ 22.95n 0 26.6n 0 26.65n {vdd} 27.9n {vdd} 27.95n 0 31.6n 0 31.65n {vdd} 32.9n {vdd}
+ 32.95n 0 36.6n 0 36.65n {vdd} 37.9n {vdd} 37.95n 0)
Rc3 c3_src c3 50
Vc4 c4_src 0 pwl(0 0 21.6n 0 21.65n {vdd} 22.9n {vdd} 22.95n 0 26.6n 0 26.65n {vdd} 27.9n {vdd}
+ 27.95n 0 31.6n 0 31.65n {vdd} 32.9n {vdd} 32.95n 0 36.6n 0 36.65n {vdd} 37.9n {vdd}
+ 37.95n 0)
Rc4 c4_src c4 50
Vc5 c5_src 0 pwl(0 0 31.6n 0 31.65n {vdd} 32.9n {vdd} 32.95n 0 36.6n 0 36.65n {vdd} 37.9n {vdd}
+ 37.95n 0)
Rc5 c5_src c5 50
Vc6 c6_src 0 pwl(0 0 26.6n 0 26.65n {vdd} 27.9n {vdd} 27.95n 0 31.6n 0 31.65n {vdd} 32.9n {vdd}
+ 32.95n 0 36.6n 0 36.65n {vdd} 37.9n {vdd} 37.95n 0)
Rc6 c6_src c6 50
Vc7 c7_src 0 pwl(0 0 31.6n 0 31.65n {vdd} 32.9n {vdd} 32.95n 0 36.6n 0 36.65n {vdd} 37.9n {vdd}
+ 37.95n 0)
Rc7 c7_src c7 50
Vf0 f0_src 0 pwl(0 0 6.6n 0 6.65n {vdd} 7.9n {vdd} 7.95n 0 11.6n 0 11.65n {vdd} 12.9n {vdd}
+ 12.95n 0 16.6n 0 16.65n {vdd} 17.9n {vdd} 17.95n 0 21.6n 0 21.65n {vdd} 22.9n {vdd}
+ 22.95n 0 26.6n 0 26.65n {vdd} 27.9n {vdd} 27.95n 0 31.6n 0 31.65n {vdd} 32.9n {vdd}
+ 32.95n 0 36.6n 0 36.65n {vdd} 37.9n {vdd} 37.95n 0 41.6n 0 41.65n {vdd} 42.9n {vdd}
+ 42.95n 0)
Rf0 f0_src f0 50
Vf1 f1_src 0 pwl(0 0 6.6n 0 6.65n {vdd} 7.9n {vdd} 7.95n 0 11.6n 0 11.65n {vdd} 12.9n {vdd}
+ 12.95n 0 16.6n 0 16.65n {vdd} 17.9n {vdd} 17.95n 0 21.6n 0 21.65n {vdd} 22.9n {vdd}
+ 22.95n 0 26.6n 0 26.65n {vdd} 27.9n {vdd} 27.95n 0 31.6n 0 31.65n {vdd} 32.9n {vdd}
+ 32.95n 0 36.6n 0 36.65n {vdd} 37.9n {vdd} 37.95n 0 41.6n 0 41.65n {vdd} 42.9n {vdd}
+ 42.95n 0)
Rf1 f1_src f1 50
Vf2 f2_src 0 pwl(0 0 6.6n 0 6.65n {vdd} 7.9n {vdd} 7.95n 0 11.6n 0 11.65n {vdd} 12.9n {vdd}
+ 12.95n 0 16.6n 0 16.65n {vdd} 17.9n {vdd} 17.95n 0 21.6n 0 21.65n {vdd} 22.9n {vdd}
+ 22.95n 0 26.6n 0 26.65n {vdd} 27.9n {vdd} 27.95n 0 31.6n 0 31.65n {vdd} 32.9n {vdd}
+ 32.95n 0 36.6n 0 36.65n {vdd} 37.9n {vdd} 37.95n 0 41.6n 0 41.65n {vdd} 42.9n {vdd}
+ 42.95n 0)
Rf2 f2_src f2 50
Vf3 f3_src 0 pwl(0 0 6.6n 0 6.65n {vdd} 7.9n {vdd} 7.95n 0 11.6n 0 11.65n {vdd} 12.9n {vdd}
+ 12.95n 0 16.6n 0 16.65n {vdd} 17.9n {vdd} 17.95n 0 21.6n 0 21.65n {vdd} 22.9n {vdd}
+ 22.95n 0 26.6n 0 26.65n {vdd} 27.9n {vdd} 27.95n 0 31.6n 0 31.65n {vdd} 32.9n {vdd}
+ 32.95n 0 36.6n 0 36.65n {vdd} 37.9n {vdd} 37.95n 0)
Rf3 f3_src f3 50
Vf4 f4_src 0 pwl(0 0 11.6n 0 11.65n {vdd} 12.9n {vdd} 12.95n 0 16.6n 0 16.65n {vdd} 17.9n {vdd}
+ 17.95n 0 26.6n 0 26.65n {vdd} 27.9n {vdd} 27.95n 0 31.6n 0 31.65n {vdd} 32.9n {vdd}
+ 32.95n 0 36.6n 0 36.65n {vdd} 37.9n {vdd} 37.95n 0)
Rf4 f4_src f4 50
Vf5 f5_src 0 pwl(0 0 11.6n 0 11.65n {vdd} 12.9n {vdd} 12.95n 0 16.6n 0 16.65n {vdd} 17.9n {vdd}
+ 17.95n 0 21.6n 0 21.65n {vdd} 22.9n {vdd} 22.95n 0 26.6n 0 26.65n {vdd} 27.9n {vdd}
+ 27.95n 0 31.6n 0 31.65n {vdd} 32.9n {vdd} 32.95n 0 36.6n 0 36.65n {vdd} 37.9n {vdd}
+ 37.95n 0)
Rf5 f5_src f5 50
Vf6 f6_src 0 pwl(0 0 16.6n 0 16.65n {vdd} 17.9n {vdd} 17.95n 0 26.6n 0 26.65n {vdd} 27.9n {vdd}
+ 27.95n 0 31.6n 0 31.65n {vdd} 32.9n {vdd} 32.95n 0 36.6n 0 36.65n {vdd} 37.9n {vdd}
+ 37.95n 0)
Rf6 f6_src f6 50
Vf7 f7_src 0 pwl(0 0 16.6n 0 16.65n {vdd} 17.9n {vdd} 17.95n 0 26.6n 0 26.65n {vdd} 27.9n {vdd}
+ 27.95n 0 31.6n 0 31.65n {vdd} 32.9n {vdd} 32.95n 0 36.6n 0 36.65n {vdd} 37.9n {vdd}
+ 37.95n 0)
Rf7 f7_src f7 50
Vf8 f8_src 0 pwl(0 0 16.6n 0 16.65n {vdd} 17.9n {vdd} 17.95n 0 26.6n 0 26.65n {vdd} 27.9n {vdd}
+ 27.95n 0 31.6n 0 31.65n {vdd} 32.9n {vdd} 32.95n 0 36.6n 0 36.65n {vdd} 37.9n {vdd}
+ 37.95n 0)
Rf8 f8_src f8 50
Vf9 f9_src 0 pwl(0 0 26.6n 0 26.65n {vdd} 27.9n {vdd} 27.95n 0 31.6n 0 31.65n {vdd} 32.9n {vdd}
+ 32.95n 0 36.6n 0 36.65n {vdd} 37.9n {vdd} 37.95n 0)
Rf9 f9_src f9 50
Vf10 f10_src 0 pwl(0 0 31.6n 0 31.65n {vdd} 32.9n {vdd} 32.95n 0 36.6n 0 36.65n {vdd} 37.9n {vdd}
+ 37.95n 0)
Rf10 f10_src f10 50
Vf11 f11_src 0 pwl(0 0 31.6n 0 31.65n {vdd} 32.9n {vdd} 32.95n 0 36.6n 0 36.65n {vdd} 37.9n {vdd}
+ 37.95n 0)
Rf11 f11_src f11 50
Vf12 f12_src 0 pwl(0 0 36.6n 0 36.65n {vdd} 37.9n {vdd} 37.95n 0)
Rf12 f12_src f12 50
Vf13 f13_src 0 pwl(0 0 36.6n 0 36.65n {vdd} 37.9n {vdd} 37.95n 0)
Rf13 f13_src f13 50
Vf14 f14_src 0 pwl(0 0 36.6n 0 36.65n {vdd} 37.9n {vdd} 37.95n 0)
Rf14 f14_src f14 50
Vf15 f15_src 0 pwl(0 0 36.6n 0 36.65n {vdd} 37.9n {vdd} 37.95n 0)
Rf15 f15_src f15 50
Vf16 f16_src 0 pwl(0 0 36.6n 0 36.65n {vdd} 37.9n {vdd} 37.95n 0)
Rf16 f16_src f16 50

* ENCODER
Xencoder rstn cap c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4
+ f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 d0 d1 d2 d3 d4 d5 vdd 0 encoder_cosim

.tran 10p 50n

* CODES
* Conversion n is captured at CAP edge n (2.5 ns + 5 ns n) and read 1 ns after edge n+1.
.meas tran d0_at_reset find v(d0) at=2n
.meas tran d1_at_reset find v(d1) at=2n
.meas tran d2_at_reset find v(d2) at=2n
.meas tran d3_at_reset find v(d3) at=2n
.meas tran d4_at_reset find v(d4) at=2n
.meas tran d5_at_reset find v(d5) at=2n
.meas tran code_reset param='(d0_at_reset > vdd/2) + 2*(d1_at_reset > vdd/2) + 4*(d2_at_reset > vdd/2) + 8*(d3_at_reset > vdd/2) + 16*(d4_at_reset > vdd/2) + 32*(d5_at_reset > vdd/2)'
.meas tran undecided_reset param='(abs(d0_at_reset - vdd/2) < vdd/4) + (abs(d1_at_reset - vdd/2) < vdd/4) + (abs(d2_at_reset - vdd/2) < vdd/4) + (abs(d3_at_reset - vdd/2) < vdd/4) + (abs(d4_at_reset - vdd/2) < vdd/4) + (abs(d5_at_reset - vdd/2) < vdd/4)'
.meas tran miss_reset param='abs(code_reset - 0) > 0.5'

.meas tran d0_at_0 find v(d0) at=8.5n
.meas tran d1_at_0 find v(d1) at=8.5n
.meas tran d2_at_0 find v(d2) at=8.5n
.meas tran d3_at_0 find v(d3) at=8.5n
.meas tran d4_at_0 find v(d4) at=8.5n
.meas tran d5_at_0 find v(d5) at=8.5n
.meas tran code_0 param='(d0_at_0 > vdd/2) + 2*(d1_at_0 > vdd/2) + 4*(d2_at_0 > vdd/2) + 8*(d3_at_0 > vdd/2) + 16*(d4_at_0 > vdd/2) + 32*(d5_at_0 > vdd/2)'
.meas tran undecided_0 param='(abs(d0_at_0 - vdd/2) < vdd/4) + (abs(d1_at_0 - vdd/2) < vdd/4) + (abs(d2_at_0 - vdd/2) < vdd/4) + (abs(d3_at_0 - vdd/2) < vdd/4) + (abs(d4_at_0 - vdd/2) < vdd/4) + (abs(d5_at_0 - vdd/2) < vdd/4)'
.meas tran miss_0 param='abs(code_0 - 0) > 0.5'

.meas tran d0_at_1 find v(d0) at=13.5n
.meas tran d1_at_1 find v(d1) at=13.5n
.meas tran d2_at_1 find v(d2) at=13.5n
.meas tran d3_at_1 find v(d3) at=13.5n
.meas tran d4_at_1 find v(d4) at=13.5n
.meas tran d5_at_1 find v(d5) at=13.5n
.meas tran code_1 param='(d0_at_1 > vdd/2) + 2*(d1_at_1 > vdd/2) + 4*(d2_at_1 > vdd/2) + 8*(d3_at_1 > vdd/2) + 16*(d4_at_1 > vdd/2) + 32*(d5_at_1 > vdd/2)'
.meas tran undecided_1 param='(abs(d0_at_1 - vdd/2) < vdd/4) + (abs(d1_at_1 - vdd/2) < vdd/4) + (abs(d2_at_1 - vdd/2) < vdd/4) + (abs(d3_at_1 - vdd/2) < vdd/4) + (abs(d4_at_1 - vdd/2) < vdd/4) + (abs(d5_at_1 - vdd/2) < vdd/4)'
.meas tran miss_1 param='abs(code_1 - 0) > 0.5'

.meas tran d0_at_2 find v(d0) at=18.5n
.meas tran d1_at_2 find v(d1) at=18.5n
.meas tran d2_at_2 find v(d2) at=18.5n
.meas tran d3_at_2 find v(d3) at=18.5n
.meas tran d4_at_2 find v(d4) at=18.5n
.meas tran d5_at_2 find v(d5) at=18.5n
.meas tran code_2 param='(d0_at_2 > vdd/2) + 2*(d1_at_2 > vdd/2) + 4*(d2_at_2 > vdd/2) + 8*(d3_at_2 > vdd/2) + 16*(d4_at_2 > vdd/2) + 32*(d5_at_2 > vdd/2)'
.meas tran undecided_2 param='(abs(d0_at_2 - vdd/2) < vdd/4) + (abs(d1_at_2 - vdd/2) < vdd/4) + (abs(d2_at_2 - vdd/2) < vdd/4) + (abs(d3_at_2 - vdd/2) < vdd/4) + (abs(d4_at_2 - vdd/2) < vdd/4) + (abs(d5_at_2 - vdd/2) < vdd/4)'
.meas tran miss_2 param='abs(code_2 - 1) > 0.5'

.meas tran d0_at_3 find v(d0) at=23.5n
.meas tran d1_at_3 find v(d1) at=23.5n
.meas tran d2_at_3 find v(d2) at=23.5n
.meas tran d3_at_3 find v(d3) at=23.5n
.meas tran d4_at_3 find v(d4) at=23.5n
.meas tran d5_at_3 find v(d5) at=23.5n
.meas tran code_3 param='(d0_at_3 > vdd/2) + 2*(d1_at_3 > vdd/2) + 4*(d2_at_3 > vdd/2) + 8*(d3_at_3 > vdd/2) + 16*(d4_at_3 > vdd/2) + 32*(d5_at_3 > vdd/2)'
.meas tran undecided_3 param='(abs(d0_at_3 - vdd/2) < vdd/4) + (abs(d1_at_3 - vdd/2) < vdd/4) + (abs(d2_at_3 - vdd/2) < vdd/4) + (abs(d3_at_3 - vdd/2) < vdd/4) + (abs(d4_at_3 - vdd/2) < vdd/4) + (abs(d5_at_3 - vdd/2) < vdd/4)'
.meas tran miss_3 param='abs(code_3 - 28) > 0.5'

.meas tran d0_at_4 find v(d0) at=28.5n
.meas tran d1_at_4 find v(d1) at=28.5n
.meas tran d2_at_4 find v(d2) at=28.5n
.meas tran d3_at_4 find v(d3) at=28.5n
.meas tran d4_at_4 find v(d4) at=28.5n
.meas tran d5_at_4 find v(d5) at=28.5n
.meas tran code_4 param='(d0_at_4 > vdd/2) + 2*(d1_at_4 > vdd/2) + 4*(d2_at_4 > vdd/2) + 8*(d3_at_4 > vdd/2) + 16*(d4_at_4 > vdd/2) + 32*(d5_at_4 > vdd/2)'
.meas tran undecided_4 param='(abs(d0_at_4 - vdd/2) < vdd/4) + (abs(d1_at_4 - vdd/2) < vdd/4) + (abs(d2_at_4 - vdd/2) < vdd/4) + (abs(d3_at_4 - vdd/2) < vdd/4) + (abs(d4_at_4 - vdd/2) < vdd/4) + (abs(d5_at_4 - vdd/2) < vdd/4)'
.meas tran miss_4 param='abs(code_4 - 32) > 0.5'

.meas tran d0_at_5 find v(d0) at=33.5n
.meas tran d1_at_5 find v(d1) at=33.5n
.meas tran d2_at_5 find v(d2) at=33.5n
.meas tran d3_at_5 find v(d3) at=33.5n
.meas tran d4_at_5 find v(d4) at=33.5n
.meas tran d5_at_5 find v(d5) at=33.5n
.meas tran code_5 param='(d0_at_5 > vdd/2) + 2*(d1_at_5 > vdd/2) + 4*(d2_at_5 > vdd/2) + 8*(d3_at_5 > vdd/2) + 16*(d4_at_5 > vdd/2) + 32*(d5_at_5 > vdd/2)'
.meas tran undecided_5 param='(abs(d0_at_5 - vdd/2) < vdd/4) + (abs(d1_at_5 - vdd/2) < vdd/4) + (abs(d2_at_5 - vdd/2) < vdd/4) + (abs(d3_at_5 - vdd/2) < vdd/4) + (abs(d4_at_5 - vdd/2) < vdd/4) + (abs(d5_at_5 - vdd/2) < vdd/4)'
.meas tran miss_5 param='abs(code_5 - 45) > 0.5'

.meas tran d0_at_6 find v(d0) at=38.5n
.meas tran d1_at_6 find v(d1) at=38.5n
.meas tran d2_at_6 find v(d2) at=38.5n
.meas tran d3_at_6 find v(d3) at=38.5n
.meas tran d4_at_6 find v(d4) at=38.5n
.meas tran d5_at_6 find v(d5) at=38.5n
.meas tran code_6 param='(d0_at_6 > vdd/2) + 2*(d1_at_6 > vdd/2) + 4*(d2_at_6 > vdd/2) + 8*(d3_at_6 > vdd/2) + 16*(d4_at_6 > vdd/2) + 32*(d5_at_6 > vdd/2)'
.meas tran undecided_6 param='(abs(d0_at_6 - vdd/2) < vdd/4) + (abs(d1_at_6 - vdd/2) < vdd/4) + (abs(d2_at_6 - vdd/2) < vdd/4) + (abs(d3_at_6 - vdd/2) < vdd/4) + (abs(d4_at_6 - vdd/2) < vdd/4) + (abs(d5_at_6 - vdd/2) < vdd/4)'
.meas tran miss_6 param='abs(code_6 - 63) > 0.5'

.meas tran d0_at_7 find v(d0) at=43.5n
.meas tran d1_at_7 find v(d1) at=43.5n
.meas tran d2_at_7 find v(d2) at=43.5n
.meas tran d3_at_7 find v(d3) at=43.5n
.meas tran d4_at_7 find v(d4) at=43.5n
.meas tran d5_at_7 find v(d5) at=43.5n
.meas tran code_7 param='(d0_at_7 > vdd/2) + 2*(d1_at_7 > vdd/2) + 4*(d2_at_7 > vdd/2) + 8*(d3_at_7 > vdd/2) + 16*(d4_at_7 > vdd/2) + 32*(d5_at_7 > vdd/2)'
.meas tran undecided_7 param='(abs(d0_at_7 - vdd/2) < vdd/4) + (abs(d1_at_7 - vdd/2) < vdd/4) + (abs(d2_at_7 - vdd/2) < vdd/4) + (abs(d3_at_7 - vdd/2) < vdd/4) + (abs(d4_at_7 - vdd/2) < vdd/4) + (abs(d5_at_7 - vdd/2) < vdd/4)'
.meas tran miss_7 param='abs(code_7 - 63) > 0.5'

.meas tran d0_at_8 find v(d0) at=48.5n
.meas tran d1_at_8 find v(d1) at=48.5n
.meas tran d2_at_8 find v(d2) at=48.5n
.meas tran d3_at_8 find v(d3) at=48.5n
.meas tran d4_at_8 find v(d4) at=48.5n
.meas tran d5_at_8 find v(d5) at=48.5n
.meas tran code_8 param='(d0_at_8 > vdd/2) + 2*(d1_at_8 > vdd/2) + 4*(d2_at_8 > vdd/2) + 8*(d3_at_8 > vdd/2) + 16*(d4_at_8 > vdd/2) + 32*(d5_at_8 > vdd/2)'
.meas tran undecided_8 param='(abs(d0_at_8 - vdd/2) < vdd/4) + (abs(d1_at_8 - vdd/2) < vdd/4) + (abs(d2_at_8 - vdd/2) < vdd/4) + (abs(d3_at_8 - vdd/2) < vdd/4) + (abs(d4_at_8 - vdd/2) < vdd/4) + (abs(d5_at_8 - vdd/2) < vdd/4)'
.meas tran miss_8 param='abs(code_8 - 14) > 0.5'

.meas tran code_errors param='miss_reset + miss_0 + miss_1 + miss_2 + miss_3 + miss_4 + miss_5 + miss_6 + miss_7 + miss_8'
.meas tran undecided_bits param='undecided_reset + undecided_0 + undecided_1 + undecided_2 + undecided_3 + undecided_4 + undecided_5 + undecided_6 + undecided_7 + undecided_8'

.end
