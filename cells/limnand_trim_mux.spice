* Code select, D = TEST ? BIST_CODE : TRIM
.subckt limnand_trim_mux TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BIST_CODE0 BIST_CODE1 BIST_CODE2 BIST_CODE3
+ BIST_CODE4 TEST D0 D1 D2 D3 D4 VDD VSS
XMUX0 D0 TRIM0 BIST_CODE0 TEST VDD VSS sg13g2_mux2_1
XMUX1 D1 TRIM1 BIST_CODE1 TEST VDD VSS sg13g2_mux2_1
XMUX2 D2 TRIM2 BIST_CODE2 TEST VDD VSS sg13g2_mux2_1
XMUX3 D3 TRIM3 BIST_CODE3 TEST VDD VSS sg13g2_mux2_1
XMUX4 D4 TRIM4 BIST_CODE4 TEST VDD VSS sg13g2_mux2_1
.ends
