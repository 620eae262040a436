Limnand decoder and control, every address read and written

.param tr=100p
.param period=20n
.param cycles=32

* SUPPLY
VDD vdd 0 {vdd}

* STIMULUS
* Cycle k writes word k/2 on even k and reads it on odd k, with REN held high so every
* write is also the REN-with-WEN case. Inputs move 1 ns after each rising edge, while CLK
* is still high.
VCK ck_s 0 pulse(0 {vdd} 5n {tr} {tr} {period/2-tr} {period})
VREN ren_s 0 {vdd}
VWEN wen_s 0 pulse({vdd} 0 6n {tr} {tr} {period-tr} {2*period})
VA0 a0_s 0 pulse(0 {vdd} {2*period-14n} {tr} {tr} {2*period-tr} {4*period})
VA1 a1_s 0 pulse(0 {vdd} {4*period-14n} {tr} {tr} {4*period-tr} {8*period})
VA2 a2_s 0 pulse(0 {vdd} {8*period-14n} {tr} {tr} {8*period-tr} {16*period})
VA3 a3_s 0 pulse(0 {vdd} {16*period-14n} {tr} {tr} {16*period-tr} {32*period})

XBCK clk ck_s vdd 0 sg13g2_buf_2
XBREN ren ren_s vdd 0 sg13g2_buf_2
XBWEN wen wen_s vdd 0 sg13g2_buf_2
XBA0 addr0 a0_s vdd 0 sg13g2_buf_2
XBA1 addr1 a1_s vdd 0 sg13g2_buf_2
XBA2 addr2 a2_s vdd 0 sg13g2_buf_2
XBA3 addr3 a3_s vdd 0 sg13g2_buf_2
XLO din vdd 0 sg13g2_tielo
XLOMODE mode_low vdd 0 sg13g2_tielo

* DEVICE UNDER TEST
XCTL clk ren wen mode_low mode_low addr0 addr1 addr2 addr3 din din din din din din din din din din din
+ din din din din din a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 re we wde pre_n
+ saei en vdd 0 limnand_control
XDEC a0 a1 a2 a3 re we rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14
+ rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0
+ limnand_decoder

* WORDLINE LOADS
* Gate and wire estimate of one array row, as the replica in control assumes.
CR0 rwl0 0 20f
CR1 rwl1 0 20f
CR2 rwl2 0 20f
CR3 rwl3 0 20f
CR4 rwl4 0 20f
CR5 rwl5 0 20f
CR6 rwl6 0 20f
CR7 rwl7 0 20f
CR8 rwl8 0 20f
CR9 rwl9 0 20f
CR10 rwl10 0 20f
CR11 rwl11 0 20f
CR12 rwl12 0 20f
CR13 rwl13 0 20f
CR14 rwl14 0 20f
CR15 rwl15 0 20f
CW0 wwl0 0 20f
CW1 wwl1 0 20f
CW2 wwl2 0 20f
CW3 wwl3 0 20f
CW4 wwl4 0 20f
CW5 wwl5 0 20f
CW6 wwl6 0 20f
CW7 wwl7 0 20f
CW8 wwl8 0 20f
CW9 wwl9 0 20f
CW10 wwl10 0 20f
CW11 wwl11 0 20f
CW12 wwl12 0 20f
CW13 wwl13 0 20f
CW14 wwl14 0 20f
CW15 wwl15 0 20f

.control
save rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd wde xctl.gate
tran 50p 650n
.include decoder_check.inc
.endc

.end
