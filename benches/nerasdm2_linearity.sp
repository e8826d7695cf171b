* nerasdm2 duty linearity of channel 1 beside a running channel 2
.include ../cells/nerasdm2.sp
.include nerasdm2_supplies.sp

* each step lasts six periods of its input at 30 us, above the slowest corner with the extracted core
.param period0=30u wake=30u
.param step0={6*period0/(1-0.25)}
.param step1={6*period0/(1-0.140625)}
.param step2={6*period0/(1-0.0625)}
.param step3={6*period0/(1-0.015625)}
.param step4={6*period0/(1-0)}
.param step5={6*period0/(1-0.015625)}
.param step6={6*period0/(1-0.0625)}
.param step7={6*period0/(1-0.140625)}
.param step8={6*period0/(1-0.25)}
.param end0={wake + step0}
.param end1={end0 + step1}
.param end2={end1 + step2}
.param end3={end2 + step3}
.param end4={end3 + step4}
.param end5={end4 + step5}
.param end6={end5 + step6}
.param end7={end6 + step7}
.param end8={end7 + step8}
vin1 vin1_source 0 pwl(0 {vcm - 0.5*b}
+ {end0 - 50n} {vcm - 0.5*b}
+ {end0 + 50n} {vcm - 0.375*b}
+ {end1 - 50n} {vcm - 0.375*b}
+ {end1 + 50n} {vcm - 0.25*b}
+ {end2 - 50n} {vcm - 0.25*b}
+ {end2 + 50n} {vcm - 0.125*b}
+ {end3 - 50n} {vcm - 0.125*b}
+ {end3 + 50n} {vcm}
+ {end4 - 50n} {vcm}
+ {end4 + 50n} {vcm + 0.125*b}
+ {end5 - 50n} {vcm + 0.125*b}
+ {end5 + 50n} {vcm + 0.25*b}
+ {end6 - 50n} {vcm + 0.25*b}
+ {end6 + 50n} {vcm + 0.375*b}
+ {end7 - 50n} {vcm + 0.375*b}
+ {end7 + 50n} {vcm + 0.5*b})

* channel 2 at a fixed +0.3b, released with channel 1
vin2 vin2_source 0 {vcm + 0.3*b}
vpd1 pd1_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vpd2 pd2_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

.control
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(pd2) v(vin1_source) v(vcm_source)
tran 50n 1.86m
wrdata nerasdm2_linearity.txt v(vin1_source) v(vcm_source) v(out1) v(pd2) v(out2)
.endc
