limnand comparator offset by bisection

.param vcm_ratio=0.5
.csparam vref_level={vcm_ratio*vdd}
.csparam supply_level={vdd}

* SUPPLY
VDD vdd 0 {vdd}

* SENSE ENABLES
* SAEB falls one dlygate4sd3 after SAE and rises with its fall. The macro's
* buffers drive 16 comparators, so the other 15 comparators' gates and the
* row wire are added as capacitance.
VCLK clk 0 PULSE(0 {vdd} 1n 100p 100p 3n 6n)
XSAEIN sae_in clk vdd 0 sg13g2_buf_2
XSAEBUF sae sae_in vdd 0 sg13g2_buf_8
XSAEDLY sae_late sae_in vdd 0 sg13g2_dlygate4sd3_1
XSAEBGATE saeb_in sae_in sae_late vdd 0 sg13g2_nand2_1
XSAEBBUF saeb saeb_in vdd 0 sg13g2_buf_8
CSAE sae 0 95f
CSAEB saeb 0 56f

* BITLINE INPUT
* The source resistance stands in for the keeper. One wide off NMOS carries
* the junctions of the 16 read-port drains, and 56 um of Metal2 is added.
* The first SAE cycle of every step reads a 0, because the decision depends
* by about 10 mV on the bit that the latch holds from the read before.
VINP inp_level 0 DC {vcm_ratio*vdd}
VPRESET inp_source inp_level PWL(0 -0.15 5.5n -0.15 5.6n 0)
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
XDUT inp inm sae saeb q qb vdd 0 limnand_comparator
XQLOAD q_load q vdd 0 sg13g2_inv_1
XQBLOAD qb_load qb vdd 0 sg13g2_inv_1

.save v(q)

.control
set noaskquit

* BISECTION
* Each step is a short run of two SAE cycles, with the INP source altered in
* place so that the mismatch draw of the run is kept. Q is read after the
* second cycle's SAE has fallen, so the decision must also have been held.
let pass = 1
while pass le 2
  set low = -0.064
  set high = 0.064
  let step = 0
  while step lt 8
    let middle = ($low + $high) / 2
    let level = vref_level + middle
    alter vinp dc = $&level
    tran 50p 12n
    let decision = v(q)[length(v(q)) - 1]
    if decision gt supply_level / 2
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    destroy all
    let step = step + 1
  end
  let found = 1000 * ($low + $high) / 2
  if pass = 1
    set first_mv = "$&found"
  else
    set second_mv = "$&found"
  end
  let pass = pass + 1
end

* RESULTS
let offset_mv = $first_mv
let repeat_mv = abs($second_mv - $first_mv)
print offset_mv
print repeat_mv
.endc

.end
