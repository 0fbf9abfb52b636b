Lodecyc conversions of 0.6, 0.9 and 1.2 V on transistors, controller cosimulated
.include $ROOT/lodecyc.spice
.include $ROOT/rtl/ctrl_cosim.spice

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREFP refp_src 0 {vrefp}
VREFN refn_src 0 {vrefn}
VCM cm_src 0 {vcm}
RREFP refp_src refp 100
RREFN refn_src refn 100
RCM cm_src cm 100

* CLOCK AND RESET
* 100 kHz, reset ends at 50 us and each conversion ends 500 us after the one before, at 545 us first
VCLK clk_src 0 pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
RCLK clk_src clk 200
VRST rst_src 0 pwl(0 0 50u 0 50.002u {vdd})
RRST rst_src rst_n 200

* INPUT
* Each level is held through the track cycles of its own conversion only.
VIN in_src 0 pwl(0 0.6 300u 0.6 300.1u 0.9 800u 0.9 800.1u 1.2)
RIN in_src in 1k

* CONVERTER
Xadc vdd 0 in refp refn cm clk rst_n c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 drdy lodecyc

* OUTPUT LOADS
CL9 c9 0 10f
CL8 c8 0 10f
CL7 c7 0 10f
CL6 c6 0 10f
CL5 c5 0 10f
CL4 c4 0 10f
CL3 c3 0 10f
CL2 c2 0 10f
CL1 c1 0 10f
CL0 c0 0 10f
CLD drdy 0 10f

* TIME STEP
* Breakpoints every 4 ns for 250 ns after each CLK falling edge keep the step short through
* the strobe. With longer steps ngspice can throw a regenerated StrongARM latch into its
* other state long after it has decided, which a run with a 1 ns step does not show.
VSTEP step 0 pwl(0 0 9.99u 0 10u 0 10.004u 1m 10.008u 0 10.012u 1m 10.016u 0 10.020u 1m 10.024u
+ 0 10.028u 1m 10.032u 0 10.036u 1m 10.040u 0 10.044u 1m 10.048u 0 10.052u 1m 10.056u 0 10.060u
+ 1m 10.064u 0 10.068u 1m 10.072u 0 10.076u 1m 10.080u 0 10.084u 1m 10.088u 0 10.092u 1m 10.096u
+ 0 10.100u 1m 10.104u 0 10.108u 1m 10.112u 0 10.116u 1m 10.120u 0 10.124u 1m 10.128u 0 10.132u
+ 1m 10.136u 0 10.140u 1m 10.144u 0 10.148u 1m 10.152u 0 10.156u 1m 10.160u 0 10.164u 1m 10.168u
+ 0 10.172u 1m 10.176u 0 10.180u 1m 10.184u 0 10.188u 1m 10.192u 0 10.196u 1m 10.200u 0 10.204u
+ 1m 10.208u 0 10.212u 1m 10.216u 0 10.220u 1m 10.224u 0 10.228u 1m 10.232u 0 10.236u 1m 10.240u
+ 0 10.244u 1m 10.248u 0 20u 0) r=10u
RSTEP step 0 1k

.options klu
.tran 0.5u 1550u

.control
save v(vdd) v(drdy) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(xadc.out)
run

* READ CODES
* Each code is read 3 us after the edge that ends its conversion.
let codes = vector(3)
let index = 0
foreach moment 548e-6 1048e-6 1548e-6
  meas tran supply find v(vdd) at=$moment
  let value = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    meas tran level find v(c$bit) at=$moment
    if level > supply / 2
      let value = value + weight
    end
    let weight = weight * 2
  end
  let codes[index] = value
  let index = index + 1
end

let code_0v6 = codes[0]
let code_0v9 = codes[1]
let code_1v2 = codes[2]
let span_lsb = code_1v2 - code_0v6
let offset_lsb = code_0v9 - 512
let error_low = abs(code_0v6 - (code_0v9 - 384))
let error_high = abs(code_1v2 - (code_0v9 + 384))
let code_error_lsb = error_low
if error_high > error_low
  let code_error_lsb = error_high
end
echo "code_0v6 = $&code_0v6"
echo "code_0v9 = $&code_0v9"
echo "code_1v2 = $&code_1v2"
echo "span_lsb = $&span_lsb"
echo "offset_lsb = $&offset_lsb"
echo "code_error_lsb = $&code_error_lsb"
.endc
.end
