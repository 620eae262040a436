Limnand decoder and control, every address read and written

.param tr=100p
.param period=20n
.param cycles=32

* SUPPLY
VDD vdd 0 {vdd}

* STIMULUS
* Cycle k writes word k/2 on even k and reads it on odd k, with REN held high so every
* write is also the REN-with-WEN case. Inputs move 1 ns after each rising edge, while CLK
* is still high.
VCK ck_s 0 pulse(0 {vdd} 5n {tr} {tr} {period/2-tr} {period})
VREN ren_s 0 {vdd}
VWEN wen_s 0 pulse({vdd} 0 6n {tr} {tr} {period-tr} {2*period})
VA0 a0_s 0 pulse(0 {vdd} {2*period-14n} {tr} {tr} {2*period-tr} {4*period})
VA1 a1_s 0 pulse(0 {vdd} {4*period-14n} {tr} {tr} {4*period-tr} {8*period})
VA2 a2_s 0 pulse(0 {vdd} {8*period-14n} {tr} {tr} {8*period-tr} {16*period})
VA3 a3_s 0 pulse(0 {vdd} {16*period-14n} {tr} {tr} {16*period-tr} {32*period})

XBCK clk ck_s vdd 0 sg13g2_buf_2
XBREN ren ren_s vdd 0 sg13g2_buf_2
XBWEN wen wen_s vdd 0 sg13g2_buf_2
XBA0 addr0 a0_s vdd 0 sg13g2_buf_2
XBA1 addr1 a1_s vdd 0 sg13g2_buf_2
XBA2 addr2 a2_s vdd 0 sg13g2_buf_2
XBA3 addr3 a3_s vdd 0 sg13g2_buf_2
XLO din vdd 0 sg13g2_tielo

* DEVICE UNDER TEST
XCTL clk ren wen addr0 addr1 addr2 addr3 din din din din din din din din din din din din din din din din
+ a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 re we wde pre_n sae saeb vdd 0
+ limnand_control
XDEC a0 a1 a2 a3 re we rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14
+ rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0
+ limnand_decoder

* WORDLINE LOADS
* Gate and wire estimate of one array row, as the replica in control assumes.
CR0 rwl0 0 20f
CR1 rwl1 0 20f
CR2 rwl2 0 20f
CR3 rwl3 0 20f
CR4 rwl4 0 20f
CR5 rwl5 0 20f
CR6 rwl6 0 20f
CR7 rwl7 0 20f
CR8 rwl8 0 20f
CR9 rwl9 0 20f
CR10 rwl10 0 20f
CR11 rwl11 0 20f
CR12 rwl12 0 20f
CR13 rwl13 0 20f
CR14 rwl14 0 20f
CR15 rwl15 0 20f
CW0 wwl0 0 20f
CW1 wwl1 0 20f
CW2 wwl2 0 20f
CW3 wwl3 0 20f
CW4 wwl4 0 20f
CW5 wwl5 0 20f
CW6 wwl6 0 20f
CW7 wwl7 0 20f
CW8 wwl8 0 20f
CW9 wwl9 0 20f
CW10 wwl10 0 20f
CW11 wwl11 0 20f
CW12 wwl12 0 20f
CW13 wwl13 0 20f
CW14 wwl14 0 20f
CW15 wwl15 0 20f

* SELECTION CHECK
* A cycle fails when its addressed wordline stays below 0.8 VDD or any other wordline
* passes 0.2 VDD. The window runs from the rising edge to 2 ns past the falling edge.
* release_ns is the least time from the addressed wordline falling below 0.1 VDD to the
* latches opening or, in a write, the drivers releasing. Its wordline is watched until
* just before the next rising edge, so a late fall cannot hide past the window.
.control
save rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd wde xctl.gate
tran 50p 650n
let supply = vecmax(v(vdd))
let half = 0.5*supply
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
  if writing
    let low = vecmax(time * (v(wwl$&word) gt 0.1*supply) * cycle)
    meas tran tdrive when v(wde)=$&half fall=1 from=$&fall
  else
    let low = vecmax(time * (v(rwl$&word) gt 0.1*supply) * cycle)
    let tdrive = 1
  end
  meas tran topen when v(xctl.gate)=$&half rise=1 from=$&fall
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
print errors release_ns
.endc

.end
