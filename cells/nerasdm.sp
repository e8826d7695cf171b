* nerasdm macro
.include nerasdm_bias.sp
.include nerasdm_core.sp

.subckt nerasdm VDD VSS VIN VCM VREFP VREFN PD OUT
* PD reaches only gates, so the pin carries the kit's antenna diode
XDpd VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8

* The bias's second channel is held in PD, its lines open and its EN low.
xbias VDD VSS PD VDD EN EN2 IBOTA IBCMP IBOTA2 IBCMP2 nerasdm_bias

* EN releases the core one ready delay after its lines close, so the loop starts on a settled bias
xcore VDD VSS VIN VCM VREFP VREFN EN IBOTA IBCMP OUT nerasdm_core
.ends nerasdm
