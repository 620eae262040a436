.subckt limnand_trim_mux TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BIST_CODE0 BIST_CODE1 BIST_CODE2 BIST_CODE3
+ BIST_CODE4 TEST EN D0 D1 D2 D3 D4 VDD VSS

* SHARED SELECTS
XTESTB TESTB TEST VDD VSS sg13g2_inv_1
XENB ENB EN VDD VSS sg13g2_inv_1

* CODE SELECT AND SLEEP GATING
* D = EN and (TEST ? BIST_CODE : TRIM). An AND-OR-invert selects the code and a NOR with
* ENB gates it, in 12 transistors a bit instead of the 18 of a mux2 and an and2, which
* cuts the leakage asleep. A TEST change can glitch a bit for one gate delay, far shorter
* than the DAC's time constant.
XSEL0 CODEB0 TEST BIST_CODE0 TESTB TRIM0 VDD VSS sg13g2_a22oi_1
XSEL1 CODEB1 TEST BIST_CODE1 TESTB TRIM1 VDD VSS sg13g2_a22oi_1
XSEL2 CODEB2 TEST BIST_CODE2 TESTB TRIM2 VDD VSS sg13g2_a22oi_1
XSEL3 CODEB3 TEST BIST_CODE3 TESTB TRIM3 VDD VSS sg13g2_a22oi_1
XSEL4 CODEB4 TEST BIST_CODE4 TESTB TRIM4 VDD VSS sg13g2_a22oi_1
XGATE0 D0 CODEB0 ENB VDD VSS sg13g2_nor2_1
XGATE1 D1 CODEB1 ENB VDD VSS sg13g2_nor2_1
XGATE2 D2 CODEB2 ENB VDD VSS sg13g2_nor2_1
XGATE3 D3 CODEB3 ENB VDD VSS sg13g2_nor2_1
XGATE4 D4 CODEB4 ENB VDD VSS sg13g2_nor2_1
.ends
