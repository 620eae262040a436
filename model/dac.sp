limnand model, DAC transfer over all 32 codes

.include "model.inc"
.csparam supply_level={vdd}

* SUPPLY
VDD vdd 0 {vdd}

* CODE INPUTS AND DAC
VCODE0 code0_s 0 0
VCODE1 code1_s 0 0
VCODE2 code2_s 0 0
VCODE3 code3_s 0 0
VCODE4 code4_s 0 0
XCODEBUF0 code0 code0_s vdd 0 sg13g2_buf_2
XCODEBUF1 code1 code1_s vdd 0 sg13g2_buf_2
XCODEBUF2 code2 code2_s vdd 0 sg13g2_buf_2
XCODEBUF3 code3 code3_s vdd 0 sg13g2_buf_2
XCODEBUF4 code4 code4_s vdd 0 sg13g2_buf_2
XDAC code0 code1 code2 code3 code4 vdd vref vdd 0 limnand_dac
CWVREF vref 0 6f

* VREF LOAD
* Sixteen comparators in reset with their bitlines precharged.
VSAE sae_s 0 0
XSAEBUF sae sae_s vdd 0 sg13g2_buf_2
XSAEBBUF saeb vdd vdd 0 sg13g2_buf_2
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

.control
* The transfer is each code's operating point, the level that the transient DAC bench
* reads once VREF has settled.
let code = 0
while code < 32
  let bit = 0
  while bit < 5
    let level = supply_level * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    set name = "$&bit"
    alter vcode$name dc = $&level
    let bit = bit + 1
  end
  op
  let level_now = v(vref)
  echo vref_code$&code = $&level_now
  destroy all
  let code = code + 1
end
.endc

.end
