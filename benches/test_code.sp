limnand test-mode code steps through the trim mux

.include trim_code.inc
.param hold_time=500n
.csparam hold={hold_time}
.csparam supply_level={vdd}

* SUPPLY
VDD vdd 0 {vdd}

* CODE INPUTS
* TRIM holds the fixed code. TEST rises at 1 hold_time with BIST_CODE at 0, BIST_CODE
* goes to 31 and back to 0, and TEST falls at 4 hold_time, so VREF steps from the
* fixed code to 0, 0 to 31, 31 to 0 and 0 back to the fixed code.
.param trim_bit0={floor(trim_code/1) - 2*floor(trim_code/2)}
.param trim_bit1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3={floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_bit4={floor(trim_code/16) - 2*floor(trim_code/32)}
VT0 t0_s 0 {vdd*trim_bit0}
VT1 t1_s 0 {vdd*trim_bit1}
VT2 t2_s 0 {vdd*trim_bit2}
VT3 t3_s 0 {vdd*trim_bit3}
VT4 t4_s 0 {vdd*trim_bit4}
XBT0 trim0 t0_s vdd 0 sg13g2_buf_1
XBT1 trim1 t1_s vdd 0 sg13g2_buf_1
XBT2 trim2 t2_s vdd 0 sg13g2_buf_1
XBT3 trim3 t3_s vdd 0 sg13g2_buf_1
XBT4 trim4 t4_s vdd 0 sg13g2_buf_1
VTEST test_s 0 PWL(0 0 {hold_time} 0 {hold_time+100p} {vdd} {4*hold_time} {vdd} {4*hold_time+100p} 0)
VCODE code_s 0 PWL(0 0 {2*hold_time} 0 {2*hold_time+100p} {vdd} {3*hold_time} {vdd} {3*hold_time+100p} 0)
XBTEST test test_s vdd 0 sg13g2_buf_1
XBCODE0 code0 code_s vdd 0 sg13g2_buf_1
XBCODE1 code1 code_s vdd 0 sg13g2_buf_1
XBCODE2 code2 code_s vdd 0 sg13g2_buf_1
XBCODE3 code3 code_s vdd 0 sg13g2_buf_1
XBCODE4 code4 code_s vdd 0 sg13g2_buf_1

* MUX AND DAC
XMUX trim0 trim1 trim2 trim3 trim4 code0 code1 code2 code3 code4 test vdd d0 d1 d2 d3 d4 vdd 0
+ limnand_trim_mux
XDAC d0 d1 d2 d3 d4 vdd vref vdd 0 limnand_dac

* VREF LOAD
* Sixteen comparators in reset on bitlines held by the precharge row, and 60 um
* of Metal2 route.
VSAE sae_src 0 0
XSAEBUF sae sae_src vdd 0 sg13g2_buf_2
XSAEBBUF saeb vdd vdd 0 sg13g2_buf_2
VPRE pre_src 0 0
XPREBUF pre_n pre_src vdd 0 sg13g2_buf_2
XPRE rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 pre_n vdd 0
+ limnand_precharge
CROUTE vref 0 5.6f
* The sense timer's replica input, in reset with the comparators.
XTIMER sae_src vref sae_timer saeb_timer vdd 0 limnand_sense_timer
XCMP0 rbl0 vref sae saeb q0 qb0 vdd 0 limnand_comparator
XCMP1 rbl1 vref sae saeb q1 qb1 vdd 0 limnand_comparator
XCMP2 rbl2 vref sae saeb q2 qb2 vdd 0 limnand_comparator
XCMP3 rbl3 vref sae saeb q3 qb3 vdd 0 limnand_comparator
XCMP4 rbl4 vref sae saeb q4 qb4 vdd 0 limnand_comparator
XCMP5 rbl5 vref sae saeb q5 qb5 vdd 0 limnand_comparator
XCMP6 rbl6 vref sae saeb q6 qb6 vdd 0 limnand_comparator
XCMP7 rbl7 vref sae saeb q7 qb7 vdd 0 limnand_comparator
XCMP8 rbl8 vref sae saeb q8 qb8 vdd 0 limnand_comparator
XCMP9 rbl9 vref sae saeb q9 qb9 vdd 0 limnand_comparator
XCMP10 rbl10 vref sae saeb q10 qb10 vdd 0 limnand_comparator
XCMP11 rbl11 vref sae saeb q11 qb11 vdd 0 limnand_comparator
XCMP12 rbl12 vref sae saeb q12 qb12 vdd 0 limnand_comparator
XCMP13 rbl13 vref sae saeb q13 qb13 vdd 0 limnand_comparator
XCMP14 rbl14 vref sae saeb q14 qb14 vdd 0 limnand_comparator
XCMP15 rbl15 vref sae saeb q15 qb15 vdd 0 limnand_comparator

.save v(vref) v(d0)

.control
let run_end = 5 * hold
tran 0.5n $&run_end

* SETTLING OF EACH STEP
* Each step is timed from the DAC's code bit 0 crossing half VDD to the last time
* that VREF is 2 mV or more from its level over the last 50 ns of the hold. A step
* whose bit 0 or VREF does not move leaves a measure unfound and no figures.
let code_half = supply_level / 2
let settle_ns = 0
let residual_mv = 0
let missing = 0
let step = 1
while step le 4
  let start = step * hold
  let stop = start + hold
  let final_start = stop - 50n
  meas tran vref_final avg v(vref) from=$&final_start to=$&stop
  let before_start = start - 50n
  meas tran vref_before avg v(vref) from=$&before_start to=$&start
  let edge = 0
  meas tran edge when v(d0)=$&code_half cross=1 from=$&start
  let quiet = 0
  let settle_error = abs(v(vref) - vref_final) * (time ge start) * (time le stop)
  meas tran quiet when settle_error=0.002 fall=last
  if (edge le start) | (quiet le edge) | (abs(vref_final - vref_before) lt 0.02)
    let missing = 1
  end
  let wait_end = edge + 160n
  meas tran vref_wait find v(vref) at=$&wait_end
  let took = 1e9 * (quiet - edge)
  if took gt settle_ns
    let settle_ns = took
  end
  let left = 1000 * abs(vref_wait - vref_final)
  if left gt residual_mv
    let residual_mv = left
  end
  let step_mv = 1000 * (vref_final - vref_before)
  echo step $&step moves $&step_mv mV and settles in $&took ns
  let step = step + 1
end
if missing = 0
  print settle_ns residual_mv
else
  echo Error: a code step did not move VREF or its bit 0
end
.endc

.end
