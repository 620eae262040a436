limnand reference start-up and code-step time constant

.include trim_code.inc
.param ramp_time=1u
.param hold_time=2.1u
.param step_time=2.6u
.param stop_time=3.1u
.param fast_ramp_time=10n
.param fast_stop_time=510n
.csparam supply_level={vdd}
.csparam hold_end={hold_time}
.csparam step_start={step_time}
.csparam run_end={stop_time}
.csparam fast_ramp_end={fast_ramp_time}
.csparam fast_end={fast_stop_time}

* SUPPLY RAMP
VDD vdd 0 PWL(0 0 {ramp_time} {vdd})

* CODE INPUTS
* The trim code from power-up to hold_time, then code 31, then code 0 from
* step_time. Each source ramps with the supply so the buffers see a valid level.
.param trim_bit0={floor(trim_code/1) - 2*floor(trim_code/2)}
.param trim_bit1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3={floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_bit4={floor(trim_code/16) - 2*floor(trim_code/32)}
VCODE0 code0_src 0 PWL(0 0 {ramp_time} {vdd*trim_bit0} {hold_time} {vdd*trim_bit0} {hold_time+100p} {vdd} {step_time} {vdd} {step_time+100p} 0)
VCODE1 code1_src 0 PWL(0 0 {ramp_time} {vdd*trim_bit1} {hold_time} {vdd*trim_bit1} {hold_time+100p} {vdd} {step_time} {vdd} {step_time+100p} 0)
VCODE2 code2_src 0 PWL(0 0 {ramp_time} {vdd*trim_bit2} {hold_time} {vdd*trim_bit2} {hold_time+100p} {vdd} {step_time} {vdd} {step_time+100p} 0)
VCODE3 code3_src 0 PWL(0 0 {ramp_time} {vdd*trim_bit3} {hold_time} {vdd*trim_bit3} {hold_time+100p} {vdd} {step_time} {vdd} {step_time+100p} 0)
VCODE4 code4_src 0 PWL(0 0 {ramp_time} {vdd*trim_bit4} {hold_time} {vdd*trim_bit4} {hold_time+100p} {vdd} {step_time} {vdd} {step_time+100p} 0)
XCODEBUF0 code0 code0_src vdd 0 sg13g2_buf_2
XCODEBUF1 code1 code1_src vdd 0 sg13g2_buf_2
XCODEBUF2 code2 code2_src vdd 0 sg13g2_buf_2
XCODEBUF3 code3 code3_src vdd 0 sg13g2_buf_2
XCODEBUF4 code4 code4_src vdd 0 sg13g2_buf_2

* DAC
XDAC code0 code1 code2 code3 code4 vdd vref vdd 0 limnand_dac

* VREF LOAD
VSAE sae_src 0 0
XSAEBUF sae sae_src vdd 0 sg13g2_buf_2
XSAEBBUF saeb vdd vdd 0 sg13g2_buf_2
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

.save v(vref) v(vdd) v(code4)

.control
tran 0.5n $&run_end

* SETTLING AFTER THE RAMP
* The error is cleared from hold_time on, so its last fall through 2 mV is
* the settling instant. A reference still moving at hold_time reads past the row.
let supply_95 = 0.95 * supply_level
meas tran supply_time when v(vdd)=$&supply_95 rise=1
let final_start = hold_end - 50n
meas tran vref_final avg v(vref) from=$&final_start to=$&hold_end
let settle_error = abs(v(vref) - vref_final) * (time lt hold_end)
meas tran settle_time when settle_error=0.002 fall=last
let settle_ns = 1e9 * (settle_time - supply_time)

* CODE STEP FROM 31 TO 0
* tau_ns runs from the code edge to the 63% point, so it includes the slow
* large-signal start. tau_tail_ns, from 63% to 86%, is the settling rate near code 0.
let before_start = step_start - 50n
let before_end = step_start - 1n
meas tran vref_31 avg v(vref) from=$&before_start to=$&before_end
let after_start = run_end - 51n
let after_end = run_end - 1n
meas tran vref_0 avg v(vref) from=$&after_start to=$&after_end
let level_63 = vref_31 + (1 - exp(-1)) * (vref_0 - vref_31)
let level_86 = vref_31 + (1 - exp(-2)) * (vref_0 - vref_31)
let code_half = supply_level / 2
meas tran edge_time when v(code4)=$&code_half fall=1 td=$&before_start
meas tran time_63 when v(vref)=$&level_63 rise=1 td=$&before_end
meas tran time_86 when v(vref)=$&level_86 rise=1 td=$&before_end
let tau_ns = 1e9 * (time_63 - edge_time)
let tau_tail_ns = 1e9 * (time_86 - time_63)
let vref_trim_mv = 1000 * vref_final
print settle_ns tau_ns tau_tail_ns vref_trim_mv

* FAST RAMP
* The same cells start again from zero on a 10 ns ramp, with the trim code from
* power-up. Settling is timed from the ramp's end, because on the 1 us ramp VREF
* follows VDD through the decap split and the figure above measures the ramp.
alterparam ramp_time=$&fast_ramp_end
reset
tran 0.5n $&fast_end
let fast_final_start = fast_end - 50n
meas tran vref_fast_final avg v(vref) from=$&fast_final_start to=$&fast_end
let fast_error = abs(v(vref) - vref_fast_final) * (time lt fast_end)
meas tran fast_settle_time when fast_error=0.002 fall=last
let settle_fast_ns = 1e9 * (fast_settle_time - fast_ramp_end)

* A supply that has not reached 95% by the ramp's end gives no figure. A failed
* measure keeps the value set here.
let fast_supply_95 = 0.95 * supply_level
let fast_supply_time = fast_end
meas tran fast_supply_time when v(vdd)=$&fast_supply_95 rise=1
if fast_supply_time gt fast_ramp_end
  echo Error: the supply missed 95% by the end of the fast ramp
else
  print settle_fast_ns
end
.endc

.end

