* nerasdm power-down current
.include ../cells/nerasdm.sp
.include supplies.sp

* full-scale input, so Rin would draw if it were not opened
vin vin_source 0 {vcm + 0.5*b}
rin vin_source vin 1k

* released at 1 us, then power-down from a running loop at 40 us
vpd pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 40u 0 40.001u {vdd})

.control
save i(vdd) i(vin) i(vcm) i(vrefp) i(vrefn) v(vdd) v(out) v(pd)
tran 50n 242u

* check that the loop ran before PD rose
let half = v(vdd)[0] / 2
meas tran t_entry when v(pd)=half rise=1
meas tran t_high when v(out)=half fall=1
let running = t_high lt t_entry

* After entry the OTA's PMOS gates drift towards VDD through the off mirror, so the current falls
* roughly as 1/t. Average it from 20 to 40 us after PD rose, once the charge of the running loop
* has gone.
meas tran i_vdd avg i(vdd) from=60u to=80u
meas tran i_vin avg i(vin) from=60u to=80u
meas tran i_vcm avg i(vcm) from=60u to=80u
meas tran i_vrefp avg i(vrefp) from=60u to=80u
meas tran i_vrefn avg i(vrefn) from=60u to=80u
meas tran i_first avg i(vdd) from=$&t_entry to=60u

* settled, 180 to 200 us after entry
meas tran i_vdd_late avg i(vdd) from=220u to=240u
meas tran i_vin_late avg i(vin) from=220u to=240u
meas tran i_vcm_late avg i(vcm) from=220u to=240u
meas tran i_vrefp_late avg i(vrefp) from=220u to=240u
meas tran i_vrefn_late avg i(vrefn) from=220u to=240u
if running
  let i_total_na = 1e9 * (abs(i_vdd) + abs(i_vin) + abs(i_vcm) + abs(i_vrefp) + abs(i_vrefn))
  let i_vdd_na = -1e9 * i_vdd
  let i_vcm_na = 1e9 * i_vcm
  let i_entry_vdd_na = -1e9 * i_first
  let i_settled_na = 1e9 * (abs(i_vdd_late) + abs(i_vin_late) + abs(i_vcm_late) + abs(i_vrefp_late) + abs(i_vrefn_late))
  print i_total_na i_vdd_na i_vcm_na i_entry_vdd_na i_settled_na
else
  echo "powerdown: no whole high pulse before PD rose, no figures printed"
end
.endc
