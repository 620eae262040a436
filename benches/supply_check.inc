* SUPPLY CHECK
* Needs the macro's rail sources VDDM (VDD) and VDDA and the pattern's 20 ns cycle, with
* back-to-back reads in cycles 4 to 7 and writes of the inverse in cycles 8 to 11. Currents
* and energies include the DAC's static current. A missing rail prints an error and no
* figures.
let present = 0
let present = present + (length(i(vddm)) gt 0)
let present = present + (length(i(vdda)) gt 0)
let present = present + (length(v(vdd)) gt 0)
if present ne 3
  echo Error: the supply check lacks a rail current or VDD and gives no figures
else

  * RAIL CURRENTS IN CONTINUOUS READ
  meas tran iperiph avg vddm#branch from=85n to=165n
  meas tran iarray avg vdda#branch from=85n to=165n
  let idd_ua = -1e6*(iperiph + iarray)
  let idd_vdd_ua = -1e6*iperiph
  let idd_vdda_ua = -1e6*iarray

  * RAIL CURRENTS IN CONTINUOUS WRITE
  meas tran iperiph_write avg vddm#branch from=165n to=245n
  meas tran iarray_write avg vdda#branch from=165n to=245n
  let idd_write_vdd_ua = -1e6*iperiph_write
  let idd_write_vdda_ua = -1e6*iarray_write

  * ENERGY A CYCLE
  let supply = vecmax(v(vdd))
  let read_pj = 1e12*supply*20n*(-iperiph - iarray)
  let write_pj = 1e12*supply*20n*(-iperiph_write - iarray_write)
  print idd_ua read_pj write_pj
  print idd_vdd_ua idd_vdda_ua idd_write_vdd_ua idd_write_vdda_ua
end
