* SELECTION CHECK
* Needs every RWL and WWL, wde, xctl.gate and vdd, with the first rising clock edge at 5 ns
* and a 20 ns period. Cycle k writes word k/2 on even k and reads it on odd k.
* A cycle fails when its addressed wordline stays below 0.8 VDD or any other wordline
* passes 0.2 VDD. The window runs from the rising edge to 2 ns past the falling edge.
* release_ns is the least time from the addressed wordline falling below 0.1 VDD to the
* latches opening or, in a write, the drivers releasing. Its wordline is watched until
* just before the next rising edge, so a late fall cannot hide past the window.
* A let that names a missing vector fails and leaves the count short, and a measure that
* finds no edge leaves its time at 0; either prints an error and no figures.
let supply = vecmax(v(vdd))
let half = 0.5*supply
let present = (length(v(wde)) gt 0) + (length(v(xctl.gate)) gt 0)
let j = 0
while j < 16
  let present = present + (length(v(rwl$&j)) gt 0) + (length(v(wwl$&j)) gt 0)
  let j = j + 1
end
let missing = present ne 34
let errors = 0
let release = 1
let k = 0
while k < 32
  let start = 20n*k + 5n
  let window = (time ge start) & (time lt start + 12n)
  let word = floor(k/2)
  let writing = (k - 2*word) eq 0
  let bad = 0
  let j = 0
  while j < 16
    let rpeak = vecmax(v(rwl$&j) * window)
    let wpeak = vecmax(v(wwl$&j) * window)
    let chosen = j eq word
    let rwant = chosen & (1 - writing)
    let wwant = chosen & writing
    let bad = bad + (rwant & (rpeak lt 0.8*supply)) + ((1 - rwant) & (rpeak gt 0.2*supply))
    let bad = bad + (wwant & (wpeak lt 0.8*supply)) + ((1 - wwant) & (wpeak gt 0.2*supply))
    let j = j + 1
  end
  let errors = errors + (bad gt 0)
  let fall = start + 10n
  let cycle = (time ge start) & (time lt start + 19n)
  let topen = 0
  if writing
    let low = vecmax(time * (v(wwl$&word) gt 0.1*supply) * cycle)
    let tdrive = 0
    meas tran tdrive when v(wde)=$&half fall=1 from=$&fall
  else
    let low = vecmax(time * (v(rwl$&word) gt 0.1*supply) * cycle)
    let tdrive = 1
  end
  meas tran topen when v(xctl.gate)=$&half rise=1 from=$&fall
  if (topen lt fall) | (tdrive lt fall)
    let missing = 1
  end
  let first = topen
  if tdrive lt first
    let first = tdrive
  end
  let gap = first - low
  if gap lt release
    let release = gap
  end
  let k = k + 1
end
let release_ns = 1e9*release
if missing
  echo Error: the selection check lacks a vector or an edge, so it gives no figures
else
  print errors release_ns
end
