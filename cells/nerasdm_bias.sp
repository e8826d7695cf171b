* Beta-multiplier bias

.subckt nerasdm_bias VDD VSS PD1 PD2 EN1 EN2 IBOTA1 IBCMP1 IBOTA2 IBCMP2
* bias power-down, PD1 and PD2
* The reference runs while either channel runs.
XMpd_nand_p1 pd_b PD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMpd_nand_p2 pd_b PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMpd_nand_n1 pd_b PD1 pd_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMpd_nand_n2 pd_stack PD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMpd_p PD pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMpd_n PD pd_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* enable
XMenp en PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMenn en PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* reference core
* Each drawn unit is an instance of its own, so that every unit gets its own mismatch draw.
XMdiode_n gate_n gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ weak inversion at 0.25 uA
* ratio device, 8 times the diode, so the resistor drops n Vt ln 8
XMratio_n1 gate_p gate_n degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMratio_n2 gate_p gate_n degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMratio_n3 gate_p gate_n degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMratio_n4 gate_p gate_n degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMratio_n5 gate_p gate_n degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMratio_n6 gate_p gate_n degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMratio_n7 gate_p gate_n degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMratio_n8 gate_p gate_n degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* about 258 kOhm in eight equal segments, sets 0.25 uA a branch
XRdegen1 degen degen1 VSS sky130_fd_pr__res_high_po w=0.35 l=32.14
XRdegen2 degen1 degen2 VSS sky130_fd_pr__res_high_po w=0.35 l=32.14
XRdegen3 degen2 degen3 VSS sky130_fd_pr__res_high_po w=0.35 l=32.14
XRdegen4 degen3 degen4 VSS sky130_fd_pr__res_high_po w=0.35 l=32.14
XRdegen5 degen4 degen5 VSS sky130_fd_pr__res_high_po w=0.35 l=32.14
XRdegen6 degen5 degen6 VSS sky130_fd_pr__res_high_po w=0.35 l=32.14
XRdegen7 degen6 degen7 VSS sky130_fd_pr__res_high_po w=0.35 l=32.14
XRdegen8 degen7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=32.14
XMmirror_p gate_n gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMdiode_p gate_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1

* outputs, twice the branch current, two units each
XMout_ota_a ota1 gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMout_ota_b ota1 gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMout_cmp_a cmp1 gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMout_cmp_b cmp1 gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMout_ota2_a ota2 gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMout_ota2_b ota2 gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMout_cmp2_a cmp2 gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMout_cmp2_b cmp2 gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1

* gate_p decoupling
* EN enables the Schmitt triggers, whose bias inputs then rise from VSS by about 0.6 V and couple into
* gate_p through the output devices. The capacitor keeps that dip of the current under 5%. It goes to VSS,
* because to VDD it holds the mirror off when the supply returns from a dip, and the restart at slow_cold
* then takes 15 us.
XCmirror gate_p VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=20

* power-down clamps
* Every logic and switch device is 1 um long, because minimum-length gates leak tens of nA each at fast_hot.
XMclamp_p gate_p en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMclamp_n gate_n PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* start-up injector
* The injector gate is a NOR of PD and the detector. It is off in PD and once both mirrors carry current, and leaves no static path.
XMkick gate_p kick gate_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ long, to limit the overshoot at fast_hot
XMnor_pd nor_mid PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMnor_det kick sense nor_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMnor_pd_n kick PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMnor_det_n kick sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* current detector
* The node rises once the PMOS copy outruns a half-size NMOS copy.
XMsense_p sense gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMsense_n sense gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* The capacitor holds the node low while the supply ramps. Without it the node settles between the two
* copies' leakage (0.86 V at tt) and the injector never fires.
XCsense sense VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMsense_reset sense PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* channel lines
* A channel in PD gets no current, because its OTA's power-down tie would mirror the sink into its output
* stage and its Schmitt trigger would dump IB to VSS. The OTA's input is clamped, so it cannot float up.
XMline_ota1 IBOTA1 PD1 ota1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMline_cmp1 IBCMP1 PD1 cmp1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMclamp_ota1 IBOTA1 PD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMline_ota2 IBOTA2 PD2 ota2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMline_cmp2 IBCMP2 PD2 cmp2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMclamp_ota2 IBOTA2 PD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* ready delay of channel 1
* The delay node integrates a copy of the reference current from the end of the kick, so EN waits longer while the
* current is low. A channel released while the bias runs waits the same delay, so its OTA settles before its
* integrator short opens. The copy is switched off in the channel's PD, so that it draws nothing into the reset.
XMdelay1_p delay1_src gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMdelay1_sw delay1 PD1 delay1_src VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMdelay1_reset delay1 PD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMdelay1_hold delay1 kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XCdelay1 delay1 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=16
XMen1a_p delay1_n delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ slow input edge, so keep the crowbar current small
XMen1a_n delay1_n delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMen1b_p EN1 delay1_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=1 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
XMen1b_n EN1 delay1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

* ready delay of channel 2, a copy
XMdelay2_p delay2_src gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMdelay2_sw delay2 PD2 delay2_src VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMdelay2_reset delay2 PD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMdelay2_hold delay2 kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XCdelay2 delay2 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=16
XMen2a_p delay2_n delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMen2a_n delay2_n delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMen2b_p EN2 delay2_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=1 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
XMen2b_n EN2 delay2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

.ends nerasdm_bias
