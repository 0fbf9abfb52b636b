Settling time with no signal set, which must stop with an error

Vflat flat 0 1
Rflat flat 0 1meg
.tran 0.1u 20u

.control
set num_threads=1
run
let settle_start = 1e-6
let settle_stop = 10e-6
let settle_final = 1
let settle_band = 0.02
.include $ROOT/benches/settle_time.ctl
echo "settle_time = $&settle_time"
.endc
.end
