.subckt bias VDD VSS PD_A IBIAS

* PMOS MIRROR
XM3 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ moderate inversion, L=4 for output resistance
XM4 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM3

* NMOS PAIR, RATIO 1 TO 8
XM1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion at 50 nA
XM2A VP VN VR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units of XM1, each its own draw
XM2B VP VN VR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2C VP VN VR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2D VP VN VR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2E VP VN VR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2F VP VN VR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2G VP VN VR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2H VP VN VR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DEGENERATION
XR1 VR R1 VSS sky130_fd_pr__res_high_po w=0.35 l=140 $ 1.4 MOhm in ten segments sets 50 nA
XR2 R1 R2 VSS sky130_fd_pr__res_high_po w=0.35 l=140
XR3 R2 R3 VSS sky130_fd_pr__res_high_po w=0.35 l=140
XR4 R3 R4 VSS sky130_fd_pr__res_high_po w=0.35 l=140
XR5 R4 R5 VSS sky130_fd_pr__res_high_po w=0.35 l=140
XR6 R5 R6 VSS sky130_fd_pr__res_high_po w=0.35 l=140
XR7 R6 R7 VSS sky130_fd_pr__res_high_po w=0.35 l=140
XR8 R7 R8 VSS sky130_fd_pr__res_high_po w=0.35 l=140
XR9 R8 R9 VSS sky130_fd_pr__res_high_po w=0.35 l=140
XR10 R9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=140

* ZERO-STATE HOLD
* With K = 8 the loop gain stays above one down to leakage levels, and at ff_hot the core creeps out of
* the zero state within tens of microseconds. XMHOLD and XCHOLD keep it there, so only XMSTART starts it.
XMHOLD VN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off, leaks more than XM1 near zero, under 1 % of the bias when running
XCHOLD VP VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF keeps VP on the supply ramp

* OUTPUT
XM5 IBIAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XM4

* START-UP
XMSENSE START VN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a tenth of XM1 is enough to pull START low
XMLEAK START VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off, its leakage holds START high while stuck
XCSTART START VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF lifts START with the supply
XMSTART VP START START_SOURCE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off once VN is up and START is low
XMSTARTEN START_SOURCE PD_B VN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the start path between the clamps of VP and VN

* POWER-DOWN
* In power-down VP sits at VDD, VN and IBIAS at VSS, and START is armed at VDD, so the wake
* goes through the same start-up as a supply ramp.
XMPDINVN PD_B PD_A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 for leakage
XMPDINVP PD_B PD_A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 for leakage
XMCLAMPVN VN PD_A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off leakage far below XM1 at 50 nA
XMCLAMPVP VP PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
XMCLAMPIB IBIAS PD_A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stops tail and sink at once instead of by the mirror's discharge
XMARM START PD_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMLEAK, XMSENSE overcomes its leakage when running

.ends bias
