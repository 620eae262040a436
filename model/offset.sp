limnand model, comparator trip point by bisection at two common modes

.include "model.inc"
.param vcm_ratio=0.5
.include "../benches/offset_rig.inc"
.csparam supply_level={vdd}
.csparam span={span_mv/1000}
.csparam steps={steps}
.csparam history={history}
.csparam use050={use_050}
.csparam use075={use_075}
.csparam centre050={centre_050_mv/1000}
.csparam centre075={centre_075_mv/1000}

.control
set noaskquit
set stopped = 0
save v(q)

* BISECTION
* At each common mode in use, INP - INM is bisected within span of the centre after a
* read-0, and after a read-1 when history is asked for. The sources and the reference
* decap split are altered in place, so the mismatch draw of the run is kept. A search
* that ends at the edge of its range found no trip point and prints edge = 1.
foreach tag 050 075
  let ratio = $tag / 100
  let used = use$tag
  let centre = centre$tag
  let level_ref = ratio * supply_level
  let upper = (1 - ratio) * 1e-12
  let lower = ratio * 1e-12
  set level_ref = "$&level_ref"
  set centre = "$&centre"
  foreach after 0 1
    if (used > 0) & (($after = 0) | (history > 0))
      alter vinm dc = $level_ref
      alter crefh = $&upper
      alter crefl = $&lower
      let preset = 0.3 * $after - 0.15
      alter @vpreset[pwl] = [ 0 $&preset 2.4n $&preset 2.5n 0 ]
      let low = $centre - span
      let high = $centre + span
      set low = "$&low"
      set high = "$&high"
      let step = 0
      while step lt steps
        let middle = ($low + $high) / 2
        let level = $level_ref + middle
        alter vinp dc = $&level
        tran 50p 13n 0 35p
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
      let found = 1000 * ($low + $high) / 2
      let edge = abs(found - 1000 * $centre) gt 1000 * (span - span / 2 ^ (steps - 1))
      if $after = 0
        echo trip$tag = $&found
        echo edge$tag = $&edge
      else
        echo after_one$tag = $&found
      end
    end
  end
end

if $stopped = 1
  echo Error: a transient run stopped before its end
end
.endc

.end
