* READ CHECK
* Needs the vectors reads (cycle numbers), addrs and datas (expected words), with the
* first rising clock edge at 5 ns and a 20 ns period. DOUT is sampled 0.5 ns before the
* falling edge. The gap is RBL - VREF at the SAE rise, signed so that positive is correct.
* The kicks are the largest moves of a read-1 RBL and of VREF, from SAE at 10% of VDD to
* 0.5 ns past the sense instant, taken from their levels at the 10% point.
* clk_dout_ns runs from CLK at the macro pin to the last DOUT bit settling, over the bits
* that change from the read before, and is split into bits that rise and bits that fall.
* dout_rise_ns and dout_fall_ns are the slowest 10 to 90% edges of those bits. Reads with
* no bit rising or none falling give none of the split figures.
* A let that names a missing vector fails and leaves the count short, and a measure
* that finds no edge leaves its time at 0, before the read; either prints an error and
* no figures.
let half = 0.5*vecmax(v(vdd))
let tenth = 0.1*vecmax(v(vdd))
let ninetieth = 0.9*vecmax(v(vdd))
let present = 0
let b = 0
while b < 16
  let present = present + (length(v(dout$&b)) gt 0) + (length(v(xm.rbl$&b)) gt 0)
  let b = b + 1
end
let present = present + (length(v(xm.vref)) gt 0) + (length(v(xm.sae)) gt 0) + (length(v(clk)) gt 0)
let missing = present ne 35
let errors = 0
let margin = 10
let access = 0
let clock_out = 0
let clock_rise = 0
let clock_fall = 0
let edge_rise = 0
let edge_fall = 0
let rises = 0
let falls = 0
let kick_rbl = 0
let kick_vref = 0
let r = 0
while r < length(reads)
  let rise = 20n*reads[r] + 5n
  let sample = rise + 9.5n
  let window = (time ge rise) & (time le sample)
  let late = (time ge sample - 1n) & (time le sample)
  let word = addrs[r]
  let data = datas[r]
  let tline = 0
  let tsense = 0
  let tkick = 0
  meas tran tline when v(xm.rwl$&word)=$&half rise=1 from=$&rise
  meas tran tsense when v(xm.sae)=$&half rise=1 from=$&rise
  meas tran tkick when v(xm.sae)=$&tenth rise=1 from=$&rise
  let clock_from = rise - 1n
  let tclock = 0
  meas tran tclock when v(clk)=$&half rise=1 from=$&clock_from
  * CLK must rise ahead of the wordline it starts, or the edge found is the wrong one.
  if (tline lt rise) | (tsense lt rise) | (tkick lt rise) | (tclock lt clock_from) | (tclock gt tline)
    let missing = 1
  end
  meas tran reference find v(xm.vref) at=$&tsense
  let kicked = (time ge tkick) & (time le tsense + 0.5n)
  meas tran vref_start find v(xm.vref) at=$&tkick
  let moved = (v(xm.vref) - vref_start) * kicked
  if vecmax(moved) gt abs(kick_vref)
    let kick_vref = vecmax(moved)
  end
  if -vecmin(moved) gt abs(kick_vref)
    let kick_vref = vecmin(moved)
  end
  let b = 0
  while b < 16
    let want = floor(data/2^b) - 2*floor(data/2^(b+1))
    let got = vecmax(v(dout$&b) * late) gt half
    let errors = errors + (got ne want)
    meas tran line find v(xm.rbl$&b) at=$&tsense
    let signed = (line - reference)*(2*want - 1)
    if want
      meas tran line_start find v(xm.rbl$&b) at=$&tkick
      let moved = (v(xm.rbl$&b) - line_start) * kicked
      if vecmax(moved) gt abs(kick_rbl)
        let kick_rbl = vecmax(moved)
      end
      if -vecmin(moved) gt abs(kick_rbl)
        let kick_rbl = vecmin(moved)
      end
    end
    if signed lt margin
      let margin = signed
    end
    let wrong = ((v(dout$&b) gt half) ne want) & window
    let settle = vecmax(time * wrong) - tline
    if settle gt access
      let access = settle
    end
    let settled = vecmax(time * wrong) - tclock
    if settled gt clock_out
      let clock_out = settled
    end

    * EDGES OF A BIT THAT CHANGES
    * Only a correct bit that starts beyond its far threshold is timed, so that both of its
    * crossings lie inside the read and no measure can fail.
    meas tran level_before find v(dout$&b) at=$&rise
    let from_low = want & (level_before lt tenth)
    let from_high = (want eq 0) & (level_before gt ninetieth)
    if (got eq want) & from_low
      meas tran t_low when v(dout$&b)=$&tenth rise=1 from=$&rise
      meas tran t_high when v(dout$&b)=$&ninetieth rise=1 from=$&rise
      let rises = rises + 1
      if settled gt clock_rise
        let clock_rise = settled
      end
      if t_high - t_low gt edge_rise
        let edge_rise = t_high - t_low
      end
    end
    if (got eq want) & from_high
      meas tran t_high when v(dout$&b)=$&ninetieth fall=1 from=$&rise
      meas tran t_low when v(dout$&b)=$&tenth fall=1 from=$&rise
      let falls = falls + 1
      if settled gt clock_fall
        let clock_fall = settled
      end
      if t_low - t_high gt edge_fall
        let edge_fall = t_low - t_high
      end
    end
    let b = b + 1
  end
  let r = r + 1
end
let margin_mv = 1000*margin
let access_ns = 1e9*access
let clk_dout_ns = 1e9*clock_out
let clk_dout_rise_ns = 1e9*clock_rise
let clk_dout_fall_ns = 1e9*clock_fall
let dout_rise_ns = 1e9*edge_rise
let dout_fall_ns = 1e9*edge_fall
let kick_rbl_mv = 1000*kick_rbl
let kick_vref_mv = 1000*kick_vref
if missing
  echo Error: the read check lacks a vector or an edge, so it gives no figures
else
  print errors margin_mv access_ns clk_dout_ns
  print kick_rbl_mv kick_vref_mv
  if (rises gt 0) & (falls gt 0)
    print clk_dout_rise_ns clk_dout_fall_ns dout_rise_ns dout_fall_ns
  else
    echo Note: no DOUT bit rises or none falls in these reads, so the rise and fall figures are left out
  end
end
