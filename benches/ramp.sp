* Integrator ramp rate

.include ../cells/nerasdm_integrator.sp

* feed supplies and references
VDD vdd 0 {vdd}
VCMS vcms 0 {vcm}
VREFP refp 0 {vcm+b}
RVIN vcms vin 1k
RVCM vcms vcm 1k
RZ refp z 1k

* release EN at 1 us
VEN en 0 PWL(0 0 1u 0 1.002u {vdd})

* bias running from the start, on its own supply
VBIAS vdd_bias 0 {vdd}
XBIAS vdd_bias 0 0 rdy ib ibcmp ibspare1 ibspare2 nerasdm_bias
XDUT vdd 0 vin z vcm y ib en nerasdm_integrator

.control
save v(y) v(vcms) v(refp) v(xdut.x) i(vdd)
echo "transient, EN released at 1 us"
tran 5n 10u

* time the ramp from -50 to -250 mV
let upper = v(vcms)[0] - 0.05
let lower = v(vcms)[0] - 0.25
meas tran t_upper when v(y)=$&upper fall=1
meas tran t_lower when v(y)=$&lower fall=1
let slope = -0.2/((t_lower - t_upper)*1e6)
let kappa = -(v(refp)[0] - v(vcms)[0])/slope

* find the lowest virtual ground after release
meas tran x_low min v(xdut.x) from=1u to=2u
let lowest = 1000*(x_low - v(vcms)[0])

* average the supply current
meas tran i_vdd avg i(vdd) from=2u to=10u
let current = -i_vdd*1e6

echo "ramp_v_per_us = $&slope"
echo "kappa_us = $&kappa"
echo "i_int_ua = $&current"
echo "x_low_mv = $&lowest"
.endc

.end
