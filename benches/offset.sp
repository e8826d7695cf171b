* nerasdm duty offset at zero input
.include ../cells/nerasdm.sp
.include supplies.sp

vin vin_source 0 {vcm}
rin vin_source vin 1k
vpd pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* the zero-input length of the convert bench, three settled pairs at a 27.4 us period
.control
set wr_singlescale
set wr_vecnames
save v(pd) v(out)
tran 50n 162u
wrdata offset.txt v(pd) v(out)
.endc
