Leakage measurement with a known 100 nA load on one RBL

* KLU stops at the first time point on the extracted array, whose coupling capacitors join
* lines that the ammeters hold at VDD, so this deck keeps the SPARSE solver.
.option sparse

VSUP VDD 0 {vdd}
VGND VSS 0 0

.include $ROOT/benches/leakage_meas.inc

* KNOWN LOAD
* Every pattern gets the same 100 nA step on one RBL at 25 ns, between the early and the
* late window, so the worst pattern rises by exactly the load whichever pattern it is.
ILOAD_CKB rbl3_ckb VSS PWL(0 0 25n 0 25.1n 100n)
ILOAD_ZERO rbl8_zero VSS PWL(0 0 25n 0 25.1n 100n)
ILOAD_ONE rbl13_one VSS PWL(0 0 25n 0 25.1n 100n)

.control
let delta_na = array_na - array_na_early
print delta_na
print array_na array_na_early
.endc

.end
