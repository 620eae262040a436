limnand model, kick of firing comparators on held bitlines and the DAC

.include "model.inc"

* ONE COPY OF THE SENSE SLICE
* Bitlines with every other row's access devices off (limnand_model_other_rows) and the read
* stacks of words 5 and 10 (limnand_model_stacks), both from the extracted array, the
* precharge row and its keepers, the DAC at the code, and 16 comparators. A read-1 line is
* held only by its keeper and a read-0 line by its cell's stack.
.subckt limnand_model_slice saei_s rw5_s rw10_s pre_s code0 code1 code2 code3 code4 vdd
XBR5 re5 rw5_s vdd 0 sg13g2_buf_4
XR5 rwl5 re5 vdd vdd vdd 0 sg13g2_and3_2
XBR10 re10 rw10_s vdd 0 sg13g2_buf_4
XR10 rwl10 re10 vdd vdd vdd 0 sg13g2_and3_2
XBP pre_n pre_s vdd 0 sg13g2_buf_8
CWPRE_N pre_n 0 6f
XBITS rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 0
+ limnand_model_other_rows
XSTACKS rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rwl5 rwl10 vdd 0
+ limnand_model_stacks
XPRE rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 pre_n vdd 0
+ limnand_precharge
XDAC code0 code1 code2 code3 code4 vdd vref vdd 0 limnand_dac
CWVREF vref 0 6f
XSAEI saei saei_s saei_s vdd 0 sg13g2_and2_1
XTIM saei vref sae saeb vdd 0 limnand_sense_timer
CWSAE sae 0 6f
CWSAEB saeb 0 6f
.include "comparators.inc"
.ends

* SUPPLY
VDD vdd 0 {vdd}

* CODE
VC0 c0_s 0 {vdd*(floor(code/1) - 2*floor(code/2))}
VC1 c1_s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VC2 c2_s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VC3 c3_s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
VC4 c4_s 0 {vdd*(floor(code/16) - 2*floor(code/32))}
XBC0 code0 c0_s vdd 0 sg13g2_buf_2
XBC1 code1 c1_s vdd 0 sg13g2_buf_2
XBC2 code2 c2_s vdd 0 sg13g2_buf_2
XBC3 code3 c3_s vdd 0 sg13g2_buf_2
XBC4 code4 c4_s vdd 0 sg13g2_buf_2

* TWO READS BACK TO BACK
* Word 5 (checkerboard) from 1 ns and word 10 (inverse) from 21 ns, in the macro's 20 ns
* cycle, because VREF recovers from a kick with the DAC's time constant of 10 to 15 ns.
* PRE_N and SAE are placed from the timing deck's replica delays, SAE t_s after RWL, and
* sae_shift moves SAE when a run lands off t_s.
.param first=1n
.param second=21n
.param pre1={first + rwl_delay - pre_lead - pre_delay}
.param pre2={second + rwl_delay - pre_lead - pre_delay}
.param sae1={first + rwl_delay + t_s - sae_delay + sae_shift}
.param sae2={second + rwl_delay + t_s - sae_delay + sae_shift}
VRW5 rw5_s 0 pwl(0 0 {first} 0 {first+0.1n} {vdd} {first+10n} {vdd} {first+10.1n} 0)
VRW10 rw10_s 0 pwl(0 0 {second} 0 {second+0.1n} {vdd} {second+10n} {vdd} {second+10.1n} 0)
VPRE pre_s 0 pwl(0 0 {pre1} 0 {pre1+0.1n} {vdd} {first+10.6n} {vdd} {first+10.7n} 0 {pre2} 0 {pre2+0.1n} {vdd})
VSAE sae_s 0 pwl(0 0 {sae1} 0 {sae1+0.1n} {vdd} {first+10n} {vdd} {first+10.1n} 0 {sae2} 0 {sae2+0.1n} {vdd})
VHOLD hold_s 0 0

* FIRING AND HELD IN RESET
* The two copies differ only in SAE. The kick is the firing copy's level less the held
* copy's, at the firing copy's SAE 50% point.
XFIRE sae_s rw5_s rw10_s pre_s code0 code1 code2 code3 code4 vdd limnand_model_slice
XHELD hold_s rw5_s rw10_s pre_s code0 code1 code2 code3 code4 vdd limnand_model_slice

.control
save vdd xfire.sae xfire.rwl5 xfire.rwl10 xfire.vref xheld.vref
+ xfire.rbl0 xfire.rbl1 xfire.rbl2 xfire.rbl3 xfire.rbl4 xfire.rbl5 xfire.rbl6 xfire.rbl7
+ xfire.rbl8 xfire.rbl9 xfire.rbl10 xfire.rbl11 xfire.rbl12 xfire.rbl13 xfire.rbl14 xfire.rbl15
+ xheld.rbl0 xheld.rbl1 xheld.rbl2 xheld.rbl3 xheld.rbl4 xheld.rbl5 xheld.rbl6 xheld.rbl7
+ xheld.rbl8 xheld.rbl9 xheld.rbl10 xheld.rbl11 xheld.rbl12 xheld.rbl13 xheld.rbl14 xheld.rbl15
tran 0.5n 26n
let half = 0.5 * vecmax(v(vdd))
meas tran t_rwl5 when v(xfire.rwl5)=$&half rise=1
meas tran t_rwl10 when v(xfire.rwl10)=$&half rise=1
meas tran t_sense1 when v(xfire.sae)=$&half rise=1
meas tran t_sense2 when v(xfire.sae)=$&half rise=2
let t_s1_ns = 1e9 * (t_sense1 - t_rwl5)
let t_s2_ns = 1e9 * (t_sense2 - t_rwl10)
print t_s1_ns t_s2_ns
let pass = 1
while pass < 3
  if pass = 1
    let t_sense = t_sense1
  else
    let t_sense = t_sense2
  end
  meas tran fired find v(xfire.vref) at=$&t_sense
  meas tran held find v(xheld.vref) at=$&t_sense
  let shift = fired - held
  echo vref$&pass = $&held
  echo kref$&pass = $&shift

  * Column b of read r prints as number 100 r + b.
  let b = 0
  while b < 16
    let index = 100 * pass + b
    meas tran fired find v(xfire.rbl$&b) at=$&t_sense
    meas tran held find v(xheld.rbl$&b) at=$&t_sense
    let shift = fired - held
    echo rbl$&index = $&held
    echo kick$&index = $&shift
    let b = b + 1
  end
  let pass = pass + 1
end
let end_ns = 1e9 * time[length(time) - 1]
print end_ns
.endc

.end
