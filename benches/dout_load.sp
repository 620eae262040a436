Limnand short read into 0.6 pF on every DOUT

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

* DOUT LOADS
* 0.6 pF on each bit, the max_capacitance of sg13g2_buf_2 in the kit's Liberty, beside the
* rig's sg13g2_inv_1.
CL0 dout0 0 0.6p
CL1 dout1 0 0.6p
CL2 dout2 0 0.6p
CL3 dout3 0 0.6p
CL4 dout4 0 0.6p
CL5 dout5 0 0.6p
CL6 dout6 0 0.6p
CL7 dout7 0 0.6p
CL8 dout8 0 0.6p
CL9 dout9 0 0.6p
CL10 dout10 0 0.6p
CL11 dout11 0 0.6p
CL12 dout12 0 0.6p
CL13 dout13 0 0.6p
CL14 dout14 0 0.6p
CL15 dout15 0 0.6p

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
