limnand model, short transistor read at one code

.include "model.inc"

* SUPPLIES
VDDM vddm 0 {vdd}
VDDA vdda 0 {vdd}
VDDB vdd 0 {vdd}
.param tr=100p

* STIMULUS
* Words 5 and 10 start as the checkerboard and its inverse, and are read back to back from
* the first edge, so every column reads a 1 and a 0. The address moves 1 ns after the
* first rising edge.
VCK ck_s 0 pulse(0 {vdd} 5n {tr} {tr} {10n-tr} 20n)
VWEN wen_s 0 0
VSLEEP sleep_s 0 0
VREN ren_s 0 {vdd}
VA0 a0_s 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)
VA1 a1_s 0 pwl(0 0 6n 0 6.1n {vdd})
VA2 a2_s 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)
VA3 a3_s 0 pwl(0 0 6n 0 6.1n {vdd})
VD0 d0_s 0 0
VD1 d1_s 0 0
VD2 d2_s 0 0
VD3 d3_s 0 0

.include "../benches/macro_rig.inc"
.param trim_code={code}

* PRESET
* limnand_model_preset from the bench: words 5 and 10 as above and 0 elsewhere.
.include "preset.inc"

.control
save vdd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15 xm.rbl0 xm.rbl1 xm.rbl2 xm.rbl3 xm.rbl4 xm.rbl5 xm.rbl6 xm.rbl7 xm.rbl8 xm.rbl9
+ xm.rbl10 xm.rbl11 xm.rbl12 xm.rbl13 xm.rbl14 xm.rbl15 xm.vref xm.sae xm.rwl5 xm.rwl10 clk
tran 0.5n 36n
let end_ns = 1e9 * time[length(time) - 1]
compose reads values 0 1
compose addrs values 5 10
compose datas values 43690 21845
.include "../benches/read_check.inc"
print end_ns
.endc

.end
