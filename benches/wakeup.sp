limnand reference wake-up from sleep through the trim mux

.include trim_code.inc
.param sleep_time=300n
.param wake_time=800n
.param stop_time=1200n
.csparam sleep_start={sleep_time}
.csparam wake={wake_time}
.csparam run_end={stop_time}
.csparam supply_level={vdd}

* SUPPLIES
* The DAC has a rail of its own so that its current asleep can be read alone.
VDD vdd 0 {vdd}
VDAC vdd_dac 0 {vdd}

* CODE INPUTS
* TRIM holds the fixed code and TEST is low.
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
VLOW low_s 0 0
XBLOW low low_s vdd 0 sg13g2_buf_1

* ENABLE
* EN is made as control makes it, from the latched SLEEP and TEST, and loaded as there by
* the reset inputs of the REN and WEN latches. SLEEP rises at sleep_time and falls at
* wake_time, with the latch open as it is while the clock is stopped low.
VSLEEP sleep_s 0 pwl(0 0 {sleep_time} 0 {sleep_time+100p} {vdd} {wake_time} {vdd} {wake_time+100p} 0)
XBSLEEP sleep sleep_s vdd 0 sg13g2_buf_1
XEN en low sleep vdd 0 sg13g2_nand2b_1
XLOADR ren_l low low en vdd 0 sg13g2_dlhrq_1
XLOADW wen_l low low en vdd 0 sg13g2_dlhrq_1
CWEN en 0 6f

* MUX AND DAC
XMUX trim0 trim1 trim2 trim3 trim4 low low low low low low en d0 d1 d2 d3 d4 vdd 0 limnand_trim_mux
XDAC d0 d1 d2 d3 d4 en vref vdd_dac 0 limnand_dac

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

.save v(vref) v(en) v(vdd) i(vdac)

.control
tran 0.5n $&run_end

* CODE LEVEL
* The run starts from the operating point, so VREF over the last 50 ns before sleep is
* the settled level of the code.
let level_from = sleep_start - 50n
meas tran vref_code avg v(vref) from=$&level_from to=$&sleep_start
let awake_from = sleep_start - 100n
meas tran idac_awake avg i(vdac) from=$&awake_from to=$&sleep_start

* ASLEEP
* VREF must have risen to VDD before the wake-up, so the settling below is from the top.
* sleep_ns is the time from EN falling to VREF within 10 mV of VDD.
let half = supply_level / 2
let near_top = supply_level - 0.01
let sleep_edge = 0
meas tran sleep_edge when v(en)=$&half fall=1 from=$&level_from
let top_time = 0
meas tran top_time when v(vref)=$&near_top rise=1 from=$&sleep_start
let sleep_ns = 1e9 * (top_time - sleep_edge)
let gap_from = wake - 20n
meas tran vref_asleep avg v(vref) from=$&gap_from to=$&wake
let current_from = wake - 100n
meas tran idac_sleep avg i(vdac) from=$&current_from to=$&wake

* WAKE-UP
* Timed from EN crossing half VDD to the last time that VREF is 2 mV or more from the
* code level. A run whose EN does not rise, or whose VREF does not come back within 2 mV,
* gives no figures.
let edge = 0
meas tran edge when v(en)=$&half rise=1 from=$&sleep_start
let settle_error = abs(v(vref) - vref_code) * (time ge edge)
let quiet = 0
meas tran quiet when settle_error=0.002 fall=last
let final_from = run_end - 50n
meas tran vref_final avg v(vref) from=$&final_from to=$&run_end
let wait_end = edge + 160n
meas tran vref_wait find v(vref) at=$&wait_end
let end_time = time[length(time) - 1]

let settle_ns = 1e9 * (quiet - edge)
let residual_mv = 1000 * abs(vref_wait - vref_code)
let vref_code_mv = 1000 * vref_code
let vref_gap_mv = 1000 * (supply_level - vref_asleep)
let final_error_mv = 1000 * abs(vref_final - vref_code)
let idac_sleep_na = -1e9 * idac_sleep
let idac_awake_ua = -1e6 * idac_awake
if (edge le wake) | (end_time lt run_end - 1n)
  echo Error: EN did not rise at the wake-up or the run stopped early, so it gives no figures
else
  if vref_gap_mv gt 10
    echo Error: VREF stayed $&vref_gap_mv mV below VDD while asleep, so the DAC did not turn off
  else
    if (final_error_mv ge 2) | (quiet le edge)
      echo Error: VREF ended $&final_error_mv mV from its code level after the wake-up
    else
      print settle_ns residual_mv vref_code_mv
      print vref_gap_mv sleep_ns idac_sleep_na idac_awake_ua
    end
  end
end
.endc

.end
