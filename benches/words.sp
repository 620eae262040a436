Limnand distinct words, every address written and read back

.param tr=100p
.param word_half=0
.csparam first_word={8*word_half}

* SUPPLIES
VDDM vddm 0 {vdd}
VDDA vdda 0 {vdd}
VDDB vdd 0 {vdd}

* STIMULUS
* A run covers the eight addresses from 8 word_half on. Cycles 0 to 7 write word k with
* each nibble set to 15 - k, cycles 8 to 15 read the words back in the same order. Inputs
* move 1 ns after each rising edge. The two halves are separate runs, because the time
* goes into the cycles (about 20 CPU-s each at tt) and all 32 in one run made the longest
* run of CI.
VCK ck_s 0 pulse(0 {vdd} 5n {tr} {tr} {10n-tr} 20n)
VWEN wen_s 0 pwl(0 {vdd} 146n {vdd} 146.1n 0)
VSLEEP sleep_s 0 0
VREN ren_s 0 pwl(0 0 146n 0 146.1n {vdd})
VA0 a0_s 0 pulse(0 {vdd} 6n {tr} {tr} {20n-tr} 40n)
VA1 a1_s 0 pulse(0 {vdd} 26n {tr} {tr} {40n-tr} 80n)
VA2 a2_s 0 pulse(0 {vdd} 66n {tr} {tr} {80n-tr} 160n)
VA3 a3_s 0 {vdd*word_half}
VD0 d0_s 0 pulse({vdd} 0 6n {tr} {tr} {20n-tr} 40n)
VD1 d1_s 0 pulse({vdd} 0 26n {tr} {tr} {40n-tr} 80n)
VD2 d2_s 0 pulse({vdd} 0 66n {tr} {tr} {80n-tr} 160n)
VD3 d3_s 0 {vdd*(1-word_half)}

* PRESET STORAGE
* Every address starts with the complement of its word, so each write must flip all 16
* cells and a write that fails or lands on another address reads back wrong. The preset
* skips the writes that would set up that state and the operating point. VREF starts
* near its level and settles during the writes.
.include macro_rig.inc
.include words_preset.inc
.ic v(xm.vref)={0.6*vdd}

* MEASUREMENT
.control
save vdd clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15 xm.rbl0 xm.rbl1 xm.rbl2 xm.rbl3 xm.rbl4 xm.rbl5 xm.rbl6 xm.rbl7 xm.rbl8 xm.rbl9
+ xm.rbl10 xm.rbl11 xm.rbl12 xm.rbl13 xm.rbl14 xm.rbl15 xm.vref xm.sae xm.rwl0 xm.rwl1 xm.rwl2
+ xm.rwl3 xm.rwl4 xm.rwl5 xm.rwl6 xm.rwl7 xm.rwl8 xm.rwl9 xm.rwl10 xm.rwl11 xm.rwl12 xm.rwl13
+ xm.rwl14 xm.rwl15
tran 0.5n 316n uic

compose reads values 8 9 10 11 12 13 14 15
let addrs = first_word + vector(8)
let datas = 4369 * (15 - addrs)
.include read_check.inc
.endc

.end
