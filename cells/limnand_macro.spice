.subckt limnand_macro CLK REN WEN SLEEP ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6
+ DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST BIST_CODE0
+ BIST_CODE1 BIST_CODE2 BIST_CODE3 BIST_CODE4 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD VDDA VSS

* CONTROL AND DECODE
XCTL CLK REN WEN SLEEP TEST ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9
+ DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ D15 RE WE WDE PRE_N SAEI EN VDD VSS limnand_control
XTIM SAEI VREF SAE SAEB VDD VSS limnand_sense_timer
XDEC A0 A1 A2 A3 RE WE RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS limnand_decoder

* ARRAY AND PRECHARGE
XARR WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0
+ WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL0 WWL1
+ WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3
+ RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDA VSS limnand_array
XPRE RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 PRE_N VDD
+ VSS limnand_precharge

* WRITE DRIVERS
XWD0 D0 WDE WBL0 WBLB0 VDD VSS limnand_write_driver
XWD1 D1 WDE WBL1 WBLB1 VDD VSS limnand_write_driver
XWD2 D2 WDE WBL2 WBLB2 VDD VSS limnand_write_driver
XWD3 D3 WDE WBL3 WBLB3 VDD VSS limnand_write_driver
XWD4 D4 WDE WBL4 WBLB4 VDD VSS limnand_write_driver
XWD5 D5 WDE WBL5 WBLB5 VDD VSS limnand_write_driver
XWD6 D6 WDE WBL6 WBLB6 VDD VSS limnand_write_driver
XWD7 D7 WDE WBL7 WBLB7 VDD VSS limnand_write_driver
XWD8 D8 WDE WBL8 WBLB8 VDD VSS limnand_write_driver
XWD9 D9 WDE WBL9 WBLB9 VDD VSS limnand_write_driver
XWD10 D10 WDE WBL10 WBLB10 VDD VSS limnand_write_driver
XWD11 D11 WDE WBL11 WBLB11 VDD VSS limnand_write_driver
XWD12 D12 WDE WBL12 WBLB12 VDD VSS limnand_write_driver
XWD13 D13 WDE WBL13 WBLB13 VDD VSS limnand_write_driver
XWD14 D14 WDE WBL14 WBLB14 VDD VSS limnand_write_driver
XWD15 D15 WDE WBL15 WBLB15 VDD VSS limnand_write_driver

* REFERENCE
XMUX TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BIST_CODE0 BIST_CODE1 BIST_CODE2 BIST_CODE3 BIST_CODE4 TEST EN
+ CODE0 CODE1 CODE2 CODE3 CODE4 VDD VSS limnand_trim_mux
XDAC CODE0 CODE1 CODE2 CODE3 CODE4 EN VREF VDD VSS limnand_dac

* SENSE COMPARATORS
XSA0 RBL0 VREF SAE SAEB SAQ0 SAQB0 VDD VSS limnand_comparator
XSA1 RBL1 VREF SAE SAEB SAQ1 SAQB1 VDD VSS limnand_comparator
XSA2 RBL2 VREF SAE SAEB SAQ2 SAQB2 VDD VSS limnand_comparator
XSA3 RBL3 VREF SAE SAEB SAQ3 SAQB3 VDD VSS limnand_comparator
XSA4 RBL4 VREF SAE SAEB SAQ4 SAQB4 VDD VSS limnand_comparator
XSA5 RBL5 VREF SAE SAEB SAQ5 SAQB5 VDD VSS limnand_comparator
XSA6 RBL6 VREF SAE SAEB SAQ6 SAQB6 VDD VSS limnand_comparator
XSA7 RBL7 VREF SAE SAEB SAQ7 SAQB7 VDD VSS limnand_comparator
XSA8 RBL8 VREF SAE SAEB SAQ8 SAQB8 VDD VSS limnand_comparator
XSA9 RBL9 VREF SAE SAEB SAQ9 SAQB9 VDD VSS limnand_comparator
XSA10 RBL10 VREF SAE SAEB SAQ10 SAQB10 VDD VSS limnand_comparator
XSA11 RBL11 VREF SAE SAEB SAQ11 SAQB11 VDD VSS limnand_comparator
XSA12 RBL12 VREF SAE SAEB SAQ12 SAQB12 VDD VSS limnand_comparator
XSA13 RBL13 VREF SAE SAEB SAQ13 SAQB13 VDD VSS limnand_comparator
XSA14 RBL14 VREF SAE SAEB SAQ14 SAQB14 VDD VSS limnand_comparator
XSA15 RBL15 VREF SAE SAEB SAQ15 SAQB15 VDD VSS limnand_comparator

* OUTPUT BUFFERS
* The SR latch is small to keep the offset free of the stored bit, so DOUT is buffered
* and QB carries a matching buffer to keep the latch loads equal.
XDO0 DOUT0 SAQ0 VDD VSS sg13g2_buf_2
XDOB0 SPARE0 SAQB0 VDD VSS sg13g2_buf_2
XDO1 DOUT1 SAQ1 VDD VSS sg13g2_buf_2
XDOB1 SPARE1 SAQB1 VDD VSS sg13g2_buf_2
XDO2 DOUT2 SAQ2 VDD VSS sg13g2_buf_2
XDOB2 SPARE2 SAQB2 VDD VSS sg13g2_buf_2
XDO3 DOUT3 SAQ3 VDD VSS sg13g2_buf_2
XDOB3 SPARE3 SAQB3 VDD VSS sg13g2_buf_2
XDO4 DOUT4 SAQ4 VDD VSS sg13g2_buf_2
XDOB4 SPARE4 SAQB4 VDD VSS sg13g2_buf_2
XDO5 DOUT5 SAQ5 VDD VSS sg13g2_buf_2
XDOB5 SPARE5 SAQB5 VDD VSS sg13g2_buf_2
XDO6 DOUT6 SAQ6 VDD VSS sg13g2_buf_2
XDOB6 SPARE6 SAQB6 VDD VSS sg13g2_buf_2
XDO7 DOUT7 SAQ7 VDD VSS sg13g2_buf_2
XDOB7 SPARE7 SAQB7 VDD VSS sg13g2_buf_2
XDO8 DOUT8 SAQ8 VDD VSS sg13g2_buf_2
XDOB8 SPARE8 SAQB8 VDD VSS sg13g2_buf_2
XDO9 DOUT9 SAQ9 VDD VSS sg13g2_buf_2
XDOB9 SPARE9 SAQB9 VDD VSS sg13g2_buf_2
XDO10 DOUT10 SAQ10 VDD VSS sg13g2_buf_2
XDOB10 SPARE10 SAQB10 VDD VSS sg13g2_buf_2
XDO11 DOUT11 SAQ11 VDD VSS sg13g2_buf_2
XDOB11 SPARE11 SAQB11 VDD VSS sg13g2_buf_2
XDO12 DOUT12 SAQ12 VDD VSS sg13g2_buf_2
XDOB12 SPARE12 SAQB12 VDD VSS sg13g2_buf_2
XDO13 DOUT13 SAQ13 VDD VSS sg13g2_buf_2
XDOB13 SPARE13 SAQB13 VDD VSS sg13g2_buf_2
XDO14 DOUT14 SAQ14 VDD VSS sg13g2_buf_2
XDOB14 SPARE14 SAQB14 VDD VSS sg13g2_buf_2
XDO15 DOUT15 SAQ15 VDD VSS sg13g2_buf_2
XDOB15 SPARE15 SAQB15 VDD VSS sg13g2_buf_2

* WIRE LOADS
* Lines that run the width of the comparator row, about 60 um of Metal2 each.
CWVREF VREF VSS 6f
CWSAE SAE VSS 6f
CWSAEB SAEB VSS 6f
CWPRE_N PRE_N VSS 6f
CWWDE WDE VSS 6f
CWEN EN VSS 6f                                  $ control to the mux and the DAC
.ends
