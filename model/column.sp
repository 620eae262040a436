limnand model, read bitlines at the sense instant with the comparators in reset

.include "model.inc"

* SUPPLY
VDD vdd 0 {vdd}

* READ OF WORD 5
* RWL's source rises at 1 ns. PRE_N rises pre_lead ahead of RWL, as control makes it, and
* the bitlines are measured t_s after RWL, where the macro's SAE would rise. The replica
* delays come from the timing deck.
.param edge=1n
.param pre_rise={edge + rwl_delay - pre_lead - pre_delay}
.csparam sense_delay={t_s}
VRW rw_s 0 pwl(0 0 {edge} 0 {edge+0.1n} {vdd})
XBR re rw_s vdd 0 sg13g2_buf_4
XR rwl5 re vdd vdd vdd 0 sg13g2_and3_2
VPRE pre_s 0 pwl(0 0 {pre_rise} 0 {pre_rise+0.1n} {vdd})
XBP pre_n pre_s vdd 0 sg13g2_buf_8
CWPRE_N pre_n 0 6f

* COMPARATORS IN RESET
* SAE is held low and SAEB high. VREF has the DAC's impedance.
VSAE sae 0 0
VSAEB saeb 0 {vdd}
VREFS vref_s 0 {0.6*vdd}
RREF vref_s vref 10k
CREFH vref vdd 0.4p
CREFL vref 0 0.6p
.include "comparators.inc"

* ARRAY AND PRECHARGE ROW
* Every write port is idle and every other read wordline low. limnand_model_preset (from
* the bench) stores the checkerboard in word 5 and 0 elsewhere.
XARR vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off rwl5 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ vdd 0 limnand_array
XWLOFF wl_off vdd vdd 0 sg13g2_inv_1
XPRE rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 pre_n vdd 0
+ limnand_precharge
.include "preset.inc"

.control
save vdd rwl5 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
tran 0.5n 6n
let half = 0.5 * vecmax(v(vdd))
meas tran t_rwl when v(rwl5)=$&half rise=1
let t_sense = t_rwl + sense_delay
let b = 0
while b < 16
  meas tran line find v(rbl$&b) at=$&t_sense
  echo rbl$&b = $&line
  let b = b + 1
end
let t_rwl_ns = 1e9 * t_rwl
let end_ns = 1e9 * time[length(time) - 1]
print t_rwl_ns end_ns
.endc

.end
