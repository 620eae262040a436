.subckt limnand_decoder A0 A1 A2 A3 RE WE RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11
+ RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 VDD VSS

* ADDRESS COMPLEMENTS
XIA0 A0N A0 VDD VSS sg13g2_inv_1
XIA1 A1N A1 VDD VSS sg13g2_inv_1
XIA2 A2N A2 VDD VSS sg13g2_inv_1
XIA3 A3N A3 VDD VSS sg13g2_inv_1

* PREDECODE, LOW PAIR
XL0 L0 A0N A1N VDD VSS sg13g2_and2_1
XL1 L1 A0 A1N VDD VSS sg13g2_and2_1
XL2 L2 A0N A1 VDD VSS sg13g2_and2_1
XL3 L3 A0 A1 VDD VSS sg13g2_and2_1

* PREDECODE, HIGH PAIR
XH0 H0 A2N A3N VDD VSS sg13g2_and2_1
XH1 H1 A2 A3N VDD VSS sg13g2_and2_1
XH2 H2 A2N A3 VDD VSS sg13g2_and2_1
XH3 H3 A2 A3 VDD VSS sg13g2_and2_1

* READ WORDLINES
* The enable sits on the A input, next to the output, so the clocked edge sees the
* shortest stack delay; predecoded lines settle while CLK is low.
XR0 RWL0 RE L0 H0 VDD VSS sg13g2_and3_2
XR1 RWL1 RE L1 H0 VDD VSS sg13g2_and3_2
XR2 RWL2 RE L2 H0 VDD VSS sg13g2_and3_2
XR3 RWL3 RE L3 H0 VDD VSS sg13g2_and3_2
XR4 RWL4 RE L0 H1 VDD VSS sg13g2_and3_2
XR5 RWL5 RE L1 H1 VDD VSS sg13g2_and3_2
XR6 RWL6 RE L2 H1 VDD VSS sg13g2_and3_2
XR7 RWL7 RE L3 H1 VDD VSS sg13g2_and3_2
XR8 RWL8 RE L0 H2 VDD VSS sg13g2_and3_2
XR9 RWL9 RE L1 H2 VDD VSS sg13g2_and3_2
XR10 RWL10 RE L2 H2 VDD VSS sg13g2_and3_2
XR11 RWL11 RE L3 H2 VDD VSS sg13g2_and3_2
XR12 RWL12 RE L0 H3 VDD VSS sg13g2_and3_2
XR13 RWL13 RE L1 H3 VDD VSS sg13g2_and3_2
XR14 RWL14 RE L2 H3 VDD VSS sg13g2_and3_2
XR15 RWL15 RE L3 H3 VDD VSS sg13g2_and3_2

* WRITE WORDLINES
XW0 WWL0 WE L0 H0 VDD VSS sg13g2_and3_2
XW1 WWL1 WE L1 H0 VDD VSS sg13g2_and3_2
XW2 WWL2 WE L2 H0 VDD VSS sg13g2_and3_2
XW3 WWL3 WE L3 H0 VDD VSS sg13g2_and3_2
XW4 WWL4 WE L0 H1 VDD VSS sg13g2_and3_2
XW5 WWL5 WE L1 H1 VDD VSS sg13g2_and3_2
XW6 WWL6 WE L2 H1 VDD VSS sg13g2_and3_2
XW7 WWL7 WE L3 H1 VDD VSS sg13g2_and3_2
XW8 WWL8 WE L0 H2 VDD VSS sg13g2_and3_2
XW9 WWL9 WE L1 H2 VDD VSS sg13g2_and3_2
XW10 WWL10 WE L2 H2 VDD VSS sg13g2_and3_2
XW11 WWL11 WE L3 H2 VDD VSS sg13g2_and3_2
XW12 WWL12 WE L0 H3 VDD VSS sg13g2_and3_2
XW13 WWL13 WE L1 H3 VDD VSS sg13g2_and3_2
XW14 WWL14 WE L2 H3 VDD VSS sg13g2_and3_2
XW15 WWL15 WE L3 H3 VDD VSS sg13g2_and3_2
.ends
