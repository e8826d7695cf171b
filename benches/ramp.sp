* Integrator ramp rate

.include ../cells/nerasdm_integrator.sp
.include ../cells/nerasdm_schmitt.sp

* feed supplies and references
VDD vdd 0 {vdd}
VCMS vcms 0 {vcm}
VREFP refp 0 PWL(0 {vcm+b} {t_reverse} {vcm+b} {t_reverse+2n} {vcm-b})
.param t_reverse=1
RVIN vcms vin 1k
RVCM vcms vcm 1k
RZ refp z 1k

* release PD at 0.5 us through a kit buffer, so the bias's EN enables the integrator as in the macro
VLOGIC vlogic 0 {vdd}
VPD pd_drive 0 PWL(0 {vdd} 0.5u {vdd} 0.501u 0)
XPD pd_drive 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_1

* bias on its own supply
VBIAS vdd_bias 0 {vdd}
XBIAS vdd_bias 0 pd vdd_bias rdy rdy2 ib ibcmp ibota2 ibcmp2 nerasdm_bias

* integrator under test
XDUT vdd 0 vin z vcm y y ib rdy nerasdm_integrator

* Schmitt trigger on Y, its Ra/Rb divider the real load, on its own supply
VCMP vdd_cmp 0 {vdd}
XCMP vdd_cmp 0 y z vcm c ibcmp rdy nerasdm_schmitt

.control
save v(y) v(vcms) v(refp) v(rdy) v(xdut.x) i(vdd)
echo "transient, PD released at 0.5 us"
tran 5n 14u

* find the release by EN
let half = v(vcms)[0]
meas tran t_rdy when v(rdy)=$&half rise=1
let t_window = t_rdy + 1u
let t_end = t_rdy + 9u

* time the ramp from -100 to -300 mV, from 1 us after release
* The switches' edges kick X and Y down by up to 80 mV for a few ns at release, so a window that
* starts at release would time the kick and not the ramp.
let upper = v(vcms)[0] - 0.1
let lower = v(vcms)[0] - 0.3
meas tran t_upper when v(y)=$&upper fall=1 from=$&t_window
meas tran t_lower when v(y)=$&lower fall=1 from=$&t_window
let slope = -0.2/((t_lower - t_upper)*1e6)
let kappa = -(v(refp)[0] - v(vcms)[0])/slope

* find the lowest virtual ground in the first microsecond after release
meas tran x_low min v(xdut.x) from=$&t_rdy to=$&t_window
let lowest = 1000*(x_low - v(vcms)[0])

* average the supply current over 8 us of the ramp
meas tran i_vdd avg i(vdd) from=$&t_window to=$&t_end
let current = -i_vdd*1e6
let rdy_us = (t_rdy - 0.5e-6)*1e6

echo "t_rdy_us = $&rdy_us"
echo "ramp_v_per_us = $&slope"
echo "kappa_us = $&kappa"
echo "i_int_ua = $&current"
echo "x_low_mv = $&lowest"

* reverse Z at 8 us and take the OTA lag from where the two ramps meet
* An integrator that followed at once would turn at the Z edge. The lines run through Y at 1.5 and
* 0.5 us before the edge and 2 and 4 us after it, clear of the slewing just after the edge.
alterparam t_reverse=8u
reset
echo "transient, Z reversed at 8 us"
tran 5n 13u
meas tran y_before1 find v(y) at=6.5u
meas tran y_before2 find v(y) at=7.5u
meas tran y_after1 find v(y) at=10u
meas tran y_after2 find v(y) at=12u
let middle = v(vcms)[0]
meas tran t_z_edge when v(refp)=$&middle fall=1
let slope_before = (y_before2 - y_before1)/1u
let slope_after = (y_after2 - y_after1)/2u
let t_meet = (y_after1 - y_before1 + slope_before*6.5u - slope_after*10u)/(slope_before - slope_after)
let lag = (t_meet - t_z_edge)*1e9
let ramp_after = slope_after*1e-6
echo "ramp_up_v_per_us = $&ramp_after"
echo "lag_ns = $&lag"
.endc

.end
