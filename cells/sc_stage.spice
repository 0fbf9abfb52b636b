* SWITCH WITH LOCAL INVERTER
.subckt sc_stage_switch A B ON VDD VSS
XMINVN OFF ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switching current only
XMINVP OFF ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switching current only
XMN A ON B VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low threshold, about 22 kOhm worst at ss_cold with the PMOS
XMP A OFF B VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length of the low-threshold PMOS, carries the middle of the range
.ends sc_stage_switch

* RESET SWITCH
* Two switches in series, and a shunt that holds their middle node at VCM while they are
* open, so that no step of OUT reaches X through the open reset switch.
.subckt sc_stage_reset X OUT ON VCM VDD VSS
XMINVN OFF ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switching current only
XMINVP OFF ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switching current only
XMN X ON MIDDLE VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as in sc_stage_switch
XMP X OFF MIDDLE VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in sc_stage_switch
XMSHUNT MIDDLE OFF VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a node that carries no current
XFAR MIDDLE OUT ON VDD VSS sc_stage_switch
.ends sc_stage_reset

* SWITCHED-CAPACITOR STAGE
.subckt sc_stage VDD VSS VIN VREFP VREFN VCM IBIAS PD_A X XIN OUT RESET A_TOP_CM A_TOP_X B_TOP_CM B_TOP_X
+ H_TOP_CM H_TOP_X A_BOT_OUT A_BOT_CM A_BOT_REFP A_BOT_REFN B_BOT_OUT B_BOT_CM H_BOT_IN H_BOT_OUT

* BIAS MIRROR
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit at 50 nA, L=8 for output resistance

* The tail (8 units, 0.4 uA) and the sink (18 units, 0.9 uA) repeat the unit, because a ratio
* set by width alone came out about 25% high in weak inversion.
XMT1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT5 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT6 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT7 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT8 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMS1 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS6 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS7 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS8 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS9 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS10 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS11 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS12 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS13 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS14 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS15 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS16 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS17 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS18 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* Two fingers each, as drawn in ABBA, because the models bin a w=4 finger apart from one w=8 device.
XM1A MIRROR XIN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 0.2 uA, 32 um2 in all for offset
XM1B MIRROR XIN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2A STAGE1 VCM TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XM1
XM2B STAGE1 VCM TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MIRROR LOAD
XM3A MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 um2 in all for offset, L=4 for gain
XM3B MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4A STAGE1 MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XM3
XM4B STAGE1 MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
* Four fingers of w=5, about 20 uS at 0.9 uA, L=2 keeps gain at 1.35 V and STAGE1 light
XM6A OUT STAGE1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6B OUT STAGE1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6C OUT STAGE1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6D OUT STAGE1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* POWER-DOWN
* IBIAS is clamped in the bias, which stops tail and sink. STAGE1 at VDD turns the second
* stage off, so OUT is left to the sink's leakage.
XMPDINVN PD_B PD_A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 for leakage
XMPDINVP PD_B PD_A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 for leakage
XMSTAGE1PD STAGE1 PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 1 fF on STAGE1 beside the pair's and XM6's

* COMPENSATION
XRZ STAGE1 ZERO VSS sky130_fd_pr__res_high_po w=0.35 l=64 $ about 60 kOhm, above 1/gm6 so the zero is in the left half plane
XCC ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ 1.5 pF, bottom plate on OUT

* CAPACITORS
* Two 0.5 pF units each, top plate (c0) on the X side.
XCA1 A_TOP A_BOT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCA2 A_TOP A_BOT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCB1 B_TOP B_BOT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCB2 B_TOP B_BOT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCH1 H_TOP H_BOT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCH2 H_TOP H_BOT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* DUMMY RING
XCD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCD2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCD3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCD4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCD5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCD6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCD7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCD8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCD9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCD10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCD11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCD12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCD13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCD14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* TOP-PLATE SWITCHES
XSRESET X OUT RESET VCM VDD VSS sc_stage_reset
XSATCM A_TOP VCM A_TOP_CM VDD VSS sc_stage_switch
XSATX A_TOP X A_TOP_X VDD VSS sc_stage_switch
XSBTCM B_TOP VCM B_TOP_CM VDD VSS sc_stage_switch
XSBTX B_TOP X B_TOP_X VDD VSS sc_stage_switch
XSHTCM H_TOP VCM H_TOP_CM VDD VSS sc_stage_switch
XSHTX H_TOP X H_TOP_X VDD VSS sc_stage_switch

* BOTTOM-PLATE SWITCHES
XSABOUT A_BOT OUT A_BOT_OUT VDD VSS sc_stage_switch
XSABCM A_BOT VCM A_BOT_CM VDD VSS sc_stage_switch
XSABRP A_BOT VREFP A_BOT_REFP VDD VSS sc_stage_switch
XSABRN A_BOT VREFN A_BOT_REFN VDD VSS sc_stage_switch
XSBBOUT B_BOT OUT B_BOT_OUT VDD VSS sc_stage_switch
XSBBCM B_BOT VCM B_BOT_CM VDD VSS sc_stage_switch
XSHBIN H_BOT VIN H_BOT_IN VDD VSS sc_stage_switch
XSHBOUT H_BOT OUT H_BOT_OUT VDD VSS sc_stage_switch
.ends sc_stage
