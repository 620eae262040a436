.subckt limnand_macro CLK REN WEN ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7
+ DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DOUT0 DOUT1 DOUT2
+ DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD VDDA VSS

* CONTROL AND DECODE
XCTL CLK REN WEN ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10
+ DIN11 DIN12 DIN13 DIN14 DIN15 A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RE
+ WE WDE PRE_N SAE SAEB VDD VSS limnand_control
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
XDAC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF VDD VSS limnand_dac

* SENSE COMPARATORS
XSA0 RBL0 VREF SAE SAEB DOUT0 QB0 VDD VSS limnand_comparator
XSA1 RBL1 VREF SAE SAEB DOUT1 QB1 VDD VSS limnand_comparator
XSA2 RBL2 VREF SAE SAEB DOUT2 QB2 VDD VSS limnand_comparator
XSA3 RBL3 VREF SAE SAEB DOUT3 QB3 VDD VSS limnand_comparator
XSA4 RBL4 VREF SAE SAEB DOUT4 QB4 VDD VSS limnand_comparator
XSA5 RBL5 VREF SAE SAEB DOUT5 QB5 VDD VSS limnand_comparator
XSA6 RBL6 VREF SAE SAEB DOUT6 QB6 VDD VSS limnand_comparator
XSA7 RBL7 VREF SAE SAEB DOUT7 QB7 VDD VSS limnand_comparator
XSA8 RBL8 VREF SAE SAEB DOUT8 QB8 VDD VSS limnand_comparator
XSA9 RBL9 VREF SAE SAEB DOUT9 QB9 VDD VSS limnand_comparator
XSA10 RBL10 VREF SAE SAEB DOUT10 QB10 VDD VSS limnand_comparator
XSA11 RBL11 VREF SAE SAEB DOUT11 QB11 VDD VSS limnand_comparator
XSA12 RBL12 VREF SAE SAEB DOUT12 QB12 VDD VSS limnand_comparator
XSA13 RBL13 VREF SAE SAEB DOUT13 QB13 VDD VSS limnand_comparator
XSA14 RBL14 VREF SAE SAEB DOUT14 QB14 VDD VSS limnand_comparator
XSA15 RBL15 VREF SAE SAEB DOUT15 QB15 VDD VSS limnand_comparator

* WIRE LOADS
* Lines that run the width of the comparator row, about 60 um of Metal2 each.
CWVREF VREF VSS 6f
CWSAE SAE VSS 6f
CWSAEB SAEB VSS 6f
CWPRE_N PRE_N VSS 6f
CWWDE WDE VSS 6f
.ends
