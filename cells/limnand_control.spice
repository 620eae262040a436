.subckt limnand_control CLK REN WEN SLEEP TEST ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5
+ DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ D10 D11 D12 D13 D14 D15 RE WE WDE PRE_N SAEI EN VDD VSS

* CLOCK
XCK CLKB CLK VDD VSS sg13g2_buf_4

* WORDLINE REPLICA
* Same gates as the real path (enable AND, its buffer, decoder and3_2) into estimated
* loads, plus one delay cell of margin. HOLD stays high until the replica has fallen, so
* the latches open and the write drivers release only after every wordline is low.
XRP1 REPE CLKB VDD VDD VDD VSS sg13g2_and3_1
XRP2 REPB REPE VDD VSS sg13g2_buf_4
CREPB REPB VSS 40f                                    $ 16 and3_2 inputs and 60 um of wire
XRP3 REPW REPB VDD VDD VDD VSS sg13g2_and3_2
CREPW REPW VSS 20f                                    $ 32 access gates and 56 um of wire
XRP4 REPD REPW VDD VSS sg13g2_dlygate4sd1_1
XHOLD HOLD CLKB REPD VDD VSS sg13g2_or2_2

* INPUT LATCHES, TRANSPARENT WHILE HOLD IS LOW
XGI GATEN HOLD VDD VSS sg13g2_inv_1
XGB GATE GATEN VDD VSS sg13g2_buf_4
XLS SLEEPL SLEEP GATE VDD VSS sg13g2_dlhq_1
XLR RENL REN GATE EN VDD VSS sg13g2_dlhrq_1
XLW WENL WEN GATE EN VDD VSS sg13g2_dlhrq_1
XLA0 A0 ADDR0 GATE VDD VSS sg13g2_dlhq_1
XLA1 A1 ADDR1 GATE VDD VSS sg13g2_dlhq_1
XLA2 A2 ADDR2 GATE VDD VSS sg13g2_dlhq_1
XLA3 A3 ADDR3 GATE VDD VSS sg13g2_dlhq_1
XLD0 D0 DIN0 GATE VDD VSS sg13g2_dlhq_1
XLD1 D1 DIN1 GATE VDD VSS sg13g2_dlhq_1
XLD2 D2 DIN2 GATE VDD VSS sg13g2_dlhq_1
XLD3 D3 DIN3 GATE VDD VSS sg13g2_dlhq_1
XLD4 D4 DIN4 GATE VDD VSS sg13g2_dlhq_1
XLD5 D5 DIN5 GATE VDD VSS sg13g2_dlhq_1
XLD6 D6 DIN6 GATE VDD VSS sg13g2_dlhq_1
XLD7 D7 DIN7 GATE VDD VSS sg13g2_dlhq_1
XLD8 D8 DIN8 GATE VDD VSS sg13g2_dlhq_1
XLD9 D9 DIN9 GATE VDD VSS sg13g2_dlhq_1
XLD10 D10 DIN10 GATE VDD VSS sg13g2_dlhq_1
XLD11 D11 DIN11 GATE VDD VSS sg13g2_dlhq_1
XLD12 D12 DIN12 GATE VDD VSS sg13g2_dlhq_1
XLD13 D13 DIN13 GATE VDD VSS sg13g2_dlhq_1
XLD14 D14 DIN14 GATE VDD VSS sg13g2_dlhq_1
XLD15 D15 DIN15 GATE VDD VSS sg13g2_dlhq_1

* SLEEP
* EN = TEST or not SLEEPL. The latch is transparent while HOLD is low, so with the clock
* stopped low SLEEP reaches EN directly, and SLEEPL holds still while an access is in flight.
* EN low clears the REN and WEN latches, so no wordline rises while asleep.
XSN EN TEST SLEEPL VDD VSS sg13g2_nand2b_1

* ENABLES
* REN with WEN is a write, so the read enable needs WEN low.
XIW WENLN WENL VDD VSS sg13g2_inv_1
XER REI CLKB RENL WENLN VDD VSS sg13g2_and3_1
XEW WEI CLKB WENL VDD VSS sg13g2_and2_1
XBR RE REI VDD VSS sg13g2_buf_4
XBW WE WEI VDD VSS sg13g2_buf_4
XED WDEI HOLD WENL VDD VSS sg13g2_and2_1
XBD WDE WDEI VDD VSS sg13g2_buf_8

* PRECHARGE
XBP PRE_N HOLD VDD VSS sg13g2_buf_8

* SENSE ENABLE
* The delay chain runs from the gated read enable, so SAEI can only rise in a read cycle
* and falls with CLK. limnand_sense_timer makes SAE and SAEB from it.
XS1 SD1 REI VDD VSS sg13g2_dlygate4sd3_1
XS2 SD2 SD1 VDD VSS sg13g2_dlygate4sd3_1
XS3 SD3 SD2 VDD VSS sg13g2_dlygate4sd3_1
XS4 SD4 SD3 VDD VSS sg13g2_dlygate4sd3_1
XS5 SD5 SD4 VDD VSS sg13g2_dlygate4sd3_1
XSA SAEI SD5 REI VDD VSS sg13g2_and2_1
.ends
