* nerasdm2 handover from channel 1 to channel 2
.include ../cells/nerasdm2.sp
.include nerasdm2_supplies.sp

* channel 2 wakes at -0.5b, the slowest wake-up
vin1 vin1_source 0 {vcm}
vin2 vin2_source 0 {vcm - 0.5*b}

* Channel 1 runs from 2 us. PD1 rises at entry1 and PD2 falls at release2, 10 ns apart.
.param entry1=40u release2=40u
vpd1 pd1_drive 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 {entry1} 0 {entry1 + 1n} {vdd})
vpd2 pd2_drive 0 pwl(0 {vdd} {release2} {vdd} {release2 + 1n} 0)

* every run lasts 123 us after channel 2's release
.control
set wr_singlescale
set wr_vecnames
save v(pd1) v(pd2) v(out1) v(out2)

* PD2 falls first, so both channels run for 10 ns
alterparam entry1=40.01u
alterparam release2=40u
reset
tran 50n 163u
wrdata nerasdm2_handover_second_first.txt v(pd1) v(pd2) v(out1) v(out2)

* PD1 rises first, so both channels are in PD for 10 ns
alterparam entry1=40u
alterparam release2=40.01u
reset
tran 50n 163.01u
wrdata nerasdm2_handover_first_first.txt v(pd1) v(pd2) v(out1) v(out2)
.endc
