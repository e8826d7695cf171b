* nerasdm2 duty offset of both channels at zero input
.include ../cells/nerasdm2.sp
.include nerasdm2_supplies.sp

vin1 vin1_source 0 {vcm}
vin2 vin2_source 0 {vcm}
vpd1 pd1_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vpd2 pd2_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* the zero-input length of the convert bench, three settled pairs at a 27.4 us period
.control
set wr_singlescale
set wr_vecnames
save v(pd1) v(pd2) v(out1) v(out2)
tran 50n 162u
wrdata nerasdm2_offset.txt v(pd1) v(pd2) v(out1) v(out2)
.endc
