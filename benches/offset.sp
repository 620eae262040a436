limnand comparator offset by bisection

.param vcm_ratio=0.5
.csparam vref_level={vcm_ratio*vdd}
.csparam supply_level={vdd}

* SUPPLY
VDD vdd 0 {vdd}

* SENSE ENABLES
* The macro's sense timer, with its race replica on the reference input. Its
* buffers drive 16 comparators, so the other 15 comparators and the row wire
* are added as capacitance, sized so that SAE rises in 158 ps and SAEB falls in
* 99 ps (10 to 90%, tt), against 156 and 99 ps in the macro. The first SAE pulse
* is short so that the bitline has settled from its fall kick by the second
* rise.
VCLK clk 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 8n 0 8.1n {vdd} 11n {vdd} 11.1n 0)
XSAEIN saei clk vdd 0 sg13g2_buf_2
XTIMER saei inm sae saeb vdd 0 limnand_sense_timer
CSAE sae 0 180f    $ the SAE NMOS is 4 um wide in each of the 15
CSAEB saeb 0 145f

* BITLINE INPUT
* The source resistance stands in for the keeper. One wide off NMOS carries
* the junctions of the 16 read-port drains, and 56 um of Metal2 is added.
* The first SAE cycle of every step reads the preset bit (a 0 here, a 1 after
* the control section alters VPRESET), because the decision depends on the bit
* that the latch holds from the read before. The preset ends once the first
* decision is held, and the bitline's time constant is about 0.7 ns, so INP has
* settled within 0.2 mV by the second SAE rise.
VINP inp_level 0 DC {vcm_ratio*vdd}
VPRESET inp_source inp_level PWL(0 -0.15 2.4n -0.15 2.5n 0)
RINP inp_source inp 20k
XDRAINS inp 0 0 0 sg13_lv_nmos w=8u l=0.13u
CINP inp 0 5.2f

* REFERENCE INPUT
* DAC-like source resistance and 1 pF decap, split between the rails in the
* ratio VREF to VDD.
VINM inm_source 0 DC {vcm_ratio*vdd}
RINM inm_source inm 10k
CREFH inm vdd {1p*(1-vcm_ratio)}
CREFL inm 0 {1p*vcm_ratio}

* COMPARATOR AND LOADS
* Q and QB each drive an sg13g2_buf_2, as the DOUT buffer and its twin in the macro.
XDUT inp inm sae saeb q qb vdd 0 limnand_comparator
XQLOAD q_load q vdd 0 sg13g2_buf_2
XQBLOAD qb_load qb vdd 0 sg13g2_buf_2

.save v(q)

.control
set noaskquit

* BISECTION
* Each step is a short run of two SAE cycles, with the INP source altered in
* place so that the mismatch draw of the run is kept. Q is read after the
* second cycle's SAE has fallen, so the decision must also have been held.
* Passes 1 and 2 follow a read-0 and must agree, pass 3 follows a read-1.
set stopped = 0
let failed = 0
let pass = 1
while pass le 3
  if pass = 3
    alter @vpreset[pwl] = [ 0 0.15 2.4n 0.15 2.5n 0 ]
  end
  set low = -0.128
  set high = 0.128
  let step = 0
  while step lt 9
    let middle = ($low + $high) / 2
    let level = vref_level + middle
    alter vinp dc = $&level
    * A 35 ps largest step: at the default of 50 ps (the print step) gear and
    * KLU stopped some runs at the SAE input buffer's edge (time step too small).
    tran 50p 13n 0 35p

    * A run that stops early (time step too small) leaves Q at an earlier
    * instant, so the step is void.
    if time[length(time) - 1] lt 12.9n
      set stopped = 1
    end

    let decision = v(q)[length(v(q)) - 1]
    if decision gt supply_level / 2
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    destroy all
    let step = step + 1
  end

  * A search that never turned is no measurement (a dead or missing output,
  * or an offset outside the range), so it prints no figures.
  let found = 1000 * ($low + $high) / 2
  if abs(found) gt 127.5
    echo Error: the search of pass $&pass reached the end of its range
    let failed = 1
  end
  if pass = 1
    set first_mv = "$&found"
  end
  if pass = 2
    set second_mv = "$&found"
  end
  if pass = 3
    set after_one_mv = "$&found"
  end
  let pass = pass + 1
end

* RESULTS
if $stopped = 1
  echo Error: a transient run stopped before its end
  let failed = 1
end
if failed = 0
  let offset_mv = $first_mv
  let repeat_mv = abs($second_mv - $first_mv)
  let offset_after_one_mv = $after_one_mv
  let history_mv = $after_one_mv - $first_mv
  print offset_mv
  print repeat_mv
  print offset_after_one_mv
  print history_mv
else
  echo Error: no offset was measured
end
.endc

.end
