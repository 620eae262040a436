* UNIT NAND
* Input A is the upper NMOS. Every device is narrow and long so that the 42
* units together draw under 40 uA and add little gate load to VREF.
.subckt limnand_dac_nand Y A B VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.3u l=1.33u    $ sets the code 31 level with XMNA
XMPB Y B VDD VDD sg13_lv_pmos w=0.15u l=2.8u    $ leg pull-up, sets the top gap
XMNA Y A stack VSS sg13_lv_nmos w=0.15u l=2.8u   $ diode side of the stack
XMNB stack B VSS VSS sg13_lv_nmos w=0.15u l=2.8u  $ code bit, on for a pulling-down leg
.ends

.subckt limnand_dac D0 D1 D2 D3 D4 EN VREF VDD VSS

* ALWAYS-ON PULL-DOWN
* Eleven units instead of one. With a single unit the first leg to switch
* doubles the pull-down, so the step from code 0 to 1 is as large as the top
* gap itself. Eleven units hold code 0 near 0.82 VDD and the top steps under 25 mV.
* EN low opens their stacks and, with the code bits gated low in the mux, every
* unit's PMOS B holds VREF at VDD with no static current.
XON0 VREF VREF EN VDD VSS limnand_dac_nand
XON1 VREF VREF EN VDD VSS limnand_dac_nand
XON2 VREF VREF EN VDD VSS limnand_dac_nand
XON3 VREF VREF EN VDD VSS limnand_dac_nand
XON4 VREF VREF EN VDD VSS limnand_dac_nand
XON5 VREF VREF EN VDD VSS limnand_dac_nand
XON6 VREF VREF EN VDD VSS limnand_dac_nand
XON7 VREF VREF EN VDD VSS limnand_dac_nand
XON8 VREF VREF EN VDD VSS limnand_dac_nand
XON9 VREF VREF EN VDD VSS limnand_dac_nand
XON10 VREF VREF EN VDD VSS limnand_dac_nand

* LEG 0
XLEG0_0 VREF VREF D0 VDD VSS limnand_dac_nand

* LEG 1
XLEG1_0 VREF VREF D1 VDD VSS limnand_dac_nand
XLEG1_1 VREF VREF D1 VDD VSS limnand_dac_nand

* LEG 2
XLEG2_0 VREF VREF D2 VDD VSS limnand_dac_nand
XLEG2_1 VREF VREF D2 VDD VSS limnand_dac_nand
XLEG2_2 VREF VREF D2 VDD VSS limnand_dac_nand
XLEG2_3 VREF VREF D2 VDD VSS limnand_dac_nand

* LEG 3
XLEG3_0 VREF VREF D3 VDD VSS limnand_dac_nand
XLEG3_1 VREF VREF D3 VDD VSS limnand_dac_nand
XLEG3_2 VREF VREF D3 VDD VSS limnand_dac_nand
XLEG3_3 VREF VREF D3 VDD VSS limnand_dac_nand
XLEG3_4 VREF VREF D3 VDD VSS limnand_dac_nand
XLEG3_5 VREF VREF D3 VDD VSS limnand_dac_nand
XLEG3_6 VREF VREF D3 VDD VSS limnand_dac_nand
XLEG3_7 VREF VREF D3 VDD VSS limnand_dac_nand

* LEG 4
XLEG4_0 VREF VREF D4 VDD VSS limnand_dac_nand
XLEG4_1 VREF VREF D4 VDD VSS limnand_dac_nand
XLEG4_2 VREF VREF D4 VDD VSS limnand_dac_nand
XLEG4_3 VREF VREF D4 VDD VSS limnand_dac_nand
XLEG4_4 VREF VREF D4 VDD VSS limnand_dac_nand
XLEG4_5 VREF VREF D4 VDD VSS limnand_dac_nand
XLEG4_6 VREF VREF D4 VDD VSS limnand_dac_nand
XLEG4_7 VREF VREF D4 VDD VSS limnand_dac_nand
XLEG4_8 VREF VREF D4 VDD VSS limnand_dac_nand
XLEG4_9 VREF VREF D4 VDD VSS limnand_dac_nand
XLEG4_10 VREF VREF D4 VDD VSS limnand_dac_nand
XLEG4_11 VREF VREF D4 VDD VSS limnand_dac_nand
XLEG4_12 VREF VREF D4 VDD VSS limnand_dac_nand
XLEG4_13 VREF VREF D4 VDD VSS limnand_dac_nand
XLEG4_14 VREF VREF D4 VDD VSS limnand_dac_nand
XLEG4_15 VREF VREF D4 VDD VSS limnand_dac_nand

* DECOUPLING
* Split 0.6 to 0.4 between VDD and VSS, close to VREF over VDD at the trim
* code, so a supply step moves VREF in proportion. The cmim is held to 0.7 pF
* because the gates of the DAC and of the sixteen comparator inputs add about
* 0.4 pF, and more capacitance pushes the time constant past 15 ns at ss_hot.
XCHIGH VREF VDD cap_cmim w=16.7u l=16.7u     $ 0.42 pF
XCLOW VREF VSS cap_cmim w=13.6u l=13.6u      $ 0.28 pF

* WIRE LOAD
CWIRE VREF VSS 6f                           $ 90 um of Metal1 along the unit row

.ends
