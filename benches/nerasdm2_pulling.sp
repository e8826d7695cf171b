* nerasdm2 pulling between channels released apart
.include ../cells/nerasdm2.sp
.include ../cells/nerasdm.sp
.include nerasdm2_supplies.sp
.include nerasdm2_reference.sp

* both channels and the one-channel macro at one input
.param x=0 release1=1u release2=1u
vin1 vin1_source 0 {vcm + x*b}
vin2 vin2_source 0 {vcm + x*b}
vin_ref vin_ref_source 0 {vcm + x*b}
vpd1 pd1_drive 0 pwl(0 {vdd} {release1} {vdd} {release1 + 1n} 0)
vpd2 pd2_drive 0 pwl(0 {vdd} {release2} {vdd} {release2 + 1n} 0)
vpd_ref pd_ref_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

.control
set wr_singlescale
set wr_vecnames
save v(pd1) v(pd2) v(pd_ref) v(out1) v(out2) v(out_ref)

* Take the period at zero input from the one-channel macro alone, with both channels held in PD,
* over its second to fourth rising edges. The period at +0.4b follows from T0/(1 - (x/b)^2).
alterparam release1=1
alterparam release2=1
reset
tran 50n 110u
let half = v(vdd)[0] / 2
let first = -1
let last = -1
meas tran first when v(out_ref)=half rise=2
meas tran last when v(out_ref)=half rise=4
let period0 = (last - first) / 2
if first gt 0 and last gt first
  let period_ref_us = 1e6 * period0
  print period_ref_us

  * Channel 2 is released a quarter or a half period after channel 1. Each run lasts until four
  * periods after the 50 us wake-up limit from channel 2's release. The period is kept in a
  * variable, because each run starts a plot of its own. Steps of at most 20 ns keep the scatter of
  * the decoded pairs near 0.03% FS, where it is 0.15% FS at 50 ns.
  set period_zero = $&period0
  set period = $period_zero
  let release = 1u + $period / 4
  let stop = release + 50u + 4 * $period
  alterparam x=0
  alterparam release1=1u
  alterparam release2=$&release
  reset
  tran 20n $&stop
  wrdata nerasdm2_pulling_zero_quarter.txt v(pd1) v(pd2) v(pd_ref) v(out1) v(out2) v(out_ref)

  let release = 1u + $period / 2
  let stop = release + 50u + 4 * $period
  alterparam release2=$&release
  reset
  tran 20n $&stop
  wrdata nerasdm2_pulling_zero_half.txt v(pd1) v(pd2) v(pd_ref) v(out1) v(out2) v(out_ref)

  let period_plus = $period_zero / (1 - 0.4^2)
  set period = $&period_plus
  let release = 1u + $period / 4
  let stop = release + 50u + 4 * $period
  alterparam x=0.4
  alterparam release2=$&release
  reset
  tran 20n $&stop
  wrdata nerasdm2_pulling_plus_quarter.txt v(pd1) v(pd2) v(pd_ref) v(out1) v(out2) v(out_ref)

  let release = 1u + $period / 2
  let stop = release + 50u + 4 * $period
  alterparam release2=$&release
  reset
  tran 20n $&stop
  wrdata nerasdm2_pulling_plus_half.txt v(pd1) v(pd2) v(pd_ref) v(out1) v(out2) v(out_ref)
else
  echo "nerasdm2_pulling: the one-channel macro made fewer than four rising edges, no run made"
end
.endc
