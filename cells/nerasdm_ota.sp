* Two-stage Miller OTA

.subckt nerasdm_ota VDD VSS INP INN OUT IB EN

* bias mirror
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMT tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
XMS OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6

* input pair
XM1A mirror INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ two 24 um2 units each, drawn common-centroid
XM1B mirror INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XM2A first INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XM2B first INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1

* first-stage load
XM3A mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=1 $ two 21 um2 units each, lvt for headroom at slow_cold
XM3B mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=1
XM4A first mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=1
XM4B first mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=1

* output stage
XM5 OUT first VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=3 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=4 $ four load units at four times the load current, for zero systematic offset

* compensation
XRZ first zero VSS sky130_fd_pr__res_high_po w=0.35 l=66 $ 65 kOhm. Keep it under 1/gm of the input pair, or the loop gain flattens above 0 dB past the zero.
XCC zero OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* power-down gate tie
* In power-down the output PMOS gate is tied to the load diode, not pulled to VDD. It then mirrors the load
* current, which is zero with IB off and equal to the sink with IB on, so Y does not jump when EN rises.
XMP first EN mirror VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1


.ends nerasdm_ota
