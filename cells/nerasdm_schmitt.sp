* Schmitt trigger
.subckt nerasdm_schmitt VDD VSS Y Z VCM C IB EN

* hysteresis divider from equal 250 kOhm units
XRa1 Y ra S VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRa2 ra S VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRb1 Z rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRb2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRb3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRb4 rb3 S VSS sky130_fd_pr__res_high_po w=0.35 l=250

* bias mirror
XMdiode IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMtail tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMsink gain IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* input pair
XMinp mirror S tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMinn first VCM tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* active load
XMloadp mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMloadn first mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* gain stage
XMgain gain first VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ four loads wide to carry twice the tail current with no systematic offset

* output inverter
XMoutp C gain VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMoutn C gain VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* enable inverter
XMenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* power-down clamps
* Pull the first stage high so the gain PMOS is off before the gain node is grounded, which keeps C high with no static current.
XMoffload first EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMoffgain gain enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMoffbias IB enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* wire loads
Cws S VSS 20f
Cwa ra VSS 5f
Cwb1 rb1 VSS 5f
Cwb2 rb2 VSS 5f
Cwb3 rb3 VSS 5f
Cwt tail VSS 5f
Cwm mirror VSS 5f
Cwf first VSS 5f
Cwg gain VSS 5f
Cwe enb VSS 5f

.ends nerasdm_schmitt
