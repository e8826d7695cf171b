* nerasdm core
.include nerasdm_integrator.sp
.include nerasdm_schmitt.sp
.include nerasdm_driver.sp

.subckt nerasdm_core VDD VSS VIN VCM VREFP VREFN EN IBOTA IBCMP OUT
* loop
xintegrator VDD VSS VIN Z VCM Y Y IBOTA EN nerasdm_integrator
xschmitt VDD VSS Y Z VCM C IBCMP EN nerasdm_schmitt
xdriver VDD VSS C EN VREFP VREFN VCM Z OUT nerasdm_driver
.ends nerasdm_core
