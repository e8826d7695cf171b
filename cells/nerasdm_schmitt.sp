* Schmitt trigger
.subckt nerasdm_schmitt VDD VSS Y Z VCM C IB EN

* hysteresis divider from equal 250 kOhm units
* Each unit is four 61.775 um segments. The layout draws each segment as one row across the
* block, Rb Ra Rb from the top between shorted dummies. LVS merges each string and compares its
* total length within 1%, so these lines list exactly the rows drawn.
XRa1 Y ra1 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRa2 ra1 ra2 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRa3 ra2 ra3 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRa4 ra3 ra4 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRa5 ra4 ra5 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRa6 ra5 ra6 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRa7 ra6 ra7 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRa8 ra7 S VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRb1 Z rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRb2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRb3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRb4 rb3 rb4 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRb5 rb4 rb5 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRb6 rb5 rb6 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRb7 rb6 rb7 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRb8 rb7 rb8 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRb9 rb8 rb9 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRb10 rb9 rb10 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRb11 rb10 rb11 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRb12 rb11 rb12 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRb13 rb12 rb13 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRb14 rb13 rb14 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRb15 rb14 rb15 VSS sky130_fd_pr__res_high_po w=0.35 l=61.775
XRb16 rb15 S VSS sky130_fd_pr__res_high_po w=0.35 l=61.775

* bias mirror
XMdiode IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMtail tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* input pair
XMinp left S tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMinn right VCM tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* diode loads with cross-coupled gain boost
* Keep the cross-coupled pair at two thirds of the diodes so the loads add gain but never latch.
XMdiodel left left VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XMdioder right right VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XMcrossl left right VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcrossr right left VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* output mirrors
XMpull decide right rail VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XMturn turn left rail VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XMsinkd turn turn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMsink decide turn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* output header
* Cut the output mirrors from VDD in power-down because an lvt PMOS at zero gate drive still leaks several nA at fast_hot.
XMheader rail enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* output inverter
XMoutp C decide VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMoutn C decide VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* enable inverter
XMenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* power-down clamps
XMoffl left EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMoffr right EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMoffd decide enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMoffb IB enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1


.ends nerasdm_schmitt
