* DECISION CHECK
* Needs the vectors reads, addrs and datas of the read check, with the first rising clock
* edge at 5 ns and a 20 ns period. A comparator has decided when its winning drive node
* (drive_p for a 1, drive_m for a 0) rises through half VDD. The slack of a read is from
* the last such decision to SAEB falling through half VDD, taken apart for the bits that
* read 1 and those that read 0. A winner that rises only because SAEB fell gives a
* negative slack, and a winner that rises before SAE gives no figures.
let half = 0.5*vecmax(v(vdd))
let present = (length(v(xm.sae)) gt 0) + (length(v(xm.saeb)) gt 0)
let b = 0
while b < 16
  set bit = "$&b"
  let present = present + (length(v(xm.xsa{$bit}.drive_p)) gt 0) + (length(v(xm.xsa{$bit}.drive_m)) gt 0)
  let b = b + 1
end
let missing = present ne 34
let slack_one = 1
let slack_zero = 1
let r = 0
while r < length(reads)
  let rise = 20n*reads[r] + 5n
  let data = datas[r]
  let tsense = 0
  let tend = 0
  meas tran tsense when v(xm.sae)=$&half rise=1 from=$&rise
  meas tran tend when v(xm.saeb)=$&half fall=1 from=$&tsense
  if (tsense lt rise) | (tend lt tsense)
    let missing = 1
  end
  let last_one = 0
  let last_zero = 0
  let b = 0
  while b < 16
    let want = floor(data/2^b) - 2*floor(data/2^(b+1))
    let tdecide = 0
    set bit = "$&b"
    if want
      meas tran tdecide when v(xm.xsa{$bit}.drive_p)=$&half rise=1 from=$&rise
    else
      meas tran tdecide when v(xm.xsa{$bit}.drive_m)=$&half rise=1 from=$&rise
    end
    if tdecide lt tsense
      let missing = 1
    end
    if want & (tdecide gt last_one)
      let last_one = tdecide
    end
    if (want eq 0) & (tdecide gt last_zero)
      let last_zero = tdecide
    end
    let b = b + 1
  end
  if (last_one gt 0) & (tend - last_one lt slack_one)
    let slack_one = tend - last_one
  end
  if (last_zero gt 0) & (tend - last_zero lt slack_zero)
    let slack_zero = tend - last_zero
  end
  let r = r + 1
end
if (slack_one eq 1) | (slack_zero eq 1)
  let missing = 1
end
let slack_one_ps = 1e12*slack_one
let slack_zero_ps = 1e12*slack_zero
let decision_slack_ps = slack_one_ps
if slack_zero lt slack_one
  let decision_slack_ps = slack_zero_ps
end
if missing
  echo Error: the decision check lacks a vector, an edge or a read of each value, so it gives no figures
else
  print decision_slack_ps slack_one_ps slack_zero_ps
end
