* nerasdm conversion at -0.5b, 0 and +0.5b
.include ../cells/nerasdm.sp

.param xrel=0

.include supplies.sp
vin vin_source 0 {vcm + xrel*b}
rin vin_source vin 1k

* power-down released at 1 us
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)

.control
set wr_singlescale
set wr_vecnames
save v(out)
alterparam xrel=-0.5
reset
tran 50n 150u
wrdata convert_minus.txt v(out)
alterparam xrel=0
reset
tran 50n 150u
wrdata convert_zero.txt v(out)
alterparam xrel=0.5
reset
tran 50n 150u
wrdata convert_plus.txt v(out)
.endc
