* One-channel nerasdm beside nerasdm2
* The macro has its own supply and references, so its currents and edges are its own.
vdd_ref vdd_ref 0 {vdd}

* references through 1 kOhm
vcm_ref vcm_ref_source 0 {vcm}
rcm_ref vcm_ref_source vcm_ref 1k
vrefp_ref vrefp_ref_source 0 {vcm + b}
rrefp_ref vrefp_ref_source vrefp_ref 1k
vrefn_ref vrefn_ref_source 0 {vcm - b}
rrefn_ref vrefn_ref_source vrefn_ref 1k
rin_ref vin_ref_source vin_ref 1k

* PD buffer, converter and load
xpd_ref pd_ref_drive 0 0 vload vload pd_ref sky130_fd_sc_hd__buf_1
xref vdd_ref 0 vin_ref vcm_ref vrefp_ref vrefn_ref pd_ref out_ref nerasdm
xload_ref out_ref 0 0 vload vload out_ref_load sky130_fd_sc_hd__inv_1
