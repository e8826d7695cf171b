* nerasdm conversion at -0.5b, 0 and +0.5b
.include ../cells/nerasdm.sp

.param xrel=0

.include supplies.sp
vin vin_source 0 {vcm + xrel*b}
rin vin_source vin 1k

* power-down released at 1 us
vpd pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* Each run covers the release at 1 us, the 50 us wake-up limit and four periods of
* T = 27.4 us/(1 - (x/b)^2), the longest that the corners give. The first pair after the limit can
* begin up to one period late, so three whole settled pairs still fit.
.control
set wr_singlescale
set wr_vecnames
save v(pd) v(out)
alterparam xrel=-0.5
reset
tran 50n 200u
wrdata convert_minus.txt v(pd) v(out)
alterparam xrel=0
reset
tran 50n 162u
wrdata convert_zero.txt v(pd) v(out)
alterparam xrel=0.5
reset
tran 50n 200u
wrdata convert_plus.txt v(pd) v(out)
.endc
