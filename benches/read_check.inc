* READ CHECK
* Needs the vectors reads (cycle numbers), addrs and datas (expected words), with the
* first rising clock edge at 5 ns and a 20 ns period. DOUT is sampled 0.5 ns before the
* falling edge. The gap is RBL - VREF at the SAE rise, signed so that positive is correct.
let half = 0.5*vecmax(v(vdd))
let errors = 0
let margin = 10
let access = 0
let r = 0
while r < length(reads)
  let rise = 20n*reads[r] + 5n
  let sample = rise + 9.5n
  let window = (time ge rise) & (time le sample)
  let late = (time ge sample - 1n) & (time le sample)
  let word = addrs[r]
  let data = datas[r]
  meas tran tline when v(xm.rwl$&word)=$&half rise=1 from=$&rise
  meas tran tsense when v(xm.sae)=$&half rise=1 from=$&rise
  meas tran reference find v(xm.vref) at=$&tsense
  let b = 0
  while b < 16
    let want = floor(data/2^b) - 2*floor(data/2^(b+1))
    let got = vecmax(v(dout$&b) * late) gt half
    let errors = errors + (got ne want)
    meas tran line find v(xm.rbl$&b) at=$&tsense
    let signed = (line - reference)*(2*want - 1)
    if signed lt margin
      let margin = signed
    end
    let wrong = ((v(dout$&b) gt half) ne want) & window
    let settle = vecmax(time * wrong) - tline
    if settle gt access
      let access = settle
    end
    let b = b + 1
  end
  let r = r + 1
end
let margin_mv = 1000*margin
let access_ns = 1e9*access
print errors margin_mv access_ns
