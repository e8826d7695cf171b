* nerasdm model against transistors at -0.5b, 0 and +0.5b
.include ../cells/nerasdm.sp

.param xrel=0

.include supplies.sp
vin vin_source 0 {vcm + xrel*b}
rin vin_source vin 1k

* power-down released at 1 us
vpd pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* Run lengths are those of the convert bench, so that three settled pairs follow the wake-up limit.
.control
set wr_singlescale
set wr_vecnames
save v(pd) v(out)
alterparam xrel=-0.5
reset
tran 50n 200u
wrdata model_minus.txt v(pd) v(out)
alterparam xrel=0
reset
tran 50n 162u
wrdata model_zero.txt v(pd) v(out)
alterparam xrel=0.5
reset
tran 50n 200u
wrdata model_plus.txt v(pd) v(out)
.endc

.end
