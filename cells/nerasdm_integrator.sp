* Active-RC integrator

.subckt nerasdm_integrator_network VDD VSS VIN Z VCM X Y EN

* input and feedback resistors
* Each is 1.0 MOhm at tt. Change l of both resistors, or w and l of the four capacitor units, to retune R C.
XRIN VIN input VSS sky130_fd_pr__res_high_po w=0.35 l=1026
XRF Z feedback VSS sky130_fd_pr__res_high_po w=0.35 l=1026

* input switch and matching dummy
XMIN input EN X VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMF feedback VDD X VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ always on, matches the Rin switch

* integrating capacitor, four equal units
XC1 X Y sky130_fd_pr__cap_mim_m3_1 w=34 l=34
XC2 X Y sky130_fd_pr__cap_mim_m3_1 w=34 l=34
XC3 X Y sky130_fd_pr__cap_mim_m3_1 w=34 l=34
XC4 X Y sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* enable inverter
XMIVP disable EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMIVN disable EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* power-down switches
XMS1 X disable Y VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMS2 Y disable VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* wire loads
Cw1 input VSS 5f
Cw2 feedback VSS 5f
Cw3 X VSS 5f
Cw4 disable VSS 5f
CwY Y VSS 20f

.ends nerasdm_integrator_network

.subckt nerasdm_integrator VDD VSS VIN Z VCM Y IB EN
XOTA VDD VSS VCM X Y IB EN nerasdm_ota
XNET VDD VSS VIN Z VCM X Y EN nerasdm_integrator_network
.ends nerasdm_integrator
