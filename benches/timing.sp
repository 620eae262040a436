Limnand setup and hold of every input, one word, and a read launched at the falling edge

.param tr=100p

* DATASHEET WINDOWS
* Setup and hold of each input group, as the datasheet gives them (section Timing).
.param su_addr=0.2n h_addr=0.6n
.param su_din=0 h_din=0.6n
.param su_ren=0.3n h_ren=0.6n
.param su_wen=0.4n h_wen=0.6n
.param su_sleep=1.1n h_sleep=0.6n

* SUPPLIES
VDDM vddm 0 {vdd}
VDDA vdda 0 {vdd}
VDDB vdd 0 {vdd}

* STIMULUS
* Word 5 throughout, against word 10 as the wrong address. Cycle 0 writes the checkerboard
* and cycle 1 reads it back. Cycle 2 reads word 15 (its inverse, preset) with every input
* launched at the falling edge of cycle 1, as the BIST launches them. Cycle 3 is a write of
* the inverse with SLEEP asserted, which must be ignored, and cycle 4 the same write with
* SLEEP released, which must land.
* In cycles 0, 1, 3 and 4 every input holds the wrong value until exactly its setup time
* before the edge and takes it again exactly its hold time after, at the sources, whose
* buffers match CLK's to within 10 ps. Between two windows the wrong value of the next
* cycle is launched at the falling edge. SLEEP has its window only in cycles 3 and 4,
* because the reads need VREF settled.
VCK ck_s 0 pulse(0 {vdd} 5n {tr} {tr} {10n-tr} 20n)
VREN ren_s 0 pwl(0 {vdd} {5n-su_ren} {vdd} {5n+tr-su_ren} 0 {5n+h_ren} 0 {5n+tr+h_ren} {vdd} 15n
+ {vdd} {15n+tr} 0 {25n-su_ren} 0 {25n+tr-su_ren} {vdd} {25n+h_ren} {vdd} {25n+tr+h_ren} 0 35n 0
+ {35n+tr} {vdd} {65n-su_ren} {vdd} {65n+tr-su_ren} 0 {65n+h_ren} 0 {65n+tr+h_ren} {vdd}
+ {85n-su_ren} {vdd} {85n+tr-su_ren} 0 {85n+h_ren} 0 {85n+tr+h_ren} {vdd})
VWEN wen_s 0 pwl(0 0 {5n-su_wen} 0 {5n+tr-su_wen} {vdd} {5n+h_wen} {vdd} {5n+tr+h_wen} 0 15n 0
+ {15n+tr} {vdd} {25n-su_wen} {vdd} {25n+tr-su_wen} 0 {25n+h_wen} 0 {25n+tr+h_wen} {vdd} 35n {vdd}
+ {35n+tr} 0 {65n-su_wen} 0 {65n+tr-su_wen} {vdd} {65n+h_wen} {vdd} {65n+tr+h_wen} 0 {85n-su_wen} 0
+ {85n+tr-su_wen} {vdd} {85n+h_wen} {vdd} {85n+tr+h_wen} 0)
VSLEEP sleep_s 0 pwl(0 0 {65n-su_sleep} 0 {65n+tr-su_sleep} {vdd} {65n+h_sleep} {vdd}
+ {65n+tr+h_sleep} 0 75n 0 {75n+tr} {vdd} {85n-su_sleep} {vdd} {85n+tr-su_sleep} 0 {85n+h_sleep} 0
+ {85n+tr+h_sleep} {vdd})

* Words 5, 10 and 15 are 0101, 1010 and 1111, so A0 and A2 move together, as do A1 and A3.
VA0 a0_s 0 pwl(0 0 {5n-su_addr} 0 {5n+tr-su_addr} {vdd} {5n+h_addr} {vdd} {5n+tr+h_addr} 0
+ {25n-su_addr} 0 {25n+tr-su_addr} {vdd} {25n+h_addr} {vdd} {25n+tr+h_addr} 0 35n 0 {35n+tr} {vdd}
+ 55n {vdd} {55n+tr} 0 {65n-su_addr} 0 {65n+tr-su_addr} {vdd} {65n+h_addr} {vdd} {65n+tr+h_addr} 0
+ {85n-su_addr} 0 {85n+tr-su_addr} {vdd} {85n+h_addr} {vdd} {85n+tr+h_addr} 0)
VA1 a1_s 0 pwl(0 {vdd} {5n-su_addr} {vdd} {5n+tr-su_addr} 0 {5n+h_addr} 0 {5n+tr+h_addr} {vdd}
+ {25n-su_addr} {vdd} {25n+tr-su_addr} 0 {25n+h_addr} 0 {25n+tr+h_addr} {vdd} {65n-su_addr} {vdd}
+ {65n+tr-su_addr} 0 {65n+h_addr} 0 {65n+tr+h_addr} {vdd} {85n-su_addr} {vdd} {85n+tr-su_addr} 0
+ {85n+h_addr} 0 {85n+tr+h_addr} {vdd})
VA2 a2_s 0 pwl(0 0 {5n-su_addr} 0 {5n+tr-su_addr} {vdd} {5n+h_addr} {vdd} {5n+tr+h_addr} 0
+ {25n-su_addr} 0 {25n+tr-su_addr} {vdd} {25n+h_addr} {vdd} {25n+tr+h_addr} 0 35n 0 {35n+tr} {vdd}
+ 55n {vdd} {55n+tr} 0 {65n-su_addr} 0 {65n+tr-su_addr} {vdd} {65n+h_addr} {vdd} {65n+tr+h_addr} 0
+ {85n-su_addr} 0 {85n+tr-su_addr} {vdd} {85n+h_addr} {vdd} {85n+tr+h_addr} 0)
VA3 a3_s 0 pwl(0 {vdd} {5n-su_addr} {vdd} {5n+tr-su_addr} 0 {5n+h_addr} 0 {5n+tr+h_addr} {vdd}
+ {25n-su_addr} {vdd} {25n+tr-su_addr} 0 {25n+h_addr} 0 {25n+tr+h_addr} {vdd} {65n-su_addr} {vdd}
+ {65n+tr-su_addr} 0 {65n+h_addr} 0 {65n+tr+h_addr} {vdd} {85n-su_addr} {vdd} {85n+tr-su_addr} 0
+ {85n+h_addr} 0 {85n+tr+h_addr} {vdd})

* DIN is the checkerboard (bits 1 and 3 high) in cycle 0 and the inverse in cycles 3 and 4.
VD0 d0_s 0 pwl(0 {vdd} {5n-su_din} {vdd} {5n+tr-su_din} 0 {5n+h_din} 0 {5n+tr+h_din} {vdd} 35n {vdd}
+ {35n+tr} 0 {65n-su_din} 0 {65n+tr-su_din} {vdd} {65n+h_din} {vdd} {65n+tr+h_din} 0 {85n-su_din} 0
+ {85n+tr-su_din} {vdd} {85n+h_din} {vdd} {85n+tr+h_din} 0)
VD1 d1_s 0 pwl(0 0 {5n-su_din} 0 {5n+tr-su_din} {vdd} {5n+h_din} {vdd} {5n+tr+h_din} 0 35n 0
+ {35n+tr} {vdd} {65n-su_din} {vdd} {65n+tr-su_din} 0 {65n+h_din} 0 {65n+tr+h_din} {vdd}
+ {85n-su_din} {vdd} {85n+tr-su_din} 0 {85n+h_din} 0 {85n+tr+h_din} {vdd})
VD2 d2_s 0 pwl(0 {vdd} {5n-su_din} {vdd} {5n+tr-su_din} 0 {5n+h_din} 0 {5n+tr+h_din} {vdd} 35n {vdd}
+ {35n+tr} 0 {65n-su_din} 0 {65n+tr-su_din} {vdd} {65n+h_din} {vdd} {65n+tr+h_din} 0 {85n-su_din} 0
+ {85n+tr-su_din} {vdd} {85n+h_din} {vdd} {85n+tr+h_din} 0)
VD3 d3_s 0 pwl(0 0 {5n-su_din} 0 {5n+tr-su_din} {vdd} {5n+h_din} {vdd} {5n+tr+h_din} 0 35n 0
+ {35n+tr} {vdd} {65n-su_din} {vdd} {65n+tr-su_din} 0 {65n+h_din} 0 {65n+tr+h_din} {vdd}
+ {85n-su_din} {vdd} {85n+tr-su_din} 0 {85n+h_din} 0 {85n+tr+h_din} {vdd})

.include macro_rig.inc

* PRESET
* Words 0 and 10 hold the checkerboard and words 5 and 15 its inverse.
.include ripple_preset.inc

* MEASUREMENT
.control
save vdd clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15 xm.rbl0 xm.rbl1 xm.rbl2 xm.rbl3 xm.rbl4 xm.rbl5 xm.rbl6 xm.rbl7 xm.rbl8 xm.rbl9
+ xm.rbl10 xm.rbl11 xm.rbl12 xm.rbl13 xm.rbl14 xm.rbl15 xm.vref xm.sae
+ xm.rwl0 xm.rwl1 xm.rwl2 xm.rwl3 xm.rwl4 xm.rwl5 xm.rwl6 xm.rwl7 xm.rwl8 xm.rwl9 xm.rwl10 xm.rwl11
+ xm.rwl12 xm.rwl13 xm.rwl14 xm.rwl15 xm.wwl0 xm.wwl1 xm.wwl2 xm.wwl3 xm.wwl4 xm.wwl5 xm.wwl6 xm.wwl7
+ xm.wwl8 xm.wwl9 xm.wwl10 xm.wwl11 xm.wwl12 xm.wwl13 xm.wwl14 xm.wwl15
+ xm.xarr.q_r5_c0 xm.xarr.q_r5_c1 xm.xarr.q_r5_c2 xm.xarr.q_r5_c3 xm.xarr.q_r5_c4 xm.xarr.q_r5_c5
+ xm.xarr.q_r5_c6 xm.xarr.q_r5_c7 xm.xarr.q_r5_c8 xm.xarr.q_r5_c9 xm.xarr.q_r5_c10 xm.xarr.q_r5_c11
+ xm.xarr.q_r5_c12 xm.xarr.q_r5_c13 xm.xarr.q_r5_c14 xm.xarr.q_r5_c15
tran 0.5n 97n

compose reads values 1 2
compose addrs values 5 15
compose datas values 43690 21845
.include read_check.inc

compose starts values 5n 25n 45n 65n 85n
compose lines values 21 5 15 32 21
compose checked_at values 24n 84n 96.5n
compose stored values 43690 43690 21845
let held = 21845
let held_from = 56n
let held_to = 97n
.include timing_check.inc

* read_check.inc has printed its read errors; the figure judged is the last one printed.
if (missing eq 0) & (action_missing eq 0)
  let errors = errors + action_errors
  print errors
end
.endc

.end
