* Bias start-up and power-down
.include ../cells/nerasdm_ota.sp
.include ../cells/nerasdm_schmitt.sp

* supply ramp, a power-down pulse with the supply up, then a dip to 0.5 V with PD low
vdd vdd 0 pwl(0 0 100u {vdd} 200u {vdd} 201u 0.5 221u 0.5 222u {vdd})
vload vload 0 pwl(0 0 100u {vdd} 200u {vdd} 201u 0.5 221u 0.5 222u {vdd})
vpd pd_drive 0 pwl(0 0 130u 0 130.001u {vdd} 170u {vdd} 170.001u 0)
xpd pd_drive 0 0 vload vload pd sky130_fd_sc_hd__buf_1

* both channels run, so that all four lines carry current
xbias vdd 0 pd pd rdy rdy2 ibota ibcmp ibsp1 ibsp2 nerasdm_bias

* output loads, each the bias input of the block it feeds, behind a 0 V sense source
* The second channel's lines feed a second OTA and Schmitt trigger. All loads sit on the load supply and
* are enabled by their channel's EN, as in the cores, so that the VDD current is the bias block's own.
vsense_ota ibota load_ota 0
vsense_cmp ibcmp load_cmp 0
vsense_sp1 ibsp1 load_sp1 0
vsense_sp2 ibsp2 load_sp2 0
evcm vcm 0 vload 0 0.5
xota vload 0 vcm vcm ota_out load_ota rdy nerasdm_ota
xschmitt vload 0 vcm vcm vcm cmp_out load_cmp rdy nerasdm_schmitt
xota_spare vload 0 vcm vcm spare_out load_sp1 rdy2 nerasdm_ota
xschmitt_spare vload 0 vcm vcm vcm spare_c load_sp2 rdy2 nerasdm_schmitt

* rest of the enable load of the core: integrator switches and driver
xrdy_load rdy 0 0 vload vload rdy_load sky130_fd_sc_hd__inv_1
Crdy rdy 0 20f
xrdy2_load rdy2 0 0 vload vload rdy2_load sky130_fd_sc_hd__inv_1
Crdy2 rdy2 0 20f

* Gear integration, because trapezoidal ringing on the sense sources reads as a current error of several percent.
.option method=gear

.control
save i(vdd) i(vsense_ota) i(vsense_cmp) i(vsense_sp1) i(vsense_sp2) v(rdy) v(vdd) v(pd) v(load_ota)
echo "running 252 us: supply ramp to 100 us, PD high from 130 us to 170 us, supply at 0.5 V from 201 us to 221 us"
tran 20n 252u

* final currents after the ramp, after PD release and after the dip
let ib_ramp = 0
let ib_final = 0
let ib_dip = 0
let i_run = 1
let i_cmp = 0
let i_sp1 = 0
let i_sp2 = 0
let v_load = 0
meas tran ib_ramp avg i(vsense_ota) from=125u to=130u
meas tran ib_final avg i(vsense_ota) from=195u to=200u
meas tran ib_dip avg i(vsense_ota) from=247u to=252u
meas tran i_run avg i(vdd) from=195u to=200u
meas tran i_cmp avg i(vsense_cmp) from=195u to=200u
meas tran i_sp1 avg i(vsense_sp1) from=195u to=200u
meas tran i_sp2 avg i(vsense_sp2) from=195u to=200u
meas tran v_load avg v(load_ota) from=195u to=200u
meas tran ib_in_dip max i(vsense_ota) from=205u to=221u

* last sample outside 5 % after each start
let valid = (ib_ramp gt 1e-8) * (ib_final gt 1e-8) * (ib_dip gt 1e-8) * (i_run lt 0) * (i_cmp gt 1e-8) * (i_sp1 gt 1e-8) * (i_sp2 gt 1e-8) * (v_load gt 0.1)
let bad_ramp = (abs(i(vsense_ota)/ib_ramp - 1) gt 0.05) * (time ge 100e-6) * (time le 130e-6)
let bad_pd = (abs(i(vsense_ota)/ib_final - 1) gt 0.05) * (time ge 170e-6) * (time le 200e-6)
let bad_dip = (abs(i(vsense_ota)/ib_dip - 1) gt 0.05) * (time ge 222e-6) * (time le 252e-6)
let t_settle_ramp_us = max(vecmax(bad_ramp * time) - 100e-6, 0) * 1e6
let t_settle_pd_us = max(vecmax(bad_pd * time) - 170e-6, 0) * 1e6
let t_settle_dip_us = max(vecmax(bad_dip * time) - 222e-6, 0) * 1e6
let t_settle_us = max(max(t_settle_ramp_us, t_settle_pd_us), t_settle_dip_us)

* RDY after PD release
let vdd_half = v(vdd)[length(v(vdd)) - 1] / 2
let t_release = 0
let t_rdy = 0
meas tran t_release when v(pd)=$&vdd_half fall=1 from=160u
meas tran t_rdy when v(rdy)=$&vdd_half rise=1 from=$&t_release
let t_rdy_us = (t_rdy - t_release) * 1e6

* supply current in power-down
let i_pd = 1
meas tran i_pd avg i(vdd) from=145u to=170u

if valid and (t_release gt 160e-6) and (t_rdy gt t_release) and (i_pd lt 0.5)
  let ib_ua = ib_final * 1e6
  let ib_ramp_ua = ib_ramp * 1e6
  let ib_dip_ua = ib_dip * 1e6
  let i_core_ua = (-i_run - ib_final - i_cmp - i_sp1 - i_sp2) * 1e6
  let i_pd_na = -i_pd * 1e9
  let v_load_mv = v_load * 1e3
  let ib_in_dip_na = ib_in_dip * 1e9
  print t_settle_us t_settle_pd_us t_settle_ramp_us t_settle_dip_us t_rdy_us ib_ua ib_ramp_ua ib_dip_ua ib_in_dip_na i_core_ua i_pd_na v_load_mv
else
  echo "startup: a measure failed, no figures printed"
end
.endc
