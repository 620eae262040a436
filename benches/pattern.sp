Limnand read pattern, checkerboard and inverse on words 0, 5, 10 and 15

.param tr=100p

* SUPPLIES
VDDM vddm 0 {vdd}
VDDA vdda 0 {vdd}
VDDB vdd 0 {vdd}

.include pattern_body.inc

.end
