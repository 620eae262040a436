limnand reference DAC transfer over all 32 codes

.param code_time=120n
.csparam code_period={code_time}
.csparam supply_level={vdd}
.csparam stop_time={32*code_time+10n}

* SUPPLIES
* The DAC has a rail of its own so that its static current can be read alone.
VDD vdd 0 {vdd}
VDAC vdd_dac 0 {vdd}

* CODE INPUTS
* Bit k toggles every 2^k code periods, so the code counts up from 0 to 31.
VCODE0 code0_src 0 PULSE(0 {vdd} {1*code_time-50p} 100p 100p {1*code_time-100p} {2*code_time})
VCODE1 code1_src 0 PULSE(0 {vdd} {2*code_time-50p} 100p 100p {2*code_time-100p} {4*code_time})
VCODE2 code2_src 0 PULSE(0 {vdd} {4*code_time-50p} 100p 100p {4*code_time-100p} {8*code_time})
VCODE3 code3_src 0 PULSE(0 {vdd} {8*code_time-50p} 100p 100p {8*code_time-100p} {16*code_time})
VCODE4 code4_src 0 PULSE(0 {vdd} {16*code_time-50p} 100p 100p {16*code_time-100p} {32*code_time})
XCODEBUF0 code0 code0_src vdd 0 sg13g2_buf_2
XCODEBUF1 code1 code1_src vdd 0 sg13g2_buf_2
XCODEBUF2 code2 code2_src vdd 0 sg13g2_buf_2
XCODEBUF3 code3 code3_src vdd 0 sg13g2_buf_2
XCODEBUF4 code4 code4_src vdd 0 sg13g2_buf_2

* DAC
XDAC code0 code1 code2 code3 code4 vdd vref vdd_dac 0 limnand_dac

* VREF LOAD
* Sixteen comparators held in reset with their bitline inputs precharged, and
* 60 um of Metal2 route.
VSAE sae_src 0 0
VSAEB saeb_src 0 {vdd}
XSAEBUF sae sae_src vdd 0 sg13g2_buf_2
XSAEBBUF saeb saeb_src vdd 0 sg13g2_buf_2
CROUTE vref 0 5.6f
* The sense timer's replica input, in reset with the comparators.
XTIMER sae_src vref sae_timer saeb_timer vdd 0 limnand_sense_timer
XCMP0 vdd vref sae saeb q0 qb0 vdd 0 limnand_comparator
XCMP1 vdd vref sae saeb q1 qb1 vdd 0 limnand_comparator
XCMP2 vdd vref sae saeb q2 qb2 vdd 0 limnand_comparator
XCMP3 vdd vref sae saeb q3 qb3 vdd 0 limnand_comparator
XCMP4 vdd vref sae saeb q4 qb4 vdd 0 limnand_comparator
XCMP5 vdd vref sae saeb q5 qb5 vdd 0 limnand_comparator
XCMP6 vdd vref sae saeb q6 qb6 vdd 0 limnand_comparator
XCMP7 vdd vref sae saeb q7 qb7 vdd 0 limnand_comparator
XCMP8 vdd vref sae saeb q8 qb8 vdd 0 limnand_comparator
XCMP9 vdd vref sae saeb q9 qb9 vdd 0 limnand_comparator
XCMP10 vdd vref sae saeb q10 qb10 vdd 0 limnand_comparator
XCMP11 vdd vref sae saeb q11 qb11 vdd 0 limnand_comparator
XCMP12 vdd vref sae saeb q12 qb12 vdd 0 limnand_comparator
XCMP13 vdd vref sae saeb q13 qb13 vdd 0 limnand_comparator
XCMP14 vdd vref sae saeb q14 qb14 vdd 0 limnand_comparator
XCMP15 vdd vref sae saeb q15 qb15 vdd 0 limnand_comparator

.save v(vref) i(vdac)

.control
tran 0.5n $&stop_time

* VREF AT THE END OF EVERY CODE
let vref_code = vector(32)
let code = 0
while code < 32
  let sample_time = (code + 1) * code_period - 2n
  meas tran vref_sample find v(vref) at=$&sample_time
  let vref_code[code] = vref_sample
  echo transfer code $&code vref $&vref_sample
  let code = code + 1
end

* STEPS OVER THE USABLE RANGE
* Start below zero so that a transfer with no usable pair fails the row.
let usable_level = supply_level - 0.12
let step_max = -1
let step_min = 1
let code = 0
while code < 31
  let upper = vref_code[code]
  let lower = vref_code[code + 1]
  if upper <= usable_level
    if lower <= usable_level
      let step = upper - lower
      if step > step_max
        let step_max = step
      end
      if step < step_min
        let step_min = step
      end
    end
  end
  let code = code + 1
end

* STATIC CURRENT AT CODE 16
let current_start = 16.5 * code_period
let current_stop = 17 * code_period - 2n
meas tran idac_avg avg i(vdac) from=$&current_start to=$&current_stop

let top_gap_mv = 1000 * (supply_level - vref_code[0])
let step_max_mv = 1000 * step_max
let step_min_mv = 1000 * step_min
let bottom_ratio = vref_code[31] / supply_level
let vref0_mv = 1000 * vref_code[0]
let vref31_mv = 1000 * vref_code[31]
let idac_ua = -1e6 * idac_avg
print top_gap_mv step_max_mv step_min_mv bottom_ratio vref0_mv vref31_mv idac_ua
.endc

.end
