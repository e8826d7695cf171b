* nerasdm wake-up at -0.5b, 0 and +0.5b, and after a short PD pulse
.include ../cells/nerasdm.sp
.include supplies.sp

.param xrel=0 pulse=0
vin vin_source 0 {vcm + xrel*b}
rin vin_source vin 1k

* power-down released at 2 us, and with pulse=1 asserted again from 35 to 36 us
vpd pd_drive 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 35u 0 35.001u {pulse*vdd} 36u {pulse*vdd} 36.001u 0)

* every run lasts 123 us after its last release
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

* PD pulse while running at -0.5b, the slowest wake-up
alterparam xrel=-0.5
alterparam pulse=1
reset
tran 50n 159u
wrdata wake_pulse.txt v(pd) v(out)
.endc
