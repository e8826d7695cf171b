* Active-RC integrator
.include nerasdm_ota.sp

.subckt nerasdm_integrator_network VDD VSS VIN Z VCM X Y EN

* input and feedback resistors
* Each is 17 segments of 58.2 um, 0.97 MOhm at tt, drawn interleaved with the other.
* Change l of every segment of both resistors, and segment_length in layout/nerasdm_integrator.tcl,
* or w and l of the capacitor units, to retune R C.
XRIN1 VIN rin1 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRIN2 rin1 rin2 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRIN3 rin2 rin3 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRIN4 rin3 rin4 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRIN5 rin4 rin5 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRIN6 rin5 rin6 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRIN7 rin6 rin7 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRIN8 rin7 rin8 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRIN9 rin8 rin9 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRIN10 rin9 rin10 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRIN11 rin10 rin11 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRIN12 rin11 rin12 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRIN13 rin12 rin13 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRIN14 rin13 rin14 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRIN15 rin14 rin15 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRIN16 rin15 rin16 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRIN17 rin16 input VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRF1 Z rf1 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRF2 rf1 rf2 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRF3 rf2 rf3 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRF4 rf3 rf4 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRF5 rf4 rf5 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRF6 rf5 rf6 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRF7 rf6 rf7 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRF8 rf7 rf8 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRF9 rf8 rf9 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRF10 rf9 rf10 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRF11 rf10 rf11 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRF12 rf11 rf12 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRF13 rf12 rf13 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRF14 rf13 rf14 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRF15 rf14 rf15 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRF16 rf15 rf16 VSS sky130_fd_pr__res_high_po w=0.35 l=58.2
XRF17 rf16 feedback VSS sky130_fd_pr__res_high_po w=0.35 l=58.2

* input switch and matching dummy
XMIN input EN X VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMF feedback VDD X VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ always on, matches the Rin switch

* integrating capacitor, eight equal units
* The kit's MIM generator stops at 30 um, so 8 units of 24 um replace 4 of 34 um at the same 9.36 pF.
XC1 X Y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XC2 X Y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XC3 X Y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XC4 X Y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XC5 X Y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XC6 X Y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XC7 X Y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XC8 X Y sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* enable inverter
XMIVP disable EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMIVN disable EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* power-down switches
XMS1 X disable Y VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMS2 Y disable VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1


.ends nerasdm_integrator_network

* YOTA is the OTA output. The core joins it to Y, so that the loop bench can open the loop there.
.subckt nerasdm_integrator VDD VSS VIN Z VCM Y YOTA IB EN
XOTA VDD VSS VCM X YOTA IB EN nerasdm_ota
XNET VDD VSS VIN Z VCM X Y EN nerasdm_integrator_network
.ends nerasdm_integrator
