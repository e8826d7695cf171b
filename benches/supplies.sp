* Supplies and references
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* references through 1 kOhm
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 1k
vrefp vrefp_source 0 {vcm + b}
rrefp vrefp_source vrefp 1k
vrefn vrefn_source 0 {vcm - b}
rrefn vrefn_source vrefn 1k

* PD from a kit buffer on the logic supply, as a controller drives it
xpd pd_drive 0 0 vload vload pd sky130_fd_sc_hd__buf_1

* converter and its load
xdut vdd 0 vin vcm vrefp vrefn pd out nerasdm
xload out 0 0 vload vload out_load sky130_fd_sc_hd__inv_1
