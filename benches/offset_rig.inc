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
