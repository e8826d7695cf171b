* nerasdm2 conversion of both channels
.include ../cells/nerasdm2.sp
.include nerasdm2_supplies.sp

.param x1=0 x2=0
vin1 vin1_source 0 {vcm + x1*b}
vin2 vin2_source 0 {vcm + x2*b}

* both channels released at 1 us
vpd1 pd1_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vpd2 pd2_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* The run lengths are those of the one-channel convert bench: the 50 us wake-up limit and four
* periods of T = 27.4 us/(1 - (x/b)^2), so three settled pairs fit after the limit.
.control
set wr_singlescale
set wr_vecnames
save v(pd1) v(pd2) v(out1) v(out2)

* opposite inputs, then both at zero
alterparam x1=-0.5
alterparam x2=0.5
reset
tran 50n 200u
wrdata nerasdm2_convert_minus_plus.txt v(pd1) v(pd2) v(out1) v(out2)
alterparam x1=0
alterparam x2=0
reset
tran 50n 162u
wrdata nerasdm2_convert_zero_zero.txt v(pd1) v(pd2) v(out1) v(out2)
alterparam x1=0.5
alterparam x2=-0.5
reset
tran 50n 200u
wrdata nerasdm2_convert_plus_minus.txt v(pd1) v(pd2) v(out1) v(out2)
.endc
