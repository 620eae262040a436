limnand model, sense instant from control and decoder

.include "model.inc"

* SUPPLY
VDD vdd 0 {vdd}

* INPUTS
* Word 5 is read at the clock edge at 1 ns. The latches are transparent until then.
VCK ck_s 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
VREN ren_s 0 {vdd}
VWEN wen_s 0 0
VDIN din_s 0 0
VMODE mode_s 0 0
VA0 a0_s 0 {vdd}
VA1 a1_s 0 0
VA2 a2_s 0 {vdd}
VA3 a3_s 0 0
XBCK clk ck_s vdd 0 sg13g2_buf_2
XBREN ren ren_s vdd 0 sg13g2_buf_2
XBWEN wen wen_s vdd 0 sg13g2_buf_2
XBA0 addr0 a0_s vdd 0 sg13g2_buf_2
XBA1 addr1 a1_s vdd 0 sg13g2_buf_2
XBA2 addr2 a2_s vdd 0 sg13g2_buf_2
XBA3 addr3 a3_s vdd 0 sg13g2_buf_2
XBDIN din din_s vdd 0 sg13g2_buf_4
XBMODE mode_low mode_s vdd 0 sg13g2_buf_2

* CONTROL AND DECODER
XCTL clk ren wen mode_low mode_low addr0 addr1 addr2 addr3 din din din din din din din din din din din din
+ din din din din a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 re we wde pre_n saei en
+ vdd 0 limnand_control
XTIM saei vref sae saeb vdd 0 limnand_sense_timer
XDEC a0 a1 a2 a3 re we rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0 limnand_decoder
CWPRE_N pre_n 0 6f
CWSAE sae 0 6f
CWSAEB saeb 0 6f
CWWDE wde 0 6f

* ROW AND SENSE LOADS
* The read row comes from the extracted array (limnand_model_row, made by the bench), the
* precharge row and the comparators are whole, and the reference has the DAC's impedance.
XROW rwl5 vdd 0 limnand_model_row
XPRE rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 pre_n vdd 0
+ limnand_precharge
VREFS vref_s 0 {0.6*vdd}
RREF vref_s vref 10k
CREFH vref vdd 0.4p
CREFL vref 0 0.6p
.include "comparators.inc"

* DRIVER REPLICAS
* The other decks drive RWL, SAE and PRE_N from sources through these gates. Their delays
* are found here, with the comparators' SAE and SAEB loads as capacitance, so that those
* decks can place SAE at t_s after RWL.
VRWR rwr_s 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
XBRR rer rwr_s vdd 0 sg13g2_buf_4
XRR rwlr rer vdd vdd vdd 0 sg13g2_and3_2
XROWR rwlr vdd 0 limnand_model_row
VSAER saeir_s 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
XSAEIR saeir saeir_s saeir_s vdd 0 sg13g2_and2_1
XTIMR saeir vref saer saebr vdd 0 limnand_sense_timer
CSAER saer 0 204f
CSAEBR saebr 0 161f
VPRER prer_s 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
XBPR pre_nr prer_s vdd 0 sg13g2_buf_8
XPRER vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd pre_nr vdd 0 limnand_precharge
CWPRER pre_nr 0 6f

.control
save rwl5 sae saeb pre_n vdd rwlr saer pre_nr rwr_s
tran 0.1n 8n
let half = 0.5 * vecmax(v(vdd))
meas tran t_rwl when v(rwl5)=$&half rise=1
meas tran t_pre when v(pre_n)=$&half rise=1
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_saeb when v(saeb)=$&half fall=1
meas tran t_source when v(rwr_s)=$&half rise=1
meas tran t_rwl_replica when v(rwlr)=$&half rise=1
meas tran t_sae_replica when v(saer)=$&half rise=1
meas tran t_pre_replica when v(pre_nr)=$&half rise=1
let t_s_ns = 1e9 * (t_sae - t_rwl)
let pre_lead_ns = 1e9 * (t_rwl - t_pre)
let race_ns = 1e9 * (t_saeb - t_sae)
let rwl_delay_ns = 1e9 * (t_rwl_replica - t_source)
let sae_delay_ns = 1e9 * (t_sae_replica - t_source)
let pre_delay_ns = 1e9 * (t_pre_replica - t_source)
let end_ns = 1e9 * time[length(time) - 1]
print t_s_ns pre_lead_ns race_ns rwl_delay_ns sae_delay_ns pre_delay_ns end_ns
.endc

.end
