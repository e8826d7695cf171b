* nerasdm2 macro, two channels on one bias
.include nerasdm_bias.sp
.include nerasdm_core.sp

.subckt nerasdm2 VDD VSS VIN1 VIN2 VCM VREFP VREFN PD1 PD2 OUT1 OUT2
* PD1 and PD2 reach only gates, so each pin carries the kit's antenna diode
XDpd1 VSS PD1 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
XDpd2 VSS PD2 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8

* The bias runs while either channel runs, and each channel's lines and EN follow its own PD.
xbias VDD VSS PD1 PD2 EN1 EN2 IBOTA1 IBCMP1 IBOTA2 IBCMP2 nerasdm_bias

* channels, with VCM and the references shared
xcore1 VDD VSS VIN1 VCM VREFP VREFN EN1 IBOTA1 IBCMP1 OUT1 nerasdm_core
xcore2 VDD VSS VIN2 VCM VREFP VREFN EN2 IBOTA2 IBCMP2 OUT2 nerasdm_core
.ends nerasdm2
