Limnand distinct words, every address written and read back

.param tr=100p

* SUPPLIES
VDDM vddm 0 {vdd}
VDDA vdda 0 {vdd}
VDDB vdd 0 {vdd}

* STIMULUS
* Cycles 0 to 15 write word k with each nibble set to 15 - k, cycles 16 to 31 read the
* words back in the same order. Inputs move 1 ns after each rising edge.
VCK ck_s 0 pulse(0 {vdd} 5n {tr} {tr} {10n-tr} 20n)
VWEN wen_s 0 pwl(0 {vdd} 306n {vdd} 306.1n 0)
VSLEEP sleep_s 0 0
VREN ren_s 0 pwl(0 0 306n 0 306.1n {vdd})
VA0 a0_s 0 pulse(0 {vdd} 6n {tr} {tr} {20n-tr} 40n)
VA1 a1_s 0 pulse(0 {vdd} 26n {tr} {tr} {40n-tr} 80n)
VA2 a2_s 0 pulse(0 {vdd} 66n {tr} {tr} {80n-tr} 160n)
VA3 a3_s 0 pulse(0 {vdd} 146n {tr} {tr} {160n-tr} 320n)
VD0 d0_s 0 pulse({vdd} 0 6n {tr} {tr} {20n-tr} 40n)
VD1 d1_s 0 pulse({vdd} 0 26n {tr} {tr} {40n-tr} 80n)
VD2 d2_s 0 pulse({vdd} 0 66n {tr} {tr} {80n-tr} 160n)
VD3 d3_s 0 pulse({vdd} 0 146n {tr} {tr} {160n-tr} 320n)

.include macro_rig.inc

* PRESET
* Every cell starts at 0, so the operating point does not leave the cells at their
* metastable midpoint to resolve together in the first cycle.
.include zero_preset.inc

* MEASUREMENT
.control
save vdd clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15 xm.rbl0 xm.rbl1 xm.rbl2 xm.rbl3 xm.rbl4 xm.rbl5 xm.rbl6 xm.rbl7 xm.rbl8 xm.rbl9
+ xm.rbl10 xm.rbl11 xm.rbl12 xm.rbl13 xm.rbl14 xm.rbl15 xm.vref xm.sae xm.rwl0 xm.rwl1 xm.rwl2
+ xm.rwl3 xm.rwl4 xm.rwl5 xm.rwl6 xm.rwl7 xm.rwl8 xm.rwl9 xm.rwl10 xm.rwl11 xm.rwl12 xm.rwl13
+ xm.rwl14 xm.rwl15
tran 0.5n 636n

compose reads values 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
compose addrs values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
compose datas values 65535 61166 56797 52428 48059 43690 39321 34952 30583 26214 21845 17476 13107
+ 8738 4369 0
.include read_check.inc
.endc

.end
