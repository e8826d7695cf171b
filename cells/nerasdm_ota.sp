* Two-stage Miller OTA

.subckt nerasdm_ota VDD VSS INP INN OUT IB EN

* bias mirror
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMT tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
XMS OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9

* input pair
* Each side is four separate 8/3 units, 96 um2 and 0.34 mV sigma in all, drawn ABBA over BAAB.
XM1A mirror INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XM1B mirror INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XM1C mirror INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XM1D mirror INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XM2A first INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XM2B first INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XM2C first INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XM2D first INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1

* first-stage load
* The loads dominate the offset, weighted by gm_load/gm_pair. Regular Vt matches about twice as well per
* root area as lvt, and at gm/Id 11 against 24 in the pair the weight is 0.44. It still leaves the pair
* 0.19 V of drain-source voltage at slow_cold. Each load is two 3/7 units, 42 um2 and 0.9 mV sigma.
XM3A mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XM3B mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XM4A first mirror VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XM4B first mirror VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1

* output stage
* Six loads' worth of units at six times the load current, for zero systematic offset. Four left 62 deg
* of phase margin. Half is drawn on each side of the loads.
XM5A OUT first VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=6
XM5B OUT first VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=6

* compensation
* Rz is drawn as three segments of 24.48 um, which with their contact heads equal one of 75.4 um
* (74 kOhm at tt). That gives 65 deg at ss with low passives. At 86 kOhm the crossover jumps past the
* zero to 3.2 MHz at fast_hot.
XRZ1 first zero1 VSS sky130_fd_pr__res_high_po w=0.35 l=24.48
XRZ2 zero1 zero2 VSS sky130_fd_pr__res_high_po w=0.35 l=24.48
XRZ3 zero2 zero VSS sky130_fd_pr__res_high_po w=0.35 l=24.48
XCC zero OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, above the 1.2 pF gate load of the output stage

* power-down gate tie
* In power-down the output PMOS gate is tied to the load diode, not pulled to VDD. It then mirrors the load
* current, which is zero with IB off and equal to the sink with IB on, so Y does not jump when EN rises.
XMP first EN mirror VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

.ends nerasdm_ota
