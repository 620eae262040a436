limnand comparator offset by bisection

.param vcm_ratio=0.5
.csparam vref_level={vcm_ratio*vdd}
.csparam supply_level={vdd}

.include offset_rig.inc

.save v(q)

.control
set noaskquit

* BISECTION
* Each step is a short run of two SAE cycles, with the INP source altered in
* place so that the mismatch draw of the run is kept. Q is read after the
* second cycle's SAE has fallen, so the decision must also have been held.
* Passes 1 and 2 follow a read-0 and must agree, pass 3 follows a read-1.
set stopped = 0
let failed = 0
let pass = 1
while pass le 3
  if pass = 3
    alter @vpreset[pwl] = [ 0 0.15 2.4n 0.15 2.5n 0 ]
  end
  set low = -0.128
  set high = 0.128
  let step = 0
  while step lt 9
    let middle = ($low + $high) / 2
    let level = vref_level + middle
    alter vinp dc = $&level
    * A 35 ps largest step: at the default of 50 ps (the print step) gear and
    * KLU stopped some runs at the SAE input buffer's edge (time step too small).
    tran 50p 13n 0 35p

    * A run that stops early (time step too small) leaves Q at an earlier
    * instant, so the step is void.
    if time[length(time) - 1] lt 12.9n
      set stopped = 1
    end

    let decision = v(q)[length(v(q)) - 1]
    if decision gt supply_level / 2
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    destroy all
    let step = step + 1
  end

  * A search that never turned is no measurement (a dead or missing output,
  * or an offset outside the range), so it prints no figures.
  let found = 1000 * ($low + $high) / 2
  if abs(found) gt 127.5
    echo Error: the search of pass $&pass reached the end of its range
    let failed = 1
  end
  if pass = 1
    set first_mv = "$&found"
  end
  if pass = 2
    set second_mv = "$&found"
  end
  if pass = 3
    set after_one_mv = "$&found"
  end
  let pass = pass + 1
end

* RESULTS
if $stopped = 1
  echo Error: a transient run stopped before its end
  let failed = 1
end
if failed = 0
  let offset_mv = $first_mv
  let repeat_mv = abs($second_mv - $first_mv)
  let offset_after_one_mv = $after_one_mv
  let history_mv = $after_one_mv - $first_mv
  print offset_mv
  print repeat_mv
  print offset_after_one_mv
  print history_mv
else
  echo Error: no offset was measured
end
.endc

.end
