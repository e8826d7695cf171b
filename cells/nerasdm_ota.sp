* Two-stage Miller OTA

.subckt nerasdm_ota VDD VSS INP INN OUT IB EN

* bias mirror
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMT tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
XMS OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1

* input pair
XM1 mirror INN tail VSS sky130_fd_pr__nfet_01v8 w=16 l=3 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 $ 48 um2 each, 0.5 mV sigma
XM2 first INP tail VSS sky130_fd_pr__nfet_01v8 w=16 l=3 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1

* first-stage load
XM3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XM4 first mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1

* output stage
XM5 OUT first VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1 $ four loads in width at four times their current, so no systematic offset

* compensation
XRZ first zero VSS sky130_fd_pr__res_high_po w=0.35 l=10
XCC zero OUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* power-down pull-up
XMP first EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* wire loads
Cw1 tail VSS 5f
Cw2 mirror VSS 5f
Cw3 first VSS 5f
Cw4 zero VSS 5f

.ends nerasdm_ota
