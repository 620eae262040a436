limnand model, common-mode limit of the comparator

.include "model.inc"
.param vcm_ratio=0.5
.include "../benches/offset_rig.inc"
.csparam supply_level={vdd}
.csparam steps={steps}
.csparam difference={difference_mv/1000}
.csparam dead_start={dead}
.csparam working_start={working}

.control
set noaskquit
set stopped = 0
save v(q)

* COMMON-MODE SEARCH
* Bisects the common mode between a level where the comparator found no trip point
* (dead) and one where it did (working). A level works when a read-0 and a read-1
* difference either side of the reference are both resolved.
set dead = "$&dead_start"
set working = "$&working_start"
let step = 0
while step lt steps
  let ratio = ($dead + $working) / 2
  let level_ref = ratio * supply_level
  let upper = (1 - ratio) * 1e-12
  let lower = ratio * 1e-12
  alter vinm dc = $&level_ref
  alter crefh = $&upper
  alter crefl = $&lower
  let level = level_ref + difference
  alter vinp dc = $&level
  tran 50p 13n 0 35p
  if time[length(time) - 1] lt 12.9n
    set stopped = 1
  end
  let first = v(q)[length(v(q)) - 1]
  set first = "$&first"
  destroy all
  let level = level_ref - difference
  alter vinp dc = $&level
  tran 50p 13n 0 35p
  if time[length(time) - 1] lt 12.9n
    set stopped = 1
  end
  let second = v(q)[length(v(q)) - 1]
  set second = "$&second"
  destroy all
  if ($first gt supply_level / 2) & ($second lt supply_level / 2)
    set working = "$&ratio"
  else
    set dead = "$&ratio"
  end
  let step = step + 1
end
echo boundary_ratio = $working
if $stopped = 1
  echo Error: a transient run stopped before its end
end
.endc

.end
