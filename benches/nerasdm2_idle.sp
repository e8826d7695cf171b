* nerasdm2 with one channel in PD, beside the one-channel macro
.include ../cells/nerasdm2.sp
.include ../cells/nerasdm.sp
.include nerasdm2_supplies.sp
.include nerasdm2_reference.sp

* The running channel and nerasdm start together at zero input, and the other channel stays in PD.
.param run1=1 run2=0
vin1 vin1_source 0 {vcm}
vin2 vin2_source 0 {vcm}
vin_ref vin_ref_source 0 {vcm}
vpd1 pd1_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u {(1 - run1)*vdd})
vpd2 pd2_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u {(1 - run2)*vdd})
vpd_ref pd_ref_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

.control
save v(out1) v(out2) v(out_ref) v(vdd) i(vdd) i(vdd_ref)

* channel 1 runs, then channel 2
foreach channel 1 2
  if $channel = 1
    alterparam run1=1
    alterparam run2=0
  else
    alterparam run1=0
    alterparam run2=1
  end
  reset
  tran 50n 110u

  * Average each macro over its own second to fourth rising edges, two whole periods after wake-up.
  let half = v(vdd)[0] / 2
  let start = -1
  let stop = -1
  let start_ref = -1
  let stop_ref = -1
  meas tran start when v(out$channel)=half rise=2
  meas tran stop when v(out$channel)=half rise=4
  meas tran start_ref when v(out_ref)=half rise=2
  meas tran stop_ref when v(out_ref)=half rise=4
  if start > 0 and stop > start and start_ref > 0 and stop_ref > start_ref
    meas tran i_dut avg i(vdd) from=$&start to=$&stop
    meas tran i_ref avg i(vdd_ref) from=$&start_ref to=$&stop_ref
    let i_running_ua = -1e6 * i_dut
    let i_reference_ua = -1e6 * i_ref
    let idle_extra_ua = i_running_ua - i_reference_ua
    print i_running_ua i_reference_ua idle_extra_ua
  else
    echo "nerasdm2_idle: fewer than four rising edges on OUT$channel or on the one-channel macro's OUT, no figure printed"
  end
end
.endc
