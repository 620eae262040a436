* INPUT BUFFERS
XBCK clk ck_s vdd 0 sg13g2_buf_2
XBREN ren ren_s vdd 0 sg13g2_buf_2
XBWEN wen wen_s vdd 0 sg13g2_buf_2
XBA0 addr0 a0_s vdd 0 sg13g2_buf_2
XBA1 addr1 a1_s vdd 0 sg13g2_buf_2
XBA2 addr2 a2_s vdd 0 sg13g2_buf_2
XBA3 addr3 a3_s vdd 0 sg13g2_buf_2

* Bit b of DIN follows source d(b mod 4)_s.
XBD0 din0 d0_s vdd 0 sg13g2_buf_1
XBD1 din1 d1_s vdd 0 sg13g2_buf_1
XBD2 din2 d2_s vdd 0 sg13g2_buf_1
XBD3 din3 d3_s vdd 0 sg13g2_buf_1
XBD4 din4 d0_s vdd 0 sg13g2_buf_1
XBD5 din5 d1_s vdd 0 sg13g2_buf_1
XBD6 din6 d2_s vdd 0 sg13g2_buf_1
XBD7 din7 d3_s vdd 0 sg13g2_buf_1
XBD8 din8 d0_s vdd 0 sg13g2_buf_1
XBD9 din9 d1_s vdd 0 sg13g2_buf_1
XBD10 din10 d2_s vdd 0 sg13g2_buf_1
XBD11 din11 d3_s vdd 0 sg13g2_buf_1
XBD12 din12 d0_s vdd 0 sg13g2_buf_1
XBD13 din13 d1_s vdd 0 sg13g2_buf_1
XBD14 din14 d2_s vdd 0 sg13g2_buf_1
XBD15 din15 d3_s vdd 0 sg13g2_buf_1

* TRIM CODE
.include trim_code.inc
VT0 t0_s 0 {vdd*(floor(trim_code/1) - 2*floor(trim_code/2))}
VT1 t1_s 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
VT2 t2_s 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
VT3 t3_s 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
VT4 t4_s 0 {vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}
XBT0 trim0 t0_s vdd 0 sg13g2_buf_1
XBT1 trim1 t1_s vdd 0 sg13g2_buf_1
XBT2 trim2 t2_s vdd 0 sg13g2_buf_1
XBT3 trim3 t3_s vdd 0 sg13g2_buf_1
XBT4 trim4 t4_s vdd 0 sg13g2_buf_1

* TEST MODE OFF
* TEST low selects TRIM. The BIST code pins are tied low through one buffer.
VTEST test_s 0 0
XBTEST test test_s vdd 0 sg13g2_buf_1
XBCODE bist_code bist_code_s vdd 0 sg13g2_buf_1
VBCODE bist_code_s 0 0

* SLEEP
* The deck drives sleep_s, as it does the other inputs.
XBSLEEP sleep sleep_s vdd 0 sg13g2_buf_2

* MACRO
.include ../cells/limnand_macro.spice
XM clk ren wen sleep addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10
+ din11 din12 din13 din14 din15 trim0 trim1 trim2 trim3 trim4 test bist_code bist_code bist_code
+ bist_code bist_code dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12
+ dout13 dout14 dout15 vddm vdda 0 limnand_macro

* DOUT LOADS
XL0 load0 dout0 vdd 0 sg13g2_inv_1
XL1 load1 dout1 vdd 0 sg13g2_inv_1
XL2 load2 dout2 vdd 0 sg13g2_inv_1
XL3 load3 dout3 vdd 0 sg13g2_inv_1
XL4 load4 dout4 vdd 0 sg13g2_inv_1
XL5 load5 dout5 vdd 0 sg13g2_inv_1
XL6 load6 dout6 vdd 0 sg13g2_inv_1
XL7 load7 dout7 vdd 0 sg13g2_inv_1
XL8 load8 dout8 vdd 0 sg13g2_inv_1
XL9 load9 dout9 vdd 0 sg13g2_inv_1
XL10 load10 dout10 vdd 0 sg13g2_inv_1
XL11 load11 dout11 vdd 0 sg13g2_inv_1
XL12 load12 dout12 vdd 0 sg13g2_inv_1
XL13 load13 dout13 vdd 0 sg13g2_inv_1
XL14 load14 dout14 vdd 0 sg13g2_inv_1
XL15 load15 dout15 vdd 0 sg13g2_inv_1
