Comparator trip points with the ladder and the stage output

* SUPPLIES AND REFERENCES
VDD VDD 0 {vdd}
VSS VSS 0 0
VDRIVE VDRIVE 0 {vdd}
VREFP REFP_SOURCE 0 {vrefp}
RREFP REFP_SOURCE VREFP 100 $ reference source resistance
VREFN REFN_SOURCE 0 {vrefn}
RREFN REFN_SOURCE VREFN 100
VCM VCM 0 {vcm}

* STAGE OUTPUT
VLEVEL LEVEL 0 0.9
ROUT LEVEL OUT 20k $ OTA output resistance estimate
COUT OUT VCM 1p $ OTA load estimate

* STROBE FROM THE PHASE GENERATOR
VSTROBE STROBE_SOURCE 0 PWL(0 0 0.1u 0 0.103u {vdd} 0.203u {vdd} 0.206u 0)
XDRIVE STROBE_SOURCE VSS VSS VDRIVE VDRIVE STROBE sky130_fd_sc_hd__buf_2
CSTROBE STROBE VSS 20f $ estimate of the route

* DEVICES UNDER TEST
XLADDER VDD VREFP VREFN VSS VSS VTH_H VTH_L ladder
XHIGH VDD VSS OUT VTH_H STROBE QH comparator
XLOW VDD VSS OUT VTH_L STROBE QL comparator
CQH QH VSS 5f $ estimate of the controller input and route
CQL QL VSS 5f $ estimate

* Both latches start with Q low, so a run that ends with Q high has tripped.
.ic v(qh)=0 v(ql)=0
* Keep the step limit. The default step is coarse enough at the strobe edge to let the latch resolve the wrong way.
.tran 1n 0.3u 0 100p
.save v(qh) v(ql) v(out) v(vth_h) v(vth_l) v(vdd) i(vdd) i(vrefp)

.control

* BISECTION ON EACH COMPARATOR
* Each search checks both ends of a 300 mV bracket, then halves it ten times (0.3 mV).
* A bracket that does not hold the trip point reports 999 mV.
let side = 0
foreach node qh ql
  let ideal = 1.0 - 0.2*side
  let lo = ideal - 0.15
  let hi = ideal + 0.15
  let valid = 1
  let index = 0
  repeat 12
    let level = (lo + hi)/2
    if index = 0
      let level = lo
    end
    if index = 1
      let level = hi
    end
    alter vlevel dc = $&level
    run
    let supply = 0
    let state = 0
    meas tran supply find v(vdd) at=0.29u
    meas tran state find v($node) at=0.29u
    let tripped = state gt supply/2
    set flag = "$&tripped"
    destroy all
    if index = 0
      if $flag
        let valid = 0
      end
    end
    if index = 1
      if $flag = 0
        let valid = 0
      end
    end
    if index gt 1
      if $flag
        let hi = level
      else
        let lo = level
      end
    end
    let index = index + 1
  end
  let error = 1000*((lo + hi)/2 - ideal)
  if valid = 0
    let error = 999
  end
  if side = 0
    let trip_h_mv = error
  else
    let trip_l_mv = error
  end
  let side = side + 1
end
let trip_err_mv = abs(trip_h_mv)
if abs(trip_l_mv) gt trip_err_mv
  let trip_err_mv = abs(trip_l_mv)
end

* CURRENTS
* The charge of one strobe gives the mean current at a 25 kHz strobe rate.
alter vlevel dc = 0.9
run
let idd_idle = 0
let charge = 0
let iref_avg = 0
let tap_h = 0
let tap_l = 0
meas tran idd_idle avg i(vdd) from=0.02u to=0.09u
meas tran charge integ i(vdd) from=0.09u to=0.29u
meas tran iref_avg avg i(vrefp) from=0.02u to=0.09u
meas tran tap_h find v(vth_h) at=0.09u
meas tran tap_l find v(vth_l) at=0.09u
let strobe_fc = -(charge - idd_idle*0.2e-6)*1e15
let ileak_cmp_na = -idd_idle*1e9
let icmp_na = strobe_fc*1e-15*25e3*1e9 + ileak_cmp_na
let iladder_na = -iref_avg*1e9
let ladder_h_mv = 1000*(tap_h - 1.0)
let ladder_l_mv = 1000*(tap_l - 0.8)

echo "trip_h_mv = $&trip_h_mv"
echo "trip_l_mv = $&trip_l_mv"
echo "trip_err_mv = $&trip_err_mv"
echo "ladder_h_mv = $&ladder_h_mv"
echo "ladder_l_mv = $&ladder_l_mv"
echo "iladder_na = $&iladder_na"
echo "strobe_fc = $&strobe_fc"
echo "icmp_na = $&icmp_na"
echo "ileak_cmp_na = $&ileak_cmp_na"
.endc

.end
