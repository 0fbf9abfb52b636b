sc_stage loop gain and phase margin with the loop broken between X and XIN

* SUPPLIES AND REFERENCES
VDD VDD 0 {vdd}
VSS VSS 0 0
VREFP REFP_SOURCE 0 {vrefp}
RREFP REFP_SOURCE VREFP 100
VREFN REFN_SOURCE 0 {vrefn}
RREFN REFN_SOURCE VREFN 100
VCM CM_SOURCE 0 {vcm}
RCM CM_SOURCE VCM 100
VIN IN_SOURCE 0 {vcm}
RIN IN_SOURCE VIN 1k

* BIAS
* The bias block has its own supply, so that VDD carries the stage alone.
VBIAS BIAS_SUPPLY 0 {vdd}
XBIAS BIAS_SUPPLY VSS VSS IBIAS bias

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

* two comparator input pairs and their wiring, estimated
COUT OUT 0 40f

* LOOP BREAK
* Tian's two-injection method: VINJ in series and IINJ into XIN, so the OTA input capacitance stays on X.
VINJ XIN X dc 0 ac 1
IINJ 0 XIN dc 0 ac 0

* DC path from OUT shifted down by the level asked, open above a few mHz
VSHIFT OUT SHIFTED dc 0
LDC SHIFTED XIN 1e15

.control
save v(vdd) v(x) v(xin) v(out) v(vcm) i(vinj) i(vdd)
op
set first_plot = $curplot
setplot const
let supply = 0
let common = 0
let ok = 1
let gain_lowest = 1000
let pm4_lowest = 1000
let pm1_lowest = 1000
let pm2_lowest = 1000
let ugf_lowest = 1e12
let vos = 0
let idd = 0
setplot $first_plot
let supply = v(vdd)
let common = v(vcm)

* PHASES AND OUTPUT LEVELS
foreach phase 4 1 2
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
  if $phase = 4
    alter VA_TOP_X dc = supply
    alter VB_TOP_X dc = supply
    alter VH_TOP_CM dc = supply
    alter VA_BOT_OUT dc = supply
    alter VB_BOT_CM dc = supply
    alter VH_BOT_OUT dc = supply
  end
  if $phase = 1
    alter VA_TOP_CM dc = supply
    alter VB_TOP_CM dc = supply
    alter VH_TOP_X dc = supply
    alter VA_BOT_OUT dc = supply
    alter VB_BOT_CM dc = supply
    alter VH_BOT_OUT dc = supply
  end
  * D = 0 in phase 2
  if $phase = 2
    alter VA_TOP_X dc = supply
    alter VB_TOP_X dc = supply
    alter VA_BOT_CM dc = supply
    alter VB_BOT_OUT dc = supply
  end

  foreach level 0.5 0.9 1.3
    let shift = $level - common
    alter VSHIFT dc = shift
    op
    set op_plot = $curplot
    let error_x = abs(v(xin) - v(vcm))
    let error_out = abs(v(out) - $level)
    if error_x > 0.01
      let ok = 0
    end
    if error_out > 0.01
      let ok = 0
    end
    if $phase = 4
      if $level = 0.9
        let vos = 1000 * (v(xin) - v(vcm))
        let idd = -1e6 * i(vdd)
      end
    end

    * voltage injection
    alter @VINJ[acmag] = 1
    alter @IINJ[acmag] = 0
    ac dec 20 0.1 100meg
    let tv = -v(x) / v(xin)
    let forward = v(out) / v(xin)
    set voltage_plot = $curplot

    * current injection
    alter @VINJ[acmag] = 0
    alter @IINJ[acmag] = 1
    ac dec 20 0.1 100meg
    let ti = i(vinj) / (1 - i(vinj))
    let tv = {$voltage_plot}.tv
    let forward = {$voltage_plot}.forward
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let magnitude = db(loop)
    let angle = cph(loop) * 180 / pi

    * Off-switch and junction leakage at X make the divider resistive below a few hertz,
    * so the DC loop gain is taken as the OTA gain at 0.1 Hz times the feedback factor at 1 kHz.
    let middle = 0
    let index = 0
    while index < length(frequency)
      if middle = 0
        if real(frequency[index]) > 999
          let middle = index
        end
      end
      let index = index + 1
    end
    let beta = mag(loop[middle] / forward[middle])
    let gain = db(forward[0]) + db(beta)

    * first unity crossing
    let count = length(magnitude)
    let index = 1
    let crossing = 0
    while index < count
      if crossing = 0
        if magnitude[index] <= 0
          let crossing = index
        end
      end
      let index = index + 1
    end
    if crossing = 0
      let ok = 0
      let margin = 0
      let ugf = 0
    else
      let upper = magnitude[crossing - 1]
      let lower = magnitude[crossing]
      let weight = upper / (upper - lower)
      let margin = 180 + angle[crossing - 1] + weight * (angle[crossing] - angle[crossing - 1])
      let ugf = real(frequency[crossing - 1]) * real(frequency[crossing] / frequency[crossing - 1]) ^ weight
    end
    echo "phase $phase level $level gain $&gain beta $&beta margin $&margin ugf $&ugf"

    if $phase = 4
      if gain < gain_lowest
        let gain_lowest = gain
      end
      if margin < pm4_lowest
        let pm4_lowest = margin
      end
      if ugf < ugf_lowest
        let ugf_lowest = ugf
      end
    end
    if $phase = 1
      if margin < pm1_lowest
        let pm1_lowest = margin
      end
    end
    if $phase = 2
      if margin < pm2_lowest
        let pm2_lowest = margin
      end
    end
    destroy $op_plot
    destroy $voltage_plot
    destroy $curplot
  end
end

* FIGURES
if ok = 1
  let ugf_mhz = ugf_lowest / 1e6
  echo "gain_db = $&gain_lowest"
  echo "pm_deg = $&pm4_lowest"
  echo "pm_phi1_deg = $&pm1_lowest"
  echo "pm_phi2_deg = $&pm2_lowest"
  echo "ugf_mhz = $&ugf_mhz"
  let vos_abs = abs(vos)
  echo "vos_mv = $&vos"
  echo "vos_abs_mv = $&vos_abs"
  echo "idd_ua = $&idd"
else
  echo "operating point out of range or no unity crossing, no figures printed"
end
.endc

.end
