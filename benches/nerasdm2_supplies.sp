* Supplies and references of nerasdm2
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* references through 1 kOhm
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 1k
vrefp vrefp_source 0 {vcm + b}
rrefp vrefp_source vrefp 1k
vrefn vrefn_source 0 {vcm - b}
rrefn vrefn_source vrefn 1k

* inputs through 1 kOhm
rin1 vin1_source vin1 1k
rin2 vin2_source vin2 1k

* PD1 and PD2 from kit buffers on the logic supply
xpd1 pd1_drive 0 0 vload vload pd1 sky130_fd_sc_hd__buf_1
xpd2 pd2_drive 0 0 vload vload pd2 sky130_fd_sc_hd__buf_1

* converter and its loads
xdut vdd 0 vin1 vin2 vcm vrefp vrefn pd1 pd2 out1 out2 nerasdm2
xload1 out1 0 0 vload vload out1_load sky130_fd_sc_hd__inv_1
xload2 out2 0 0 vload vload out2_load sky130_fd_sc_hd__inv_1
