* Schmitt trigger and driver hysteresis

.include ../cells/nerasdm_integrator.sp
.include ../cells/nerasdm_schmitt.sp
.include ../cells/nerasdm_driver.sp

* ramp the supplies and references
Vdd vdd 0 PWL(0 0 100n {vdd})
Vsensed vdd vdd_driver 0
Vload vdd_load 0 PWL(0 0 100n {vdd})
Vvcm vcm_source 0 PWL(0 0 100n {vcm})
Rvcm vcm_source vcm 1k
Vrefp refp_source 0 PWL(0 0 100n {vcm+b})
Rrefp refp_source refp_sense 1k
Vsensep refp_sense vrefp 0
Vrefn refn_source 0 PWL(0 0 100n {vcm-b})
Rrefn refn_source refn_sense 1k
Vsensen refn_sense vrefn 0

* release PD after 2 us through a kit buffer, so the bias's EN enables the blocks as in the macro
Vpd pd_drive 0 PWL(0 {vdd} 2u {vdd} 2.001u 0)
Xpd pd_drive 0 0 vdd_load vdd_load pd sky130_fd_sc_hd__buf_1

* bias on its own supply
Vbias vdd_bias 0 PWL(0 0 100n {vdd})
Xbias vdd_bias 0 pd vdd_bias en en2 ibota ib ibota2 ibcmp2 nerasdm_bias

* sweep Y across both thresholds at 0.05 V/us, from 8 us when EN has risen at every corner
Vy y_source 0 PWL(0 0 100n {vcm} 8u {vcm} 17u {vcm-0.45} 35u {vcm+0.45} 53u {vcm-0.45} 71u {vcm+0.45} 75u {vcm+0.25})
Ry y_source y 1k

* devices under test
Xschmitt vdd 0 y z vcm c ib en nerasdm_schmitt
Xdriver vdd_driver 0 c en vrefp vrefn vcm z out nerasdm_driver

* integrator network on Z and Y, with its virtual ground held at VCM, and the logic load
Xnetwork vdd_load 0 vcm z vcm vcm y en nerasdm_integrator_network
Xload out 0 0 vdd_load vdd_load out_load sky130_fd_sc_hd__inv_1

.tran 5n 73u
.save v(y) v(z) v(c) v(out) v(vcm) v(vrefp) v(vrefn) v(en) v(xschmitt.s) v(xdriver.high_gate_b) v(xdriver.low_gate)
+ i(Vdd) i(Vsensed) i(Vsensep) i(Vsensen)

* forced state in power-down
.meas tran c_pd_v FIND v(c) AT=1.5u
.meas tran out_pd_v FIND v(out) AT=1.5u
.meas tran z_pd_mv FIND par('1000*(v(z)-v(vcm))') AT=1.5u
.meas tran i_pd_avg AVG i(Vdd) FROM=0.5u TO=1.9u
.meas tran i_refp_pd_avg AVG i(Vsensep) FROM=0.5u TO=1.9u
.meas tran i_refn_pd_avg AVG i(Vsensen) FROM=0.5u TO=1.9u
.meas tran i_pd_na PARAM='1e9*(abs(i_pd_avg)+abs(i_refp_pd_avg)+abs(i_refn_pd_avg))'

* C held high through release, from PD release to the start of the sweep
.meas tran t_en WHEN v(en)={vdd/2} RISE=1
.meas tran t_en_us PARAM='1e6*t_en'
.meas tran c_release_v MIN v(c) FROM=2u TO=7.9u

* thresholds on the second Y cycle
.meas tran y_dn_mv FIND par('1000*(v(y)-v(vcm))') WHEN v(out)={vdd/2} RISE=1 TD=35u
.meas tran y_up_mv FIND par('1000*(v(y)-v(vcm))') WHEN v(out)={vdd/2} FALL=1 TD=53u
.meas tran delta_mv PARAM='(y_up_mv-y_dn_mv)/2'

* thresholds where S crosses VCM, ahead of the comparator and driver delays
.meas tran y_s_dn_mv FIND par('1000*(v(y)-v(vcm))') WHEN v(xschmitt.s)=v(vcm) FALL=1 TD=35u
.meas tran y_s_up_mv FIND par('1000*(v(y)-v(vcm))') WHEN v(xschmitt.s)=v(vcm) RISE=1 TD=53u
.meas tran delta_s_mv PARAM='(y_s_up_mv-y_s_dn_mv)/2'
.meas tran centre_s_mv PARAM='(y_s_up_mv+y_s_dn_mv)/2'

* delay from S crossing VCM to the Z edge
.meas tran t_s_fall WHEN v(xschmitt.s)=v(vcm) FALL=1 TD=35u
.meas tran t_z_fall WHEN v(z)=v(vcm) FALL=1 TD=35u
.meas tran t_s_rise WHEN v(xschmitt.s)=v(vcm) RISE=1 TD=53u
.meas tran t_z_rise WHEN v(z)=v(vcm) RISE=1 TD=53u
.meas tran td_dn_ns PARAM='1e9*(t_z_fall-t_s_fall)'
.meas tran td_up_ns PARAM='1e9*(t_z_rise-t_s_rise)'

* dead time between the reference switches
* Count a switch as off below 0.4 V of gate drive, about the lowest threshold voltage at fast_hot.
.meas tran dead_dn TRIG v(xdriver.high_gate_b) VAL={vcm+b-0.4} RISE=1 TD=35u TARG v(xdriver.low_gate) VAL={vcm-b+0.4} RISE=1 TD=35u
.meas tran dead_up TRIG v(xdriver.low_gate) VAL={vcm-b+0.4} FALL=1 TD=53u TARG v(xdriver.high_gate_b) VAL={vcm+b-0.4} FALL=1 TD=53u
.meas tran dead_dn_ns PARAM='1e9*dead_dn'
.meas tran dead_up_ns PARAM='1e9*dead_up'

* switch resistance, Z high at 41 us and low at 23 us
.meas tran drop_p FIND par('v(vrefp)-v(z)') AT=41u
.meas tran current_p FIND i(Vsensep) AT=41u
.meas tran drop_n FIND par('v(z)-v(vrefn)') AT=23u
.meas tran current_n FIND i(Vsensen) AT=23u
.meas tran ron_p_kohm PARAM='abs(drop_p/current_p)/1000'
.meas tran ron_n_kohm PARAM='abs(drop_n/current_n)/1000'
.meas tran z_high FIND par('v(z)-v(vcm)') AT=41u
.meas tran r_load_kohm PARAM='abs(z_high/current_p)/1000'

* mean supply current over one Y cycle
.meas tran i_vdd_avg AVG i(Vdd) FROM=17u TO=53u
.meas tran i_vdd_ua PARAM='-1e6*i_vdd_avg'
.meas tran i_driver_avg AVG i(Vsensed) FROM=17u TO=53u
.meas tran i_driver_ua PARAM='1e6*i_driver_avg'

.end
