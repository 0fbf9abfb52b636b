sc_stage switch resistance against node voltage through the stage ports

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0
VBIAS BIAS_SUPPLY 0 {vdd}
XBIAS BIAS_SUPPLY VSS VSS IBIAS bias

* XIN at VDD turns the output PMOS off, so OUT carries only the constant 0.9 uA sink
VXIN XIN_SOURCE 0 {vdd}
RXIN XIN_SOURCE XIN 1k

* PORT SOURCES
VIN IN_SOURCE 0 {vcm}
RIN IN_SOURCE VIN 1k
VREFP REFP_SOURCE 0 {vcm}
RREFP REFP_SOURCE VREFP 1k
VREFN REFN_SOURCE 0 {vcm}
RREFN REFN_SOURCE VREFN 1k
VCM CM_SOURCE 0 {vcm}
RCM CM_SOURCE VCM 1k
VX X_SOURCE 0 {vcm}
RX X_SOURCE X 1k
VOUT OUT_SOURCE 0 {vcm}
ROUT OUT_SOURCE OUT 1k

* DRIVES
VRESET RESET_SOURCE 0 0
RRESET RESET_SOURCE RESET 1k
VA_TOP_CM A_TOP_CM_SOURCE 0 0
RA_TOP_CM A_TOP_CM_SOURCE A_TOP_CM 1k
VA_TOP_X A_TOP_X_SOURCE 0 0
RA_TOP_X A_TOP_X_SOURCE A_TOP_X 1k
VB_TOP_CM B_TOP_CM_SOURCE 0 0
RB_TOP_CM B_TOP_CM_SOURCE B_TOP_CM 1k
VB_TOP_X B_TOP_X_SOURCE 0 0
RB_TOP_X B_TOP_X_SOURCE B_TOP_X 1k
VH_TOP_CM H_TOP_CM_SOURCE 0 0
RH_TOP_CM H_TOP_CM_SOURCE H_TOP_CM 1k
VH_TOP_X H_TOP_X_SOURCE 0 0
RH_TOP_X H_TOP_X_SOURCE H_TOP_X 1k
VA_BOT_OUT A_BOT_OUT_SOURCE 0 0
RA_BOT_OUT A_BOT_OUT_SOURCE A_BOT_OUT 1k
VA_BOT_CM A_BOT_CM_SOURCE 0 0
RA_BOT_CM A_BOT_CM_SOURCE A_BOT_CM 1k
VA_BOT_REFP A_BOT_REFP_SOURCE 0 0
RA_BOT_REFP A_BOT_REFP_SOURCE A_BOT_REFP 1k
VA_BOT_REFN A_BOT_REFN_SOURCE 0 0
RA_BOT_REFN A_BOT_REFN_SOURCE A_BOT_REFN 1k
VB_BOT_OUT B_BOT_OUT_SOURCE 0 0
RB_BOT_OUT B_BOT_OUT_SOURCE B_BOT_OUT 1k
VB_BOT_CM B_BOT_CM_SOURCE 0 0
RB_BOT_CM B_BOT_CM_SOURCE B_BOT_CM 1k
VH_BOT_IN H_BOT_IN_SOURCE 0 0
RH_BOT_IN H_BOT_IN_SOURCE H_BOT_IN 1k
VH_BOT_OUT H_BOT_OUT_SOURCE 0 0
RH_BOT_OUT H_BOT_OUT_SOURCE H_BOT_OUT 1k

* STAGE
XDUT VDD VSS VIN VREFP VREFN VCM IBIAS VSS X XIN OUT RESET A_TOP_CM A_TOP_X B_TOP_CM B_TOP_X
+ H_TOP_CM H_TOP_X A_BOT_OUT A_BOT_CM A_BOT_REFP A_BOT_REFN B_BOT_OUT B_BOT_CM H_BOT_IN H_BOT_OUT sc_stage

.control
save v(vdd) v(vin) v(vrefp) v(vrefn) v(vcm) v(x) v(out) i(vin) i(vrefp) i(vcm) i(vx)
op
set first_plot = $curplot
setplot const
let supply = 0
let ron_max = 0
let current_plus = 0
let voltage_plus = 0
let ok = 1
let switches = 2
let near = 0
let far = 0
setplot $first_plot
let supply = v(vdd)

* Paths: RESET, then CA, CB and CH top, CA reference, CA, CB and CH bottom.
* Every path but RESET is two equal switches in series through an inner plate node,
* so each switch is taken as half the path. RESET is two switches in series inside the
* stage, but its path is taken whole, because it alone closes the loop in track.
* Port voltages are sensed at the pins.
foreach path 1 2 3 4 5 6 7 8
  * all drives low
  alter VRESET dc = 0
  alter VA_TOP_CM dc = 0
  alter VA_TOP_X dc = 0
  alter VB_TOP_CM dc = 0
  alter VB_TOP_X dc = 0
  alter VH_TOP_CM dc = 0
  alter VH_TOP_X dc = 0
  alter VA_BOT_OUT dc = 0
  alter VA_BOT_CM dc = 0
  alter VA_BOT_REFP dc = 0
  alter VA_BOT_REFN dc = 0
  alter VB_BOT_OUT dc = 0
  alter VB_BOT_CM dc = 0
  alter VH_BOT_IN dc = 0
  alter VH_BOT_OUT dc = 0
  let switches = 2
  if $path = 1
    alter VRESET dc = supply
    let switches = 1
    let near = 1
    let far = 1
  end
  if $path = 2
    alter VA_TOP_CM dc = supply
    alter VA_TOP_X dc = supply
    let near = 1
    let far = 2
  end
  if $path = 3
    alter VB_TOP_CM dc = supply
    alter VB_TOP_X dc = supply
    let near = 1
    let far = 2
  end
  if $path = 4
    alter VH_TOP_CM dc = supply
    alter VH_TOP_X dc = supply
    let near = 1
    let far = 2
  end
  if $path = 5
    alter VA_BOT_REFP dc = supply
    alter VA_BOT_REFN dc = supply
    let near = 2
    let far = 3
  end
  if $path = 6
    alter VA_BOT_CM dc = supply
    alter VA_BOT_OUT dc = supply
    let near = 3
    let far = 1
  end
  if $path = 7
    alter VB_BOT_CM dc = supply
    alter VB_BOT_OUT dc = supply
    let near = 3
    let far = 1
  end
  if $path = 8
    alter VH_BOT_IN dc = supply
    alter VH_BOT_OUT dc = supply
    let near = 4
    let far = 1
  end

  foreach level 0.5 0.7 0.9 1.1 1.3
    alter VIN dc = $level
    alter VREFP dc = $level
    alter VREFN dc = $level
    alter VCM dc = $level
    alter VX dc = $level
    alter VOUT dc = $level

    foreach sign 1 -1
      let high = $level + 0.01 * $sign
      let low = $level - 0.01 * $sign
      if near = 1
        alter VX dc = high
      end
      if near = 2
        alter VREFP dc = high
      end
      if near = 3
        alter VCM dc = high
      end
      if near = 4
        alter VIN dc = high
      end
      if far = 1
        alter VOUT dc = low
      end
      if far = 2
        alter VCM dc = low
      end
      if far = 3
        alter VREFN dc = low
      end
      op
      if near = 1
        let voltage = v(x)
        let current = -i(vx)
      end
      if near = 2
        let voltage = v(vrefp)
        let current = -i(vrefp)
      end
      if near = 3
        let voltage = v(vcm)
        let current = -i(vcm)
      end
      if near = 4
        let voltage = v(vin)
        let current = -i(vin)
      end
      if far = 1
        let voltage = voltage - v(out)
      end
      if far = 2
        let voltage = voltage - v(vcm)
      end
      if far = 3
        let voltage = voltage - v(vrefn)
      end
      if $sign = 1
        let voltage_plus = voltage
        let current_plus = current
      else
        let resistance = (voltage_plus - voltage) / (current_plus - current) / switches / 1000
        echo "path $path level $level ron_kohm $&resistance"
        if resistance < 0
          let ok = 0
        end
        if resistance > ron_max
          let ron_max = resistance
        end
      end
      destroy $curplot
    end
  end
end

* FIGURE
if ok = 1
  echo "ron_max_kohm = $&ron_max"
else
  echo "negative resistance read, no figure printed"
end
.endc

.end
