Bias start-up from a supply ramp

.param tramp={ramp_us*1e-6}
.param tcheck={tramp+200e-6}
.param tstop={tcheck+20e-6}

* SUPPLY RAMP
VDD VDD 0 PWL(0 0 {tramp} {vdd})
VSS VSS 0 0

XBIAS VDD VSS VSS IBIAS bias

* OTA INPUT MIRROR
VMEAS IBIAS LOAD 0
XMLOAD LOAD LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode unit of the OTA
CLOAD LOAD VSS 2.5p $ estimate of the 26 mirrored gates of 2 x 8 um and the route

.tran {tstop/2000} {tstop}
.save i(vmeas) i(vdd)

.control
run

* CURRENTS AFTER THE RAMP
let tend = time[length(time)-1]
let tcheck = tend - 20e-6
let iref = 0
let idd = 0
meas tran iref find i(vmeas) at=$&tcheck
meas tran idd avg i(vdd) from=$&tcheck to=$&tend

* START TIME
* A stuck bias has no start time, because 90 % of its leakage is crossed at once, so
* start_us is set to 1e6 below 1 nA.
let threshold = 0.9*iref
let rise_s = 1
meas tran rise_s when i(vmeas)=$&threshold rise=1

let iref_na = iref*1e9
let start_us = rise_s*1e6
if iref_na < 1
  let start_us = 1e6
end
let idd_na = -idd*1e9
echo "iref_na = $&iref_na"
echo "start_us = $&start_us"
echo "idd_na = $&idd_na"
.endc

.end
