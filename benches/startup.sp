* Bias start-up and power-down

* supply ramp, then a power-down pulse with the supply up
vdd vdd 0 pwl(0 0 100u {vdd})
vload vload 0 pwl(0 0 100u {vdd})
vpd pd 0 pwl(0 0 130u 0 130.01u {vdd} 170u {vdd} 170.01u 0)

xbias vdd 0 pd rdy ibota ibcmp ibsp1 ibsp2 nerasdm_bias

* output loads, each an NMOS diode behind a 0 V sense source
vsense_ota ibota load_ota 0
vsense_cmp ibcmp load_cmp 0
vsense_sp1 ibsp1 load_sp1 0
vsense_sp2 ibsp2 load_sp2 0
XMload_ota load_ota load_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMload_cmp load_cmp load_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMload_sp1 load_sp1 load_sp1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMload_sp2 load_sp2 load_sp2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* RDY drives the enables of the core
xrdy_load rdy rdy_load 0 0 vload vload sky130_fd_sc_hd__inv_1
Crdy rdy 0 20f

* Gear integration, because trapezoidal ringing on the sense sources reads as a current error of several percent.
.option method=gear

.control
save i(vdd) i(vsense_ota) i(vsense_cmp) i(vsense_sp1) i(vsense_sp2) v(rdy) v(vdd) v(load_ota)
echo "running 200 us: supply ramp to 100 us, PD high from 130 us to 170 us"
tran 20n 200u

* final currents after the ramp and after PD release
let ib_ramp = 0
let ib_final = 0
let i_run = 1
let i_cmp = 0
let i_sp1 = 0
let i_sp2 = 0
let v_load = 0
meas tran ib_ramp avg i(vsense_ota) from=125u to=130u
meas tran ib_final avg i(vsense_ota) from=195u to=200u
meas tran i_run avg i(vdd) from=195u to=200u
meas tran i_cmp avg i(vsense_cmp) from=195u to=200u
meas tran i_sp1 avg i(vsense_sp1) from=195u to=200u
meas tran i_sp2 avg i(vsense_sp2) from=195u to=200u
meas tran v_load avg v(load_ota) from=195u to=200u

* last sample outside 5 % after each start
let valid = (ib_ramp gt 1e-8) * (ib_final gt 1e-8) * (i_run lt 0) * (i_cmp gt 1e-8) * (i_sp1 gt 1e-8) * (i_sp2 gt 1e-8) * (v_load gt 0.1)
let bad_ramp = (abs(i(vsense_ota)/ib_ramp - 1) gt 0.05) * (time ge 100e-6) * (time le 130e-6)
let bad_pd = (abs(i(vsense_ota)/ib_final - 1) gt 0.05) * (time ge 170e-6) * (time le 200e-6)
let t_settle_ramp_us = max(vecmax(bad_ramp * time) - 100e-6, 0) * 1e6
let t_settle_pd_us = max(vecmax(bad_pd * time) - 170e-6, 0) * 1e6
let t_settle_us = max(t_settle_ramp_us, t_settle_pd_us)

* RDY after PD release
let vdd_half = v(vdd)[length(v(vdd)) - 1] / 2
let t_rdy = 0
meas tran t_rdy when v(rdy)=$&vdd_half rise=1 from=170.01u
let t_rdy_us = (t_rdy - 170.01e-6) * 1e6

* supply current in power-down
let i_pd = 1
meas tran i_pd avg i(vdd) from=145u to=170u

if valid and (t_rdy gt 170.01e-6) and (i_pd lt 0.5)
  let ib_ua = ib_final * 1e6
  let ib_ramp_ua = ib_ramp * 1e6
  let i_core_ua = (-i_run - ib_final - i_cmp - i_sp1 - i_sp2) * 1e6
  let i_pd_na = -i_pd * 1e9
  let v_load_mv = v_load * 1e3
  print t_settle_us t_settle_pd_us t_settle_ramp_us t_rdy_us ib_ua ib_ramp_ua i_core_ua i_pd_na v_load_mv
else
  echo "startup: a measure failed, no figures printed"
end
.endc
