Limnand reads after a wake-up, with a read and a write issued while asleep

.param tr=100p

* SUPPLIES
VDDM vddm 0 {vdd}
VDDA vdda 0 {vdd}
VDDB vdd 0 {vdd}

* STIMULUS
* The run starts asleep. The array holds the ripple bench's words (word 0 the checkerboard,
* word 5 its inverse), DOUT holds word 5 and VREF rests at VDD. Cycle 0 reads word 0 and
* cycle 1 writes the checkerboard to word 5, and both must be ignored. The clock then
* stops low. SLEEP falls at 60 ns, 5 ns before the slot of cycle 3, and the clock restarts
* 8 cycles later: cycle 11 reads word 5 and cycle 12 word 0. Inputs move 1 ns after each
* rising edge.
* VREF is preset at VDD, but the start without an operating point pulls it to about
* 0.6 VDD through the comparator inputs, and the DAC's pull-ups bring it back within
* 1 mV of VDD before the wake-up.
VCK ck_s 0 pwl(0 0 5n 0 {5n+tr} {vdd} 15n {vdd} {15n+tr} 0 25n 0 {25n+tr} {vdd} 35n {vdd} {35n+tr} 0
+ 225n 0 {225n+tr} {vdd} 235n {vdd} {235n+tr} 0 245n 0 {245n+tr} {vdd} 255n {vdd} {255n+tr} 0)
VSLEEP sleep_s 0 pwl(0 {vdd} 60n {vdd} {60n+tr} 0)
VREN ren_s 0 pwl(0 {vdd} 6n {vdd} {6n+tr} 0 206n 0 {206n+tr} {vdd})
VWEN wen_s 0 pwl(0 0 6n 0 {6n+tr} {vdd} 26n {vdd} {26n+tr} 0)
* Words 0 and 5 differ in A0 and A2 only.
VA0 a0_s 0 pwl(0 0 6n 0 {6n+tr} {vdd} 226n {vdd} {226n+tr} 0)
VA1 a1_s 0 0
VA2 a2_s 0 pwl(0 0 6n 0 {6n+tr} {vdd} 226n {vdd} {226n+tr} 0)
VA3 a3_s 0 0
VD0 d0_s 0 0
VD1 d1_s 0 {vdd}
VD2 d2_s 0 0
VD3 d3_s 0 {vdd}

.include macro_rig.inc
.include ripple_preset.inc
.ic v(xm.vref)={vdd}
.ic v(xm.saq0)={vdd} v(xm.saq1)=0 v(xm.saq2)={vdd} v(xm.saq3)=0 v(xm.saq4)={vdd} v(xm.saq5)=0 v(xm.saq6)={vdd} v(xm.saq7)=0 v(xm.saq8)={vdd} v(xm.saq9)=0 v(xm.saq10)={vdd} v(xm.saq11)=0 v(xm.saq12)={vdd} v(xm.saq13)=0 v(xm.saq14)={vdd} v(xm.saq15)=0
.ic v(xm.saqb0)=0 v(xm.saqb1)={vdd} v(xm.saqb2)=0 v(xm.saqb3)={vdd} v(xm.saqb4)=0 v(xm.saqb5)={vdd} v(xm.saqb6)=0 v(xm.saqb7)={vdd} v(xm.saqb8)=0 v(xm.saqb9)={vdd} v(xm.saqb10)=0 v(xm.saqb11)={vdd} v(xm.saqb12)=0 v(xm.saqb13)={vdd} v(xm.saqb14)=0 v(xm.saqb15)={vdd}

* MEASUREMENT
.control
save vdd clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15 xm.rbl0 xm.rbl1 xm.rbl2 xm.rbl3 xm.rbl4 xm.rbl5 xm.rbl6 xm.rbl7 xm.rbl8 xm.rbl9
+ xm.rbl10 xm.rbl11 xm.rbl12 xm.rbl13 xm.rbl14 xm.rbl15 xm.vref xm.sae
+ xm.rwl0 xm.rwl1 xm.rwl2 xm.rwl3 xm.rwl4 xm.rwl5 xm.rwl6 xm.rwl7 xm.rwl8 xm.rwl9 xm.rwl10 xm.rwl11
+ xm.rwl12 xm.rwl13 xm.rwl14 xm.rwl15 xm.wwl0 xm.wwl1 xm.wwl2 xm.wwl3 xm.wwl4 xm.wwl5 xm.wwl6 xm.wwl7
+ xm.wwl8 xm.wwl9 xm.wwl10 xm.wwl11 xm.wwl12 xm.wwl13 xm.wwl14 xm.wwl15
tran 0.5n 266n uic

compose reads values 11 12
compose addrs values 5 0
compose datas values 21845 43690
.include read_check.inc

let held = 21845
let asleep_from = 2n
let asleep_to = 225n - 0.5n
let held_from = 2n
let held_to = 225n + 0.5n
let wake_time = 60n
.include sleep_check.inc
.endc

.end
