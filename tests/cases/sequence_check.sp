Sequence check on drawn DRDY, P1 and PD waveforms with known errors

* P1 inside an instance, where the check probes it
.subckt harness DRIVE
RDRIVE DRIVE P1 1
RP1 P1 0 1meg
.ends

.param never = 1
.param d1 = 545.003u
.param d2 = 1045.003u
.param d3 = never
.param kill = never
.param extra = never
.param pdcase = 0

VDD vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
VRST rst_n 0 pwl(0 0 50u 0 50.002u {vdd})

* PD
* High from 700 us, in the second conversion, to 800.5 us, half a cycle after edge 75
VPD pd 0 pwl(0 0 700u 0 700.002u {vdd * pdcase} 800.5u {vdd * pdcase} 800.502u 0)

* DRDY
* One pulse of a cycle after edges 50 and 100 of the release, and one more that can be placed
VD1 d1 0 pulse(0 {vdd} {d1} 1n 1n 10u 10)
VD2 d2 0 pulse(0 {vdd} {d2} 1n 1n 10u 10)
VD3 d3 0 pulse(0 {vdd} {d3} 1n 1n 10u 10)
BDRDY drdy 0 v = min(v(d1) + v(d2) + v(d3), {vdd})

* P1
* Phase 1 of bits 1 to 10 in edges 13 to 49 of each conversion, one pulse that can be
* removed and one that can be added
VTRAIN train 0 pwl(0 0 175u 0 175.002u {vdd} 185u {vdd} 185.002u 0 215u 0 215.002u {vdd} 225u {vdd}
+ 225.002u 0 255u 0 255.002u {vdd} 265u {vdd} 265.002u 0 295u 0 295.002u {vdd} 305u {vdd} 305.002u 0
+ 335u 0 335.002u {vdd} 345u {vdd} 345.002u 0 375u 0 375.002u {vdd} 385u {vdd} 385.002u 0 415u 0
+ 415.002u {vdd} 425u {vdd} 425.002u 0 455u 0 455.002u {vdd} 465u {vdd} 465.002u 0 495u 0 495.002u {vdd}
+ 505u {vdd} 505.002u 0 535u 0 535.002u {vdd} 545u {vdd} 545.002u 0 675u 0) r=175u
VKILL kill 0 pulse(0 1 {kill} 1n 1n 20u 10)
VEXTRA extra 0 pulse(0 {vdd} {extra} 1n 1n 10u 10)

* P1 with power-down: ten bits, the first bit of the abandoned conversion, and ten bits
* from edge 13 after the fall of PD
VWAKE wake 0 pwl(0 0 175u 0 175.002u {vdd} 185u {vdd} 185.002u 0 215u 0 215.002u {vdd} 225u {vdd}
+ 225.002u 0 255u 0 255.002u {vdd} 265u {vdd} 265.002u 0 295u 0 295.002u {vdd} 305u {vdd}
+ 305.002u 0 335u 0 335.002u {vdd} 345u {vdd} 345.002u 0 375u 0 375.002u {vdd} 385u {vdd}
+ 385.002u 0 415u 0 415.002u {vdd} 425u {vdd} 425.002u 0 455u 0 455.002u {vdd} 465u {vdd}
+ 465.002u 0 495u 0 495.002u {vdd} 505u {vdd} 505.002u 0 535u 0 535.002u {vdd} 545u {vdd}
+ 545.002u 0 675u 0 675.002u {vdd} 685u {vdd} 685.002u 0 925u 0 925.002u {vdd} 935u {vdd}
+ 935.002u 0 965u 0 965.002u {vdd} 975u {vdd} 975.002u 0 1005u 0 1005.002u {vdd} 1015u {vdd}
+ 1015.002u 0 1045u 0 1045.002u {vdd} 1055u {vdd} 1055.002u 0 1085u 0 1085.002u {vdd} 1095u {vdd}
+ 1095.002u 0 1125u 0 1125.002u {vdd} 1135u {vdd} 1135.002u 0 1165u 0 1165.002u {vdd} 1175u {vdd}
+ 1175.002u 0 1205u 0 1205.002u {vdd} 1215u {vdd} 1215.002u 0 1245u 0 1245.002u {vdd} 1255u {vdd}
+ 1255.002u 0 1285u 0 1285.002u {vdd} 1295u {vdd} 1295.002u 0 1400u 0)
BP1 p1 0 v = min(v(train) * (1 - v(kill)) * (1 - {pdcase}) + v(wake) * {pdcase} + v(extra), {vdd})
Xadc p1 harness

.tran 0.5u 1400u

.control
save v(vdd) v(clk) v(rst_n) v(pd) v(drdy) v(xadc.p1)

* CASES
* Each case moves, drops or adds one DRDY or P1 pulse and states the errors that the check
* must count.
let failures = 0
let case = 1
while case le 12
  alterparam d1 = 545.003u
  alterparam d2 = 1045.003u
  alterparam d3 = 1
  alterparam kill = 1
  alterparam extra = 1
  alterparam pdcase = 0
  let expected = 0
  set name = clean
  if case eq 2
    set name = "DRDY after edge 49"
    alterparam d1 = 535.003u
    let expected = 2
  end
  if case eq 3
    set name = "DRDY 200 ns late"
    alterparam d1 = 545.2u
    let expected = 2
  end
  if case eq 4
    set name = "second DRDY missing"
    alterparam d2 = 1
    let expected = 1
  end
  if case eq 5
    set name = "no DRDY"
    alterparam d1 = 1
    alterparam d2 = 1
    let expected = 2
  end
  if case eq 6
    set name = "extra DRDY after edge 25"
    alterparam d3 = 300.003u
    let expected = 3
  end
  if case eq 7
    set name = "nine P1 rises"
    alterparam kill = 250u
    let expected = 1
  end
  if case eq 8
    set name = "eleven P1 rises"
    alterparam extra = 105u
    let expected = 1
  end
  if case eq 9
    set name = "power-down and wake"
    alterparam pdcase = 1
    alterparam d2 = 1295.003u
  end
  if case eq 10
    set name = "DRDY in power-down"
    alterparam pdcase = 1
    alterparam d2 = 1295.003u
    alterparam d3 = 750.003u
    let expected = 2
  end
  if case eq 11
    set name = "DRDY for the abandoned conversion"
    alterparam pdcase = 1
    alterparam d2 = 1295.003u
    alterparam d3 = 1045.003u
    let expected = 3
  end
  if case eq 12
    set name = "first DRDY after the wake one edge late"
    alterparam pdcase = 1
    alterparam d2 = 1305.003u
    let expected = 2
  end
  reset
  run
.include $ROOT/benches/sequence_check.ctl
  echo "case $name: $&sequence_errors sequence errors, $&expected expected"
  if sequence_errors ne expected
    let failures = failures + 1
  end
  let case = case + 1
end
echo "sequence_check_failures = $&failures"
.endc
.end
