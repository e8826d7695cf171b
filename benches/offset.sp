* nerasdm duty offset at zero input
.include ../cells/nerasdm.sp
.include supplies.sp

vin vin_source 0 {vcm}
rin vin_source vin 1k
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 50n 150u
wrdata offset.txt v(out)
.endc
