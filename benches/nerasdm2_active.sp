* nerasdm2 active supply current, both channels at zero input
.include ../cells/nerasdm2.sp
.include nerasdm2_supplies.sp

vin1 vin1_source 0 {vcm}
vin2 vin2_source 0 {vcm}
vpd1 pd1_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vpd2 pd2_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

.control
save v(out1) v(out2) v(vdd) i(vdd)
tran 50n 110u

* Average over channel 1's second to fourth rising edges, two whole periods after wake-up.
* Released together at one input, the channels run in step, so the window must also hold two
* whole periods of channel 2, which is checked.
let half = v(vdd)[0] / 2
let start1 = -1
let stop1 = -1
let start2 = -1
let stop2 = -1
meas tran start1 when v(out1)=half rise=2
meas tran stop1 when v(out1)=half rise=4
meas tran start2 when v(out2)=half rise=2
meas tran stop2 when v(out2)=half rise=4
if start1 > 0 and stop1 > start1 and start2 > 0 and stop2 > start2
  if abs(start2 - start1) lt 0.5u and abs(stop2 - stop1) lt 0.5u
    meas tran i_mean avg i(vdd) from=$&start1 to=$&stop1
    let i_vdd_ua = -1e6 * i_mean
    print i_vdd_ua
  else
    echo "nerasdm2_active: the channels do not run in step, no figure printed"
  end
else
  echo "nerasdm2_active: fewer than four rising edges on OUT1 or OUT2, no figure printed"
end
.endc
