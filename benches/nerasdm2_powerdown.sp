* nerasdm2 power-down current of both channels
.include ../cells/nerasdm2.sp
.include nerasdm2_supplies.sp

* full-scale inputs of both signs, so either Rin would draw if it were not opened
vin1 vin1_source 0 {vcm + 0.5*b}
vin2 vin2_source 0 {vcm - 0.5*b}

* released at 1 us, then power-down of both from running loops at 40 us
vpd1 pd1_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 40u 0 40.001u {vdd})
vpd2 pd2_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 40u 0 40.001u {vdd})

.control
save i(vdd) i(vin1) i(vin2) i(vcm) i(vrefp) i(vrefn) v(vdd) v(out1) v(out2) v(pd1)
tran 50n 81u

* check that both loops ran before PD rose
let half = v(vdd)[0] / 2
let t_entry = -1
let t_high1 = -1
let t_high2 = -1
meas tran t_entry when v(pd1)=half rise=1
meas tran t_high1 when v(out1)=half fall=1
meas tran t_high2 when v(out2)=half fall=1
let running = t_entry gt 0 and t_high1 gt 0 and t_high2 gt 0 and t_high1 lt t_entry and t_high2 lt t_entry

* Average from 20 to 40 us after PD rose, as in the one-channel bench, once the charge of the
* running loops has gone.
meas tran i_vdd avg i(vdd) from=60u to=80u
meas tran i_vin1 avg i(vin1) from=60u to=80u
meas tran i_vin2 avg i(vin2) from=60u to=80u
meas tran i_vcm avg i(vcm) from=60u to=80u
meas tran i_vrefp avg i(vrefp) from=60u to=80u
meas tran i_vrefn avg i(vrefn) from=60u to=80u
if running
  let i_total_na = 1e9 * (abs(i_vdd) + abs(i_vin1) + abs(i_vin2) + abs(i_vcm) + abs(i_vrefp) + abs(i_vrefn))
  let i_vdd_na = -1e9 * i_vdd
  let i_vcm_na = 1e9 * i_vcm
  print i_total_na i_vdd_na i_vcm_na
else
  echo "nerasdm2_powerdown: a channel made no whole high pulse before PD rose, no figures printed"
end
.endc
