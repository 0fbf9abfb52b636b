* SETTLING TIME
* Included in the .control section of a deck after its run. The deck sets settle_signal,
* settle_start, settle_stop, settle_final and settle_band, and gets settle_time: the time
* from settle_start to the last time point before settle_stop at which the signal lies
* more than settle_band from settle_final. A signal still outside at settle_stop gets the
* whole window.
let settle_window = (time ge settle_start) * (time le settle_stop)
let settle_outside = abs(settle_signal - settle_final) gt settle_band
let settle_last = vecmax(time * settle_window * settle_outside)
let settle_time = settle_last - settle_start
if settle_time lt 0
  let settle_time = 0
end
