* SLEEP CHECK
* Needs held (the word that DOUT must keep from held_from to held_to), asleep_from and
* asleep_to (no wordline and no SAE may rise between them) and wake_time (SLEEP falling).
* asleep_errors counts the DOUT bits that leave held, the wordlines that rise and an SAE
* that rises. vref_gap_mv is VDD - VREF 1 ns before the wake-up; a run that does not reach
* VDD there did not start its wake-up from sleep and gives no figures, as does a missing
* vector or a run that stops before held_to.
let half = 0.5*vecmax(v(vdd))
let present = 0
let b = 0
while b < 16
  let present = present + (length(v(dout$&b)) gt 0) + (length(v(xm.rwl$&b)) gt 0)
  let present = present + (length(v(xm.wwl$&b)) gt 0)
  let b = b + 1
end
let present = present + (length(v(xm.sae)) gt 0) + (length(v(xm.vref)) gt 0)
let sleep_missing = present ne 50
if time[length(time) - 1] lt held_to
  let sleep_missing = 1
end

let asleep = (time ge asleep_from) & (time le asleep_to)
let holding = (time ge held_from) & (time le held_to)
let asleep_errors = 0
let b = 0
while b < 16
  let want = floor(held/2^b) - 2*floor(held/2^(b+1))
  let asleep_errors = asleep_errors + (vecmax(((v(dout$&b) gt half) ne want) * holding) gt 0)
  let asleep_errors = asleep_errors + (vecmax(v(xm.rwl$&b) * asleep) gt half)
  let asleep_errors = asleep_errors + (vecmax(v(xm.wwl$&b) * asleep) gt half)
  let b = b + 1
end
let asleep_errors = asleep_errors + (vecmax(v(xm.sae) * asleep) gt half)

let gap_time = wake_time - 1n
meas tran vref_at_wake find v(xm.vref) at=$&gap_time
let vref_gap_mv = 1000*(vecmax(v(vdd)) - vref_at_wake)
if sleep_missing
  echo Error: the sleep check lacks a vector or the run stopped early, so it gives no figures
else
  if vref_gap_mv gt 10
    echo Error: VREF was $&vref_gap_mv mV below VDD at the wake-up, so the run gives no figures
  else
    print asleep_errors vref_gap_mv
  end
end
