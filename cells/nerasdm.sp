* nerasdm macro
.include nerasdm_bias.sp
.include nerasdm_core.sp

.subckt nerasdm VDD VSS VIN VCM VREFP VREFN PD OUT
* The spare bias outputs are left open for a second channel.
xbias VDD VSS PD RDY IBOTA IBCMP IBSPARE1 IBSPARE2 nerasdm_bias
Cwire_rdy RDY VSS 5f

* RDY releases the core, so the loop starts on a settled bias
xcore VDD VSS VIN VCM VREFP VREFN RDY IBOTA IBCMP OUT nerasdm_core
.ends nerasdm
