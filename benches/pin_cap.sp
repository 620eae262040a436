Limnand input pin capacitance, charge drawn by each input pin of the whole macro

.param tr=100p

* SUPPLIES
VDDM vddm 0 {vdd}
VDDA vdda 0 {vdd}

* PIN PULSES
* One pin at a time is high for 2 ns, every 4 ns, while the others sit low. SLEEP is low
* except in its own slot, and CLK is low, so the input latches are transparent.
VCLK clk 0 pulse(0 {vdd} 10n {tr} {tr} {2n-tr} 1u)
VREN ren 0 pulse(0 {vdd} 14n {tr} {tr} {2n-tr} 1u)
VWEN wen 0 pulse(0 {vdd} 18n {tr} {tr} {2n-tr} 1u)
VSLEEP sleep 0 pulse(0 {vdd} 22n {tr} {tr} {2n-tr} 1u)
VADDR0 addr0 0 pulse(0 {vdd} 26n {tr} {tr} {2n-tr} 1u)
VADDR1 addr1 0 pulse(0 {vdd} 30n {tr} {tr} {2n-tr} 1u)
VADDR2 addr2 0 pulse(0 {vdd} 34n {tr} {tr} {2n-tr} 1u)
VADDR3 addr3 0 pulse(0 {vdd} 38n {tr} {tr} {2n-tr} 1u)
VDIN0 din0 0 pulse(0 {vdd} 42n {tr} {tr} {2n-tr} 1u)
VDIN1 din1 0 pulse(0 {vdd} 46n {tr} {tr} {2n-tr} 1u)
VDIN2 din2 0 pulse(0 {vdd} 50n {tr} {tr} {2n-tr} 1u)
VDIN3 din3 0 pulse(0 {vdd} 54n {tr} {tr} {2n-tr} 1u)
VDIN4 din4 0 pulse(0 {vdd} 58n {tr} {tr} {2n-tr} 1u)
VDIN5 din5 0 pulse(0 {vdd} 62n {tr} {tr} {2n-tr} 1u)
VDIN6 din6 0 pulse(0 {vdd} 66n {tr} {tr} {2n-tr} 1u)
VDIN7 din7 0 pulse(0 {vdd} 70n {tr} {tr} {2n-tr} 1u)
VDIN8 din8 0 pulse(0 {vdd} 74n {tr} {tr} {2n-tr} 1u)
VDIN9 din9 0 pulse(0 {vdd} 78n {tr} {tr} {2n-tr} 1u)
VDIN10 din10 0 pulse(0 {vdd} 82n {tr} {tr} {2n-tr} 1u)
VDIN11 din11 0 pulse(0 {vdd} 86n {tr} {tr} {2n-tr} 1u)
VDIN12 din12 0 pulse(0 {vdd} 90n {tr} {tr} {2n-tr} 1u)
VDIN13 din13 0 pulse(0 {vdd} 94n {tr} {tr} {2n-tr} 1u)
VDIN14 din14 0 pulse(0 {vdd} 98n {tr} {tr} {2n-tr} 1u)
VDIN15 din15 0 pulse(0 {vdd} 102n {tr} {tr} {2n-tr} 1u)
VTRIM0 trim0 0 pulse(0 {vdd} 106n {tr} {tr} {2n-tr} 1u)
VTRIM1 trim1 0 pulse(0 {vdd} 110n {tr} {tr} {2n-tr} 1u)
VTRIM2 trim2 0 pulse(0 {vdd} 114n {tr} {tr} {2n-tr} 1u)
VTRIM3 trim3 0 pulse(0 {vdd} 118n {tr} {tr} {2n-tr} 1u)
VTRIM4 trim4 0 pulse(0 {vdd} 122n {tr} {tr} {2n-tr} 1u)
VTEST test 0 pulse(0 {vdd} 126n {tr} {tr} {2n-tr} 1u)
VBIST_CODE0 bist_code0 0 pulse(0 {vdd} 130n {tr} {tr} {2n-tr} 1u)
VBIST_CODE1 bist_code1 0 pulse(0 {vdd} 134n {tr} {tr} {2n-tr} 1u)
VBIST_CODE2 bist_code2 0 pulse(0 {vdd} 138n {tr} {tr} {2n-tr} 1u)
VBIST_CODE3 bist_code3 0 pulse(0 {vdd} 142n {tr} {tr} {2n-tr} 1u)
VBIST_CODE4 bist_code4 0 pulse(0 {vdd} 146n {tr} {tr} {2n-tr} 1u)

* CHARGE METERS
* Each pin's source current is integrated on 10 fF, so q_PIN reads 0.1 V per fC. The
* resistor gives the meter a DC path, with a 1 us time constant against the 2 ns windows.
FCLK q_clk 0 VCLK 1
CCLK q_clk 0 10f
RCLK q_clk 0 100meg
FREN q_ren 0 VREN 1
CREN q_ren 0 10f
RREN q_ren 0 100meg
FWEN q_wen 0 VWEN 1
CWEN q_wen 0 10f
RWEN q_wen 0 100meg
FSLEEP q_sleep 0 VSLEEP 1
CSLEEP q_sleep 0 10f
RSLEEP q_sleep 0 100meg
FADDR0 q_addr0 0 VADDR0 1
CADDR0 q_addr0 0 10f
RADDR0 q_addr0 0 100meg
FADDR1 q_addr1 0 VADDR1 1
CADDR1 q_addr1 0 10f
RADDR1 q_addr1 0 100meg
FADDR2 q_addr2 0 VADDR2 1
CADDR2 q_addr2 0 10f
RADDR2 q_addr2 0 100meg
FADDR3 q_addr3 0 VADDR3 1
CADDR3 q_addr3 0 10f
RADDR3 q_addr3 0 100meg
FDIN0 q_din0 0 VDIN0 1
CDIN0 q_din0 0 10f
RDIN0 q_din0 0 100meg
FDIN1 q_din1 0 VDIN1 1
CDIN1 q_din1 0 10f
RDIN1 q_din1 0 100meg
FDIN2 q_din2 0 VDIN2 1
CDIN2 q_din2 0 10f
RDIN2 q_din2 0 100meg
FDIN3 q_din3 0 VDIN3 1
CDIN3 q_din3 0 10f
RDIN3 q_din3 0 100meg
FDIN4 q_din4 0 VDIN4 1
CDIN4 q_din4 0 10f
RDIN4 q_din4 0 100meg
FDIN5 q_din5 0 VDIN5 1
CDIN5 q_din5 0 10f
RDIN5 q_din5 0 100meg
FDIN6 q_din6 0 VDIN6 1
CDIN6 q_din6 0 10f
RDIN6 q_din6 0 100meg
FDIN7 q_din7 0 VDIN7 1
CDIN7 q_din7 0 10f
RDIN7 q_din7 0 100meg
FDIN8 q_din8 0 VDIN8 1
CDIN8 q_din8 0 10f
RDIN8 q_din8 0 100meg
FDIN9 q_din9 0 VDIN9 1
CDIN9 q_din9 0 10f
RDIN9 q_din9 0 100meg
FDIN10 q_din10 0 VDIN10 1
CDIN10 q_din10 0 10f
RDIN10 q_din10 0 100meg
FDIN11 q_din11 0 VDIN11 1
CDIN11 q_din11 0 10f
RDIN11 q_din11 0 100meg
FDIN12 q_din12 0 VDIN12 1
CDIN12 q_din12 0 10f
RDIN12 q_din12 0 100meg
FDIN13 q_din13 0 VDIN13 1
CDIN13 q_din13 0 10f
RDIN13 q_din13 0 100meg
FDIN14 q_din14 0 VDIN14 1
CDIN14 q_din14 0 10f
RDIN14 q_din14 0 100meg
FDIN15 q_din15 0 VDIN15 1
CDIN15 q_din15 0 10f
RDIN15 q_din15 0 100meg
FTRIM0 q_trim0 0 VTRIM0 1
CTRIM0 q_trim0 0 10f
RTRIM0 q_trim0 0 100meg
FTRIM1 q_trim1 0 VTRIM1 1
CTRIM1 q_trim1 0 10f
RTRIM1 q_trim1 0 100meg
FTRIM2 q_trim2 0 VTRIM2 1
CTRIM2 q_trim2 0 10f
RTRIM2 q_trim2 0 100meg
FTRIM3 q_trim3 0 VTRIM3 1
CTRIM3 q_trim3 0 10f
RTRIM3 q_trim3 0 100meg
FTRIM4 q_trim4 0 VTRIM4 1
CTRIM4 q_trim4 0 10f
RTRIM4 q_trim4 0 100meg
FTEST q_test 0 VTEST 1
CTEST q_test 0 10f
RTEST q_test 0 100meg
FBIST_CODE0 q_bist_code0 0 VBIST_CODE0 1
CBIST_CODE0 q_bist_code0 0 10f
RBIST_CODE0 q_bist_code0 0 100meg
FBIST_CODE1 q_bist_code1 0 VBIST_CODE1 1
CBIST_CODE1 q_bist_code1 0 10f
RBIST_CODE1 q_bist_code1 0 100meg
FBIST_CODE2 q_bist_code2 0 VBIST_CODE2 1
CBIST_CODE2 q_bist_code2 0 10f
RBIST_CODE2 q_bist_code2 0 100meg
FBIST_CODE3 q_bist_code3 0 VBIST_CODE3 1
CBIST_CODE3 q_bist_code3 0 10f
RBIST_CODE3 q_bist_code3 0 100meg
FBIST_CODE4 q_bist_code4 0 VBIST_CODE4 1
CBIST_CODE4 q_bist_code4 0 10f
RBIST_CODE4 q_bist_code4 0 100meg

* MACRO
* DOUT is left open: the output buffers keep the pins' charge apart from the DOUT load.
.include ../cells/limnand_macro.spice
XM clk ren wen sleep addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9
+ din10 din11 din12 din13 din14 din15 trim0 trim1 trim2 trim3 trim4 test bist_code0 bist_code1
+ bist_code2 bist_code3 bist_code4 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ dout10 dout11 dout12 dout13 dout14 dout15 vddm vdda 0 limnand_macro

* PRESET
.include zero_preset.inc

* MEASUREMENT
* A pin's capacitance is the charge its source delivers over a rising or a falling edge
* and the 2 ns that follow, divided by VDD, so it includes the Miller charge of the gates
* that switch behind it. A pin takes the larger of its two edges and a group its largest
* pin. A missing pin current, a run that stops early or a pin that draws no charge prints
* an error and no figures.
.control
save vddm q_clk q_ren q_wen q_sleep q_addr0 q_addr1 q_addr2 q_addr3 q_din0 q_din1 q_din2 q_din3
+ q_din4 q_din5 q_din6 q_din7 q_din8 q_din9 q_din10 q_din11 q_din12 q_din13 q_din14 q_din15
+ q_trim0 q_trim1 q_trim2 q_trim3 q_trim4 q_test q_bist_code0 q_bist_code1 q_bist_code2
+ q_bist_code3 q_bist_code4
tran 0.5n 152n
set pins = ( clk ren wen sleep addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7
+ din8 din9 din10 din11 din12 din13 din14 din15 trim0 trim1 trim2 trim3 trim4 test bist_code0
+ bist_code1 bist_code2 bist_code3 bist_code4 )
compose sizes values 1 1 1 1 4 16 5 1 5
let supply = vecmax(v(vddm))
let present = 0
let slot = 0
while slot < 35
  let k = slot + 1
  set pin = $pins[$&k]
  let present = present + (length(v(q_{$pin})) gt 0)
  let slot = slot + 1
end
let missing = (present ne 35) | (time[length(time) - 1] lt 150n)
let smallest = 1
let slot = 0
let g = 0
foreach group clk ren wen sleep addr din trim test bist_code
  let largest = 0
  let n = 0
  while (n < sizes[g]) & (missing eq 0)
    let k = slot + 1
    set pin = $pins[$&k]
    let rise_at = 10n + 4n*slot
    let fall_at = rise_at + 2n
    let settled = fall_at + 2n
    meas tran q_before find v(q_{$pin}) at=$&rise_at
    meas tran q_high find v(q_{$pin}) at=$&fall_at
    meas tran q_after find v(q_{$pin}) at=$&settled
    let rise_ff = 10*(q_high - q_before)/supply
    let fall_ff = 10*(q_high - q_after)/supply
    echo pin $pin rise_ff $&rise_ff fall_ff $&fall_ff
    if rise_ff gt largest
      let largest = rise_ff
    end
    if fall_ff gt largest
      let largest = fall_ff
    end
    if rise_ff lt smallest
      let smallest = rise_ff
    end
    if fall_ff lt smallest
      let smallest = fall_ff
    end
    let slot = slot + 1
    let n = n + 1
  end
  let cap_{$group}_ff = largest
  let g = g + 1
end
if missing | (smallest lt 0.1)
  echo Error: the pin check lacks a pin current or a charge or the run stopped early and gives no figures
else
  print cap_clk_ff cap_ren_ff cap_wen_ff cap_sleep_ff cap_test_ff
  print cap_addr_ff cap_din_ff cap_trim_ff cap_bist_code_ff
end
.endc

.end
