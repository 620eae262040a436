Limnand read pattern under supply ripple

.param tr=100p
.param ripple_delay_ns=0
.param ripple=60m

* SUPPLIES
* 25 MHz square ripple with 1 ns edges on both macro rails, free of the clock.
VDDM vddm 0 pulse({vdd-ripple/2} {vdd+ripple/2} {ripple_delay_ns*1n} 1n 1n 19n 40n)
VDDA vdda 0 pulse({vdd-ripple/2} {vdd+ripple/2} {ripple_delay_ns*1n} 1n 1n 19n 40n)
VDDB vdd 0 {vdd}

.include pattern_body.inc

.end
