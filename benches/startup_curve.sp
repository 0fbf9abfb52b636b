Bias reference current against time from a 10 us supply ramp

.param tramp=10e-6
.param tstop={tramp+220e-6}

* SUPPLY RAMP
VDD VDD 0 PWL(0 0 {tramp} {vdd})
VSS VSS 0 0

XBIAS VDD VSS VSS IBIAS bias

* OTA INPUT MIRROR
VMEAS IBIAS LOAD 0
XMLOAD LOAD LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode unit of the OTA
CLOAD LOAD VSS 2.5p $ estimate of the 26 mirrored gates of 2 x 8 um and the route

.tran {tstop/2000} {tstop}
.save i(vmeas) v(vdd)

.control
run

* CURRENT AFTER THE RAMP
let tend = time[length(time)-1]
let tcheck = tend - 20e-6
let iref = 0
meas tran iref find i(vmeas) at=$&tcheck
let iref_na = iref*1e9
echo "iref_na = $&iref_na"

* CURVE
let iref_curve = i(vmeas)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup_curve.txt iref_curve supply
.endc

.end
