Settling time on drawn waveforms with known answers

* WAVEFORMS
* Each starts at 10 us. rise and fall approach 1 with a time constant of 5 us from either
* side, so they enter the 2 % band after 5 us times ln 50 (19.56 us). kick enters the band at
* 24.7 us, leaves it from 32.1 to 35.1 us and stays from there (25 us). late leaves the band at
* 50 us and is still outside at the end of the window (50 us).
Brise rise 0 v = (time < 10u) ? 0 : 1 - exp(-(time - 10u) / 5u)
Bfall fall 0 v = (time < 10u) ? 2 : 1 + exp(-(time - 10u) / 5u)
Vkick kick 0 pwl(0 0 10u 0 25u 1 32u 1 32.1u 1.1 35u 1.1 35.1u 1 100u 1)
Vlate late 0 pwl(0 1 50u 1 50.1u 0 100u 0)
Rrise rise 0 1meg
Rfall fall 0 1meg
Rkick kick 0 1meg
Rlate late 0 1meg

.tran 0.01u 100u

.control
set num_threads=1
run
let settle_start = 10e-6
let settle_stop = 60e-6
let settle_final = 1
let settle_band = 0.02

* CASES
* Each case names its signal and the settling time that the include must give, within 0.1 us.
let failures = 0
let expected = vector(4)
let expected[0] = 19.56e-6
let expected[1] = 19.56e-6
let expected[2] = 25e-6
let expected[3] = 50e-6
let case = 0
foreach signal rise fall kick late
  let settle_signal = v($signal)
.include $ROOT/benches/settle_time.ctl
  let error = abs(settle_time - expected[case])
  let settle_us = settle_time * 1e6
  echo "case $signal: $&settle_us us"
  if error gt 0.1e-6
    let failures = failures + 1
  end
  let case = case + 1
end
echo "settle_time_failures = $&failures"
.endc
.end
