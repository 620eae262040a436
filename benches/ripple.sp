Limnand reads under supply ripple

.param tr=100p
.param ripple_delay_ns=0
.param ripple=60m

* SUPPLIES
* 25 MHz square ripple with 1 ns edges on both macro rails, free of the clock.
VDDM vddm 0 pulse({vdd-ripple/2} {vdd+ripple/2} {ripple_delay_ns*1n} 1n 1n 19n 40n)
VDDA vdda 0 pulse({vdd-ripple/2} {vdd+ripple/2} {ripple_delay_ns*1n} 1n 1n 19n 40n)
VDDB vdd 0 {vdd}

* STIMULUS
* The words start stored and the run skips the operating point, which costs as much as
* the reads. Cycle 0 is idle while VREF settles from its preset level. Cycles 1 to 4 read
* words 0, 5, 15 and 10, so every column reads a 0 and a 1 in each half of the ripple
* period, and the eight ripple delays step the reads through the whole period.
VCK ck_s 0 pulse(0 {vdd} 5n {tr} {tr} {10n-tr} 20n)
VWEN wen_s 0 0
VSLEEP sleep_s 0 0
VREN ren_s 0 pwl(0 0 6n 0 6.1n {vdd})
* Words 0, 5, 10 and 15 have A0 = A2 and A1 = A3.
VA0 a0_s 0 pwl(0 0 26n 0 26.1n {vdd} 66n {vdd} 66.1n 0)
VA1 a1_s 0 pwl(0 0 46n 0 46.1n {vdd})
VA2 a2_s 0 pwl(0 0 26n 0 26.1n {vdd} 66n {vdd} 66.1n 0)
VA3 a3_s 0 pwl(0 0 46n 0 46.1n {vdd})
VD0 d0_s 0 0
VD1 d1_s 0 0
VD2 d2_s 0 0
VD3 d3_s 0 0

.include macro_rig.inc
.include ripple_preset.inc
.ic v(xm.vref)={0.6*vdd}

* MEASUREMENT
.control
save vdd clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15 xm.rbl0 xm.rbl1 xm.rbl2 xm.rbl3 xm.rbl4 xm.rbl5 xm.rbl6 xm.rbl7 xm.rbl8 xm.rbl9
+ xm.rbl10 xm.rbl11 xm.rbl12 xm.rbl13 xm.rbl14 xm.rbl15 xm.vref xm.sae xm.rwl0 xm.rwl5 xm.rwl10
+ xm.rwl15
tran 0.5n 96n uic

compose reads values 1 2 3 4
compose addrs values 0 5 15 10
compose datas values 43690 21845 21845 43690
.include read_check.inc
.endc

.end
