* nerasdm macro
.include nerasdm_bias.sp
.include nerasdm_core.sp

.subckt nerasdm VDD VSS VIN VCM VREFP VREFN PD OUT
* PD reaches only gates, so the pin carries the kit's antenna diode
XDpd VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8

* The spare bias outputs are left open for a second channel.
xbias VDD VSS PD RDY IBOTA IBCMP IBSPARE1 IBSPARE2 nerasdm_bias

* RDY releases the core, so the loop starts on a settled bias
xcore VDD VSS VIN VCM VREFP VREFN RDY IBOTA IBCMP OUT nerasdm_core
.ends nerasdm
