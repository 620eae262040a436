* ACTION CHECK
* Needs starts (rising edges), lines (the wordline each cycle must raise: 0 to 15 RWL,
* 16 to 31 WWL, 32 none), checked_at and stored (times and the word that row 5 must hold
* then), held with held_from and held_to (the word that DOUT must keep), and every RWL,
* WWL, DOUT, SAE and row 5 storage node.
* A cycle counts once when its wordline stays below 0.8 VDD, another passes 0.2 VDD, or
* SAE passes 0.2 VDD outside a read. The window runs from the rising edge to 2 ns past the
* falling edge. Each stored bit on the wrong side of half VDD counts, as does each DOUT
* bit that leaves held.
* A let that names a missing vector fails and leaves the count short; that, or a run that
* stops before its last check, prints an error and no figures.
let supply = vecmax(v(vdd))
let half = 0.5*supply
let present = (length(v(xm.sae)) gt 0)
let j = 0
while j < 16
  let present = present + (length(v(xm.rwl$&j)) gt 0) + (length(v(xm.wwl$&j)) gt 0)
  let present = present + (length(v(dout$&j)) gt 0) + (length(v(xm.xarr.q_r5_c$&j)) gt 0)
  let j = j + 1
end
let action_missing = present ne 65
let last_time = time[length(time) - 1]
if (last_time lt held_to) | (last_time lt vecmax(checked_at))
  let action_missing = 1
end

* WORDLINES AND SAE
let line_errors = 0
let k = 0
while k < length(starts)
  let window = (time ge starts[k]) & (time lt starts[k] + 12n)
  let wanted = lines[k]
  let bad = 0
  let j = 0
  while j < 32
    if j < 16
      let peak = vecmax(v(xm.rwl$&j) * window)
    else
      let column = j - 16
      let peak = vecmax(v(xm.wwl$&column) * window)
    end
    if j eq wanted
      let bad = bad + (peak lt 0.8*supply)
    else
      let bad = bad + (peak gt 0.2*supply)
    end
    let j = j + 1
  end
  if wanted gt 15
    let bad = bad + (vecmax(v(xm.sae) * window) gt 0.2*supply)
  end
  let line_errors = line_errors + (bad gt 0)
  let k = k + 1
end

* STORED WORD
let stored_errors = 0
let k = 0
while k < length(checked_at)
  let word = stored[k]
  let at = checked_at[k]
  let b = 0
  while b < 16
    let want = floor(word/2^b) - 2*floor(word/2^(b+1))
    meas tran cell find v(xm.xarr.q_r5_c$&b) at=$&at
    let stored_errors = stored_errors + ((cell gt half) ne want)
    let b = b + 1
  end
  let k = k + 1
end

* DOUT HELD
let holding = (time ge held_from) & (time le held_to)
let held_errors = 0
let b = 0
while b < 16
  let want = floor(held/2^b) - 2*floor(held/2^(b+1))
  let held_errors = held_errors + (vecmax(((v(dout$&b) gt half) ne want) * holding) gt 0)
  let b = b + 1
end

let action_errors = line_errors + stored_errors + held_errors
if action_missing
  echo Error: the action check lacks a vector or the run stopped early, so it gives no figures
else
  print line_errors stored_errors held_errors action_errors
end
