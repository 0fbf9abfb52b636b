.subckt ladder VDD VREFP VREFN VSS PD_A VTH_H VTH_L

* STRING OF EIGHT UNITS
XR1 VREFP N1 VSS sky130_fd_pr__res_high_po w=0.35 l=540 $ 0.54 MOhm unit, string stays under 0.25 uA at low res
XR2 N1 N2 VSS sky130_fd_pr__res_high_po w=0.35 l=540
XR3 N2 VTH_H VSS sky130_fd_pr__res_high_po w=0.35 l=540
XR4 VTH_H N4 VSS sky130_fd_pr__res_high_po w=0.35 l=540
XR5 N4 VTH_L VSS sky130_fd_pr__res_high_po w=0.35 l=540
XR6 VTH_L N6 VSS sky130_fd_pr__res_high_po w=0.35 l=540
XR7 N6 N7 VSS sky130_fd_pr__res_high_po w=0.35 l=540
XR8 N7 N8 VSS sky130_fd_pr__res_high_po w=0.35 l=540

* POWER-DOWN
* The string opens at its VREFN end, where the switch has 1.1 V or more of gate drive, and
* the taps drift to VREFP.
XMPDINVN PD_B PD_A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 for leakage
XMPDINVP PD_B PD_A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 for leakage
XMOPEN N8 PD_B VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2 kOhm against 4.3 MOhm, under 0.3 mV at a tap

* TAP HOLD
XCH VTH_H VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1 pF even at low cap, so a kick moves the tap about 1 mV
XCL VTH_L VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ same as XCH

* WIRE LOADS
CWH VTH_H VSS 10f $ estimate, route to both comparators
CWL VTH_L VSS 10f $ estimate

.ends ladder
