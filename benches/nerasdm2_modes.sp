* nerasdm2 mode changes and crosstalk beside a running channel
.include ../cells/nerasdm2.sp
.include nerasdm2_supplies.sp

* One channel runs at zero input from 1 us. The other is released at 162 us at -0.5b, steps to
* +0.5b at 325 us and enters PD at 465 us. Each stage leaves room for the 50 us wake-up limit and
* for three settled pairs at a 27.4 us period wherever they fall.
.param release1=1u entry1=1 release2=162u entry2=465u
.param low1=0 high1=0 low2=-0.5 high2=0.5 step=325u
vin1 vin1_source 0 pwl(0 {vcm + low1*b} {step - 50n} {vcm + low1*b} {step + 50n} {vcm + high1*b})
vin2 vin2_source 0 pwl(0 {vcm + low2*b} {step - 50n} {vcm + low2*b} {step + 50n} {vcm + high2*b})
vpd1 pd1_drive 0 pwl(0 {vdd} {release1} {vdd} {release1 + 1n} 0 {entry1} 0 {entry1 + 1n} {vdd})
vpd2 pd2_drive 0 pwl(0 {vdd} {release2} {vdd} {release2 + 1n} 0 {entry2} 0 {entry2 + 1n} {vdd})

.control
* Steps of at most 20 ns, because at 50 ns the decoded pairs scatter by 0.15% FS, close to the limits.
set wr_singlescale
set wr_vecnames
save v(pd1) v(pd2) v(out1) v(out2) v(vin1_source) v(vin2_source) v(vcm_source)

* channel 1 runs
reset
tran 20n 545u
wrdata nerasdm2_modes_1.txt v(pd1) v(pd2) v(out1) v(out2) v(vin1_source) v(vin2_source) v(vcm_source)

* channel 2 runs
alterparam release1=162u
alterparam entry1=465u
alterparam release2=1u
alterparam entry2=1
alterparam low1=-0.5
alterparam high1=0.5
alterparam low2=0
alterparam high2=0
reset
tran 20n 545u
wrdata nerasdm2_modes_2.txt v(pd1) v(pd2) v(out1) v(out2) v(vin1_source) v(vin2_source) v(vcm_source)
.endc
