Limnand short read, one word written and read back as checkerboard and inverse

.param tr=100p

* SUPPLIES
VDDM vddm 0 {vdd}
VDDA vdda 0 {vdd}
VDDB vdd 0 {vdd}

* STIMULUS
* Word 5 throughout. Cycle 0 writes the checkerboard, cycle 1 reads it, cycle 2 writes the
* inverse and cycle 3 reads it. Inputs move 1 ns after each rising edge.
VCK ck_s 0 pulse(0 {vdd} 5n {tr} {tr} {10n-tr} 20n)
VWEN wen_s 0 pulse({vdd} 0 6n {tr} {tr} {20n-tr} 40n)
VSLEEP sleep_s 0 0
VREN ren_s 0 pulse(0 {vdd} 6n {tr} {tr} {20n-tr} 40n)
VA0 a0_s 0 {vdd}
VA1 a1_s 0 0
VA2 a2_s 0 {vdd}
VA3 a3_s 0 0
VD0 d0_s 0 pwl(0 0 26n 0 26.1n {vdd})
VD1 d1_s 0 pwl(0 {vdd} 26n {vdd} 26.1n 0)
VD2 d2_s 0 pwl(0 0 26n 0 26.1n {vdd})
VD3 d3_s 0 pwl(0 {vdd} 26n {vdd} 26.1n 0)

.include macro_rig.inc

* PRESET
* Every cell starts at 0, so the operating point does not leave the cells at their
* metastable midpoint to resolve together in the first cycle.
.include zero_preset.inc

* MEASUREMENT
.control
save vdd clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15 xm.rbl0 xm.rbl1 xm.rbl2 xm.rbl3 xm.rbl4 xm.rbl5 xm.rbl6 xm.rbl7 xm.rbl8 xm.rbl9
+ xm.rbl10 xm.rbl11 xm.rbl12 xm.rbl13 xm.rbl14 xm.rbl15 xm.vref xm.sae xm.rwl5
tran 0.5n 80n

compose reads values 1 3
compose addrs values 5 5
compose datas values 43690 21845
.include read_check.inc
.endc

.end
