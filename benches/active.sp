* nerasdm active supply current at zero input
.include ../cells/nerasdm.sp
.include supplies.sp

vin vin_source 0 {vcm}
rin vin_source vin 1k
vpd pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

.control
save v(out) v(vdd) i(vdd)
tran 50n 110u

* average over two whole periods after wake-up
let half = v(vdd)[0] / 2
meas tran start when v(out)=half rise=2
meas tran stop when v(out)=half rise=4
meas tran i_mean avg i(vdd) from=$&start to=$&stop
let i_vdd_ua = -1e6 * i_mean
print i_vdd_ua
.endc
