.subckt lodecyc VDD VSS VIN VREFP VREFN VCM CLK RST_N PD CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3
+ CODE2 CODE1 CODE0 DRDY

* ANALOG CORE
Xbias VDD VSS PD_A IBIAS bias

Xstage VDD VSS VIN VREFP VREFN VCM IBIAS PD_A X X OUT RESET A_TOP_CM A_TOP_X B_TOP_CM B_TOP_X
+ H_TOP_CM H_TOP_X A_BOT_OUT A_BOT_CM A_BOT_REFP A_BOT_REFN B_BOT_OUT B_BOT_CM H_BOT_IN H_BOT_OUT
+ sc_stage

Xladder VDD VREFP VREFN VSS PD_A VTH_H VTH_L ladder
Xcmp_h VDD VSS OUT VTH_H STROBE CMP_H comparator
Xcmp_l VDD VSS OUT VTH_L STROBE CMP_L comparator

* PHASES AND CONTROL
Xphases VDD VSS CLK P_S P1 P2 P3 P4 UP DN RESET A_TOP_CM A_TOP_X B_TOP_CM B_TOP_X H_TOP_CM
+ H_TOP_X A_BOT_OUT A_BOT_CM A_BOT_REFP A_BOT_REFN B_BOT_OUT B_BOT_CM H_BOT_IN H_BOT_OUT STROBE
+ phases

Xctrl VDD VSS CLK RST_N PD CMP_H CMP_L P_S P1 P2 P3 P4 UP DN PD_A CODE9 CODE8 CODE7 CODE6 CODE5 CODE4
+ CODE3 CODE2 CODE1 CODE0 DRDY ctrl

* WIRE LOADS
* Estimates for the routing between blocks. The stage's own nets carry theirs inside it.
CWOUT OUT VSS 20f $ estimate, stage to both comparators
CWVTH_H VTH_H VSS 5f $ estimate
CWVTH_L VTH_L VSS 5f $ estimate
CWSTROBE STROBE VSS 10f $ estimate
CWPD_A PD_A VSS 15f $ estimate, controller to the bias, the stage and the ladder
CWCMP_H CMP_H VSS 5f $ estimate
CWCMP_L CMP_L VSS 5f $ estimate
CWRESET RESET VSS 10f $ estimate, each drive from the phase generator to the stage
CWA_TOP_CM A_TOP_CM VSS 10f $ estimate
CWA_TOP_X A_TOP_X VSS 10f $ estimate
CWB_TOP_CM B_TOP_CM VSS 10f $ estimate
CWB_TOP_X B_TOP_X VSS 10f $ estimate
CWH_TOP_CM H_TOP_CM VSS 10f $ estimate
CWH_TOP_X H_TOP_X VSS 10f $ estimate
CWA_BOT_OUT A_BOT_OUT VSS 10f $ estimate
CWA_BOT_CM A_BOT_CM VSS 10f $ estimate
CWA_BOT_REFP A_BOT_REFP VSS 10f $ estimate
CWA_BOT_REFN A_BOT_REFN VSS 10f $ estimate
CWB_BOT_OUT B_BOT_OUT VSS 10f $ estimate
CWB_BOT_CM B_BOT_CM VSS 10f $ estimate
CWH_BOT_IN H_BOT_IN VSS 10f $ estimate
CWH_BOT_OUT H_BOT_OUT VSS 10f $ estimate
.ends lodecyc
