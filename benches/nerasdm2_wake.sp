* nerasdm2 wake-up of each channel, alone, together and beside a running channel
.include ../cells/nerasdm2.sp
.include nerasdm2_supplies.sp

* -0.5b, the slowest wake-up of the one-channel macro
vin1 vin1_source 0 {vcm - 0.5*b}
vin2 vin2_source 0 {vcm - 0.5*b}

.param release1=2u release2=2u
vpd1 pd1_drive 0 pwl(0 {vdd} {release1} {vdd} {release1 + 1n} 0)
vpd2 pd2_drive 0 pwl(0 {vdd} {release2} {vdd} {release2 + 1n} 0)

* Every run lasts 123 us after its last release, as in the one-channel wake bench. Channel 2
* joins at 40 us, after channel 1's first whole high pulse at every corner.
.control
set wr_singlescale
set wr_vecnames
save v(pd1) v(pd2) v(out1) v(out2)

* channel 1 alone, then channel 2 beside it
alterparam release1=2u
alterparam release2=40u
reset
tran 50n 163u
wrdata nerasdm2_wake_alone_then_running.txt v(pd1) v(pd2) v(out1) v(out2)

* channel 2 alone
alterparam release1=1
alterparam release2=2u
reset
tran 50n 125u
wrdata nerasdm2_wake_second_alone.txt v(pd1) v(pd2) v(out1) v(out2)

* both together
alterparam release1=2u
alterparam release2=2u
reset
tran 50n 125u
wrdata nerasdm2_wake_together.txt v(pd1) v(pd2) v(out1) v(out2)
.endc
