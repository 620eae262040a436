Limnand standby current with the clock stopped, asleep and awake

.include trim_code.inc
.param tr=100p
.param wake_time=300n
.param stop_time=600n
.csparam wake={wake_time}
.csparam run_end={stop_time}

* SUPPLIES
* Every block of the VDD rail has a source of its own, and the rail is their sum.
VDDA vdda 0 {vdd}
VDDB vdd 0 {vdd}
VCONTROL vdd_control 0 {vdd}
VTIMER vdd_timer 0 {vdd}
VDECODER vdd_decoder 0 {vdd}
VPRECHARGE vdd_precharge 0 {vdd}
VWRITE vdd_write 0 {vdd}
VMUX vdd_mux 0 {vdd}
VDAC vdd_dac 0 {vdd}
VCOMPARATOR vdd_comparator 0 {vdd}
VOUTPUT vdd_output 0 {vdd}

* STIMULUS
* One rising edge at 5 ns latches SLEEP high, then the clock stays low. SLEEP falls at
* wake_time with the clock still stopped, and the open latch passes it to EN.
VCK ck_s 0 pwl(0 0 5n 0 {5n+tr} {vdd} 15n {vdd} {15n+tr} 0)
VSLEEP sleep_s 0 pwl(0 {vdd} {wake_time} {vdd} {wake_time+tr} 0)
VLOW low_s 0 0
XBCK clk ck_s vdd 0 sg13g2_buf_2
XBSLEEP sleep sleep_s vdd 0 sg13g2_buf_2
XBLOW low low_s vdd 0 sg13g2_buf_4

* TRIM CODE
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

* MACRO
* REN, WEN, ADDR, DIN, TEST and BIST_CODE are low throughout.
.include standby_macro.inc
XM clk low low sleep low low low low low low low low low low low low low low low low low low low low
+ trim0 trim1 trim2 trim3 trim4 low low low low low low dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdda 0 vdd_control vdd_timer
+ vdd_decoder vdd_precharge vdd_write vdd_mux vdd_dac vdd_comparator vdd_output limnand_macro_split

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

* STORED STATE
* Every cell holds 0, the array's worst pattern at ff_hot, and the comparators' output
* latches hold 0x5555 as after a read. Without the latch presets the operating point
* leaves each SR latch at its midpoint and the DOUT buffers draw crossover current.
.include zero_preset.inc
.ic v(xm.saq0)={vdd} v(xm.saq1)=0 v(xm.saq2)={vdd} v(xm.saq3)=0 v(xm.saq4)={vdd} v(xm.saq5)=0 v(xm.saq6)={vdd} v(xm.saq7)=0 v(xm.saq8)={vdd} v(xm.saq9)=0 v(xm.saq10)={vdd} v(xm.saq11)=0 v(xm.saq12)={vdd} v(xm.saq13)=0 v(xm.saq14)={vdd} v(xm.saq15)=0
.ic v(xm.saqb0)=0 v(xm.saqb1)={vdd} v(xm.saqb2)=0 v(xm.saqb3)={vdd} v(xm.saqb4)=0 v(xm.saqb5)={vdd} v(xm.saqb6)=0 v(xm.saqb7)={vdd} v(xm.saqb8)=0 v(xm.saqb9)={vdd} v(xm.saqb10)=0 v(xm.saqb11)={vdd} v(xm.saqb12)=0 v(xm.saqb13)={vdd} v(xm.saqb14)=0 v(xm.saqb15)={vdd}

.save i(vdda) i(vcontrol) i(vtimer) i(vdecoder) i(vprecharge) i(vwrite) i(vmux) i(vdac)
+ i(vcomparator) i(voutput) v(vdd) v(xm.vref) v(xm.en) v(dout0) v(dout1)
.save i(v.xm.virbl0) i(v.xm.virbl1) i(v.xm.virbl2) i(v.xm.virbl3) i(v.xm.virbl4) i(v.xm.virbl5)
+ i(v.xm.virbl6) i(v.xm.virbl7) i(v.xm.virbl8) i(v.xm.virbl9) i(v.xm.virbl10) i(v.xm.virbl11)
+ i(v.xm.virbl12) i(v.xm.virbl13) i(v.xm.virbl14) i(v.xm.virbl15)
.save i(v.xm.viwbl0) i(v.xm.viwbl1) i(v.xm.viwbl2) i(v.xm.viwbl3) i(v.xm.viwbl4) i(v.xm.viwbl5)
+ i(v.xm.viwbl6) i(v.xm.viwbl7) i(v.xm.viwbl8) i(v.xm.viwbl9) i(v.xm.viwbl10) i(v.xm.viwbl11)
+ i(v.xm.viwbl12) i(v.xm.viwbl13) i(v.xm.viwbl14) i(v.xm.viwbl15)
.save i(v.xm.viwblb0) i(v.xm.viwblb1) i(v.xm.viwblb2) i(v.xm.viwblb3) i(v.xm.viwblb4)
+ i(v.xm.viwblb5) i(v.xm.viwblb6) i(v.xm.viwblb7) i(v.xm.viwblb8) i(v.xm.viwblb9) i(v.xm.viwblb10)
+ i(v.xm.viwblb11) i(v.xm.viwblb12) i(v.xm.viwblb13) i(v.xm.viwblb14) i(v.xm.viwblb15)

.control
tran 2n $&run_end

* VECTORS PRESENT
* A let that names a missing vector fails and leaves the count short.
let present = 0
let present = present + (length(i(vdda)) gt 0) + (length(i(vcontrol)) gt 0) + (length(i(vtimer)) gt 0)
let present = present + (length(i(vdecoder)) gt 0) + (length(i(vprecharge)) gt 0) + (length(i(vwrite)) gt 0)
let present = present + (length(i(vmux)) gt 0) + (length(i(vdac)) gt 0) + (length(i(vcomparator)) gt 0)
let present = present + (length(i(voutput)) gt 0) + (length(v(xm.vref)) gt 0) + (length(v(vdd)) gt 0)
let rbl = 0 * time
let wbl = 0 * time
let wblb = 0 * time
let column = 0
while column < 16
  let rbl = rbl + i(v.xm.virbl$&column)
  let wbl = wbl + i(v.xm.viwbl$&column)
  let wblb = wblb + i(v.xm.viwblb$&column)
  let present = present + 3
  let column = column + 1
end
let missing = present ne 60

* CURRENT OF EACH BLOCK
* A supply source reads negative as it delivers, and a line ammeter positive into the
* array, so each line's leakage is moved from the block that holds the line to the array.
let array = -i(vdda) + rbl + wbl + wblb
let precharge = -i(vprecharge) - rbl
let write_drivers = -i(vwrite) - wbl - wblb
let comparators = -i(vcomparator)
let dac = -i(vdac)
let control = -i(vcontrol)
let decoder = -i(vdecoder)
let timer = -i(vtimer)
let mux = -i(vmux)
let output = -i(voutput)
let periphery = control + decoder + timer + mux + output
let rail_vdd = precharge + write_drivers + comparators + dac + periphery + rbl + wbl + wblb
let rail_vdda = -i(vdda)

* RUN END
let end_time = time[length(time) - 1]
if end_time lt run_end - 1n
  let missing = 1
end

* WINDOWS
* Asleep from 100 ns before the wake-up and awake over the last 100 ns, each beside an
* earlier window of the same length that shows whether the currents have settled.
let sleep_from = wake - 100n
let sleep_to = wake - 5n
let sleep_early_from = wake - 200n
let sleep_early_to = wake - 105n
let awake_from = run_end - 100n
let awake_to = run_end - 5n
let awake_early_from = run_end - 200n
let awake_early_to = run_end - 105n
meas tran vdd_sleep avg rail_vdd from=$&sleep_from to=$&sleep_to
meas tran vdda_sleep avg rail_vdda from=$&sleep_from to=$&sleep_to
meas tran vdd_sleep_early avg rail_vdd from=$&sleep_early_from to=$&sleep_early_to
meas tran vdda_sleep_early avg rail_vdda from=$&sleep_early_from to=$&sleep_early_to
meas tran array_sleep avg array from=$&sleep_from to=$&sleep_to
meas tran precharge_sleep avg precharge from=$&sleep_from to=$&sleep_to
meas tran comparators_sleep avg comparators from=$&sleep_from to=$&sleep_to
meas tran write_drivers_sleep avg write_drivers from=$&sleep_from to=$&sleep_to
meas tran dac_sleep avg dac from=$&sleep_from to=$&sleep_to
meas tran periphery_sleep avg periphery from=$&sleep_from to=$&sleep_to
meas tran control_sleep avg control from=$&sleep_from to=$&sleep_to
meas tran decoder_sleep avg decoder from=$&sleep_from to=$&sleep_to
meas tran timer_sleep avg timer from=$&sleep_from to=$&sleep_to
meas tran mux_sleep avg mux from=$&sleep_from to=$&sleep_to
meas tran output_sleep avg output from=$&sleep_from to=$&sleep_to
meas tran vref_sleep avg v(xm.vref) from=$&sleep_from to=$&sleep_to
meas tran vdd_awake avg rail_vdd from=$&awake_from to=$&awake_to
meas tran vdda_awake avg rail_vdda from=$&awake_from to=$&awake_to
meas tran vdd_awake_early avg rail_vdd from=$&awake_early_from to=$&awake_early_to
meas tran vdda_awake_early avg rail_vdda from=$&awake_early_from to=$&awake_early_to
meas tran array_awake avg array from=$&awake_from to=$&awake_to
meas tran precharge_awake avg precharge from=$&awake_from to=$&awake_to
meas tran comparators_awake avg comparators from=$&awake_from to=$&awake_to
meas tran write_drivers_awake avg write_drivers from=$&awake_from to=$&awake_to
meas tran dac_awake avg dac from=$&awake_from to=$&awake_to
meas tran periphery_awake avg periphery from=$&awake_from to=$&awake_to
meas tran vref_awake avg v(xm.vref) from=$&awake_from to=$&awake_to
meas tran supply avg v(vdd) from=$&awake_from to=$&awake_to

* SETTLING
* A rail whose two windows differ by more than 2% and 1 nA is still moving.
let drift = 0
if abs(vdd_sleep - vdd_sleep_early) gt 0.02 * abs(vdd_sleep) + 1n
  let drift = 1
end
if abs(vdda_sleep - vdda_sleep_early) gt 0.02 * abs(vdda_sleep) + 1n
  let drift = 1
end
if abs(vdd_awake - vdd_awake_early) gt 0.02 * abs(vdd_awake) + 1n
  let drift = 1
end
if abs(vdda_awake - vdda_awake_early) gt 0.02 * abs(vdda_awake) + 1n
  let drift = 1
end

* FIGURES
* Rails in uA, blocks in nA. vref_gap_sleep_mv is VDD - VREF while asleep.
let vdd_ua = 1e6 * vdd_sleep
let vdda_ua = 1e6 * vdda_sleep
let array_na = 1e9 * array_sleep
let precharge_na = 1e9 * precharge_sleep
let comparators_na = 1e9 * comparators_sleep
let write_drivers_na = 1e9 * write_drivers_sleep
let dac_na = 1e9 * dac_sleep
let periphery_na = 1e9 * periphery_sleep
let control_na = 1e9 * control_sleep
let decoder_na = 1e9 * decoder_sleep
let timer_na = 1e9 * timer_sleep
let mux_na = 1e9 * mux_sleep
let output_na = 1e9 * output_sleep
let vref_gap_sleep_mv = 1000 * (supply - vref_sleep)
let vdd_awake_ua = 1e6 * vdd_awake
let vdda_awake_ua = 1e6 * vdda_awake
let array_awake_na = 1e9 * array_awake
let precharge_awake_na = 1e9 * precharge_awake
let comparators_awake_na = 1e9 * comparators_awake
let write_drivers_awake_na = 1e9 * write_drivers_awake
let dac_awake_na = 1e9 * dac_awake
let periphery_awake_na = 1e9 * periphery_awake
let vref_awake_mv = 1000 * vref_awake
if missing
  echo Error: the standby run lacks a vector or stopped early, so it gives no figures
else
  if drift
    echo Error: the standby currents had not settled in their windows, so it gives no figures
  else
    print vdd_ua vdda_ua vref_gap_sleep_mv
    print array_na precharge_na comparators_na write_drivers_na dac_na periphery_na
    print control_na decoder_na timer_na mux_na output_na
    print vdd_awake_ua vdda_awake_ua vref_awake_mv
    print array_awake_na precharge_awake_na comparators_awake_na write_drivers_awake_na
    print dac_awake_na periphery_awake_na
  end
end
.endc

.end
