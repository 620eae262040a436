Limnand precharge of all 16 read bitlines from ground

.include $ROOT/cells/limnand_comparator.spice

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0

* PRECHARGE ENABLE
* PRE_N comes from a buf_8 as in control, with the row wire of the macro top.
VPRE pre_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
XBPRE pre_n pre_source vdd vss sg13g2_buf_8
CWPRE pre_n vss 6f

* ARRAY
* Every word stores 0, so each bitline carries 16 read drivers that are on, and every
* wordline is held low by an inverter as in standby.
XARR vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ vdd vss limnand_array
XWLOFF wl_off vdd vdd vss sg13g2_inv_1

* PRECHARGE ROW
XPRE rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 pre_n vdd vss
+ limnand_precharge

* COMPARATOR INPUTS
* In reset, as during precharge, with VREF at the trim code's level.
VREF vref 0 {0.6*vdd}
XSAE sae vss vdd vss sg13g2_buf_2
XSAEB saeb vdd vdd vss sg13g2_buf_2
XSA0 rbl0 vref sae saeb q0 qb0 vdd vss limnand_comparator
XSA1 rbl1 vref sae saeb q1 qb1 vdd vss limnand_comparator
XSA2 rbl2 vref sae saeb q2 qb2 vdd vss limnand_comparator
XSA3 rbl3 vref sae saeb q3 qb3 vdd vss limnand_comparator
XSA4 rbl4 vref sae saeb q4 qb4 vdd vss limnand_comparator
XSA5 rbl5 vref sae saeb q5 qb5 vdd vss limnand_comparator
XSA6 rbl6 vref sae saeb q6 qb6 vdd vss limnand_comparator
XSA7 rbl7 vref sae saeb q7 qb7 vdd vss limnand_comparator
XSA8 rbl8 vref sae saeb q8 qb8 vdd vss limnand_comparator
XSA9 rbl9 vref sae saeb q9 qb9 vdd vss limnand_comparator
XSA10 rbl10 vref sae saeb q10 qb10 vdd vss limnand_comparator
XSA11 rbl11 vref sae saeb q11 qb11 vdd vss limnand_comparator
XSA12 rbl12 vref sae saeb q12 qb12 vdd vss limnand_comparator
XSA13 rbl13 vref sae saeb q13 qb13 vdd vss limnand_comparator
XSA14 rbl14 vref sae saeb q14 qb14 vdd vss limnand_comparator
XSA15 rbl15 vref sae saeb q15 qb15 vdd vss limnand_comparator

* START
* The bitlines start at ground and every cell at 0. The operating point holds them there
* and the transient releases them.
.ic v(rbl0)=0 v(rbl1)=0 v(rbl2)=0 v(rbl3)=0 v(rbl4)=0 v(rbl5)=0 v(rbl6)=0 v(rbl7)=0
.ic v(rbl8)=0 v(rbl9)=0 v(rbl10)=0 v(rbl11)=0 v(rbl12)=0 v(rbl13)=0 v(rbl14)=0 v(rbl15)=0
.include $ROOT/benches/precharge_preset.inc

.control
save vdd pre_n rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
tran 10p 8n
let supply = vecmax(v(vdd))
let half = 0.5*supply
let top = 0.95*supply
meas tran tstart when v(pre_n)=$&half fall=1
* A bitline that never reaches 95% keeps tdone at 1 s.
let last = 0
let column = 0
while column < 16
  let tdone = 1
  meas tran tdone when v(rbl$&column)=$&top rise=1 from=$&tstart
  if tdone gt last
    let last = tdone
  end
  let column = column + 1
end
let rise_ns = 1e9*(last - tstart)
print rise_ns
.endc

.end
