* STIMULUS
* Cycles 0 to 3 write the checkerboard to words 0, 5, 10 and 15, cycles 4 to 7 read them
* back to back, and cycles 8 to 15 do the same with the inverse. Inputs for the next cycle
* move 1 ns after each rising edge, while CLK is still high.
VCK ck_s 0 pulse(0 {vdd} 5n {tr} {tr} {10n-tr} 20n)
VWEN wen_s 0 pulse({vdd} 0 66n {tr} {tr} {80n-tr} 160n)
VSLEEP sleep_s 0 0
VREN ren_s 0 pulse(0 {vdd} 66n {tr} {tr} {80n-tr} 160n)
VA0 a0_s 0 pulse(0 {vdd} 6n {tr} {tr} {20n-tr} 40n)
VA1 a1_s 0 pulse(0 {vdd} 26n {tr} {tr} {40n-tr} 80n)
VA2 a2_s 0 pulse(0 {vdd} 6n {tr} {tr} {20n-tr} 40n)
VA3 a3_s 0 pulse(0 {vdd} 26n {tr} {tr} {40n-tr} 80n)
VD0 d0_s 0 pwl(0 0 6n 0 6.1n {vdd} 26n {vdd} 26.1n 0 46n 0 46.1n {vdd} 166n {vdd} 166.1n 0 186n 0
+ 186.1n {vdd} 206n {vdd} 206.1n 0)
VD1 d1_s 0 pwl(0 {vdd} 6n {vdd} 6.1n 0 26n 0 26.1n {vdd} 46n {vdd} 46.1n 0 166n 0 166.1n {vdd} 186n
+ {vdd} 186.1n 0 206n 0 206.1n {vdd})
VD2 d2_s 0 pwl(0 0 6n 0 6.1n {vdd} 26n {vdd} 26.1n 0 46n 0 46.1n {vdd} 166n {vdd} 166.1n 0 186n 0
+ 186.1n {vdd} 206n {vdd} 206.1n 0)
VD3 d3_s 0 pwl(0 {vdd} 6n {vdd} 6.1n 0 26n 0 26.1n {vdd} 46n {vdd} 46.1n 0 166n 0 166.1n {vdd} 186n
+ {vdd} 186.1n 0 206n 0 206.1n {vdd})

.include macro_rig.inc

* PRESET
* Every cell starts at 0, so the operating point does not leave the cells at their
* metastable midpoint to resolve together in the first cycle.
.include zero_preset.inc

* MEASUREMENT
.control
save vdd clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15 xm.rbl0 xm.rbl1 xm.rbl2 xm.rbl3 xm.rbl4 xm.rbl5 xm.rbl6 xm.rbl7 xm.rbl8 xm.rbl9
+ xm.rbl10 xm.rbl11 xm.rbl12 xm.rbl13 xm.rbl14 xm.rbl15 xm.vref xm.sae xm.rwl0 xm.rwl5 xm.rwl10
+ xm.rwl15 vddm#branch vdda#branch
+ xm.saeb xm.xsa0.drive_p xm.xsa0.drive_m xm.xsa1.drive_p xm.xsa1.drive_m xm.xsa2.drive_p
+ xm.xsa2.drive_m xm.xsa3.drive_p xm.xsa3.drive_m xm.xsa4.drive_p xm.xsa4.drive_m xm.xsa5.drive_p
+ xm.xsa5.drive_m xm.xsa6.drive_p xm.xsa6.drive_m xm.xsa7.drive_p xm.xsa7.drive_m xm.xsa8.drive_p
+ xm.xsa8.drive_m xm.xsa9.drive_p xm.xsa9.drive_m xm.xsa10.drive_p xm.xsa10.drive_m xm.xsa11.drive_p
+ xm.xsa11.drive_m xm.xsa12.drive_p xm.xsa12.drive_m xm.xsa13.drive_p xm.xsa13.drive_m
+ xm.xsa14.drive_p xm.xsa14.drive_m xm.xsa15.drive_p xm.xsa15.drive_m
tran 0.5n 316n

compose reads values 4 5 6 7 12 13 14 15
compose addrs values 0 5 10 15 0 5 10 15
compose datas values 43690 21845 43690 21845 21845 43690 21845 43690
.include read_check.inc
.include decision_check.inc
.include supply_check.inc
.endc

