Limnand array standby leakage, three data patterns

* KLU stops at the first time point on the extracted array, whose coupling capacitors join
* lines that the ammeters hold at VDD, so this deck keeps the SPARSE solver.
.option sparse

VSUP VDD 0 {vdd}
VGND VSS 0 0

.include $ROOT/benches/leakage_meas.inc

.control
print array_na
print vdda_na rbl_na wbl_na wblb_na
print array_na_ckb array_na_zero array_na_one
print array_na_early
.endc

.end
