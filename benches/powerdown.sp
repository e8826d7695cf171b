* nerasdm power-down current
.include ../cells/nerasdm.sp
.include supplies.sp

* full-scale input, so Rin would draw if it were not opened
vin vin_source 0 {vcm + 0.5*b}
rin vin_source vin 1k
vpd pd 0 {vdd}

.control
save i(vdd) i(vin) i(vcm) i(vrefp) i(vrefn)
tran 100n 30u

* mean of each pin, summed by magnitude
meas tran i_vdd avg i(vdd) from=10u to=30u
meas tran i_vin avg i(vin) from=10u to=30u
meas tran i_vcm avg i(vcm) from=10u to=30u
meas tran i_vrefp avg i(vrefp) from=10u to=30u
meas tran i_vrefn avg i(vrefn) from=10u to=30u
let i_total_na = 1e9 * (abs(i_vdd) + abs(i_vin) + abs(i_vcm) + abs(i_vrefp) + abs(i_vrefn))
print i_total_na
.endc
