limnand model, reference and bitlines under a supply step

.include "model.inc"

* SUPPLIES
* The macro rail steps by step volts in 1 ns from vdd + start, and the bench's sources
* stay on vdd.
VDDM vddm 0 pwl(0 {vdd+start} 0.2n {vdd+start} 1.2n {vdd+start+step})
VDD vdd 0 {vdd}

* REFERENCE AT THE CODE
VC0 c0_s 0 {vdd*(floor(code/1) - 2*floor(code/2))}
VC1 c1_s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VC2 c2_s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VC3 c3_s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
VC4 c4_s 0 {vdd*(floor(code/16) - 2*floor(code/32))}
XBC0 code0 c0_s vddm 0 sg13g2_buf_2
XBC1 code1 c1_s vddm 0 sg13g2_buf_2
XBC2 code2 c2_s vddm 0 sg13g2_buf_2
XBC3 code3 c3_s vddm 0 sg13g2_buf_2
XBC4 code4 c4_s vddm 0 sg13g2_buf_2
XDAC code0 code1 code2 code3 code4 vddm vref vddm 0 limnand_dac
CWVREF vref 0 6f

* PRECHARGE OFF AND COMPARATORS IN RESET
* Precharge has ended before the step, as it has by the sense instant, so the bitlines
* hang on their keepers. The array's bitline side is limnand_model_bitlines.
VPRE pre_s 0 {vdd}
XBP pre_n pre_s vddm 0 sg13g2_buf_8
CWPRE_N pre_n 0 6f
VSAE sae_s 0 0
XSAE sae sae_s vddm 0 sg13g2_buf_8
XSAEB saeb vddm vddm 0 sg13g2_buf_8
XBITS rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 0 limnand_model_bitlines
XPRE rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 pre_n vddm 0
+ limnand_precharge
.subckt limnand_model_sense rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ vref sae saeb vdd
.include "comparators.inc"
.ends
XSENSE rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vref sae saeb vddm
+ limnand_model_sense

.control
save vref rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
tran 0.1n 1.3n
meas tran vref_before find v(vref) at=0.2n
meas tran vref_after find v(vref) at=1.3n
print vref_before vref_after
let b = 0
while b < 16
  meas tran before find v(rbl$&b) at=0.2n
  meas tran after find v(rbl$&b) at=1.3n
  echo rbl_before_$&b = $&before
  echo rbl_after_$&b = $&after
  let b = b + 1
end
let end_ns = 1e9 * time[length(time) - 1]
print end_ns
.endc

.end
