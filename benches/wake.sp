* nerasdm wake-up at -0.5b, 0 and +0.5b
.include ../cells/nerasdm.sp
.include supplies.sp

.param xrel=0
vin vin_source 0 {vcm + xrel*b}
rin vin_source vin 1k

* power-down released at 2 us
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)

.control
set wr_singlescale
set wr_vecnames
save v(out) v(pd)
alterparam xrel=-0.5
reset
tran 50n 125u
wrdata wake_minus.txt v(pd) v(out)
alterparam xrel=0
reset
tran 50n 125u
wrdata wake_zero.txt v(pd) v(out)
alterparam xrel=0.5
reset
tran 50n 125u
wrdata wake_plus.txt v(pd) v(out)
.endc
