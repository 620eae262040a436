limnand sense range of 16 comparators on one reference

* SUPPLY
VDD vdd 0 {vdd}

* DAC AND CODE
VCODE0 code0_in 0 DC 0
VCODE1 code1_in 0 DC 0
VCODE2 code2_in 0 DC 0
VCODE3 code3_in 0 DC 0
VCODE4 code4_in 0 DC 0
XCODE0 d0 code0_in vdd 0 sg13g2_buf_1
XCODE1 d1 code1_in vdd 0 sg13g2_buf_1
XCODE2 d2 code2_in vdd 0 sg13g2_buf_1
XCODE3 d3 code3_in vdd 0 sg13g2_buf_1
XCODE4 d4 code4_in vdd 0 sg13g2_buf_1
XDAC d0 d1 d2 d3 d4 vdd vref vdd 0 limnand_dac
CVREF vref 0 5.2f   $ 56 um of Metal2 along the comparator row

* FLOOR PULL
* Open in cases 1 and 2. Case 3 pulls VREF 30 mV below its code-31 level
* through 100k, which leaves the DAC's decap and lowers its impedance by
* about a tenth.
VPULL pull 0 DC 0
RPULL pull vref 1e12

* SENSE ENABLES
* The macro's sense timer on VREF. Two sense cycles are run, with the bitline
* levels swapped between them.
VCLK clk 0 PULSE(0 {vdd} 3.5n 100p 100p 5.5n 10n)
XSAEIN saei clk vdd 0 sg13g2_buf_2
XTIMER saei vref sae saeb vdd 0 limnand_sense_timer
CSAE sae 0 4f
CSAEB saeb 0 4f

* BITLINES
* Each level comes from a source through 20k, which stands in for the keeper,
* with the junctions of 16 read-port drains in one wide off NMOS and 56 um
* of Metal2. The levels are set by the control section.
VBL0 bl0_source 0 PULSE(0 0 10n 100p 100p 20n 40n)
RBL0 bl0_source bl0 20k
XDRAIN0 bl0 0 0 0 sg13_lv_nmos w=8u l=0.13u
CBL0 bl0 0 5.2f
VBL1 bl1_source 0 PULSE(0 0 10n 100p 100p 20n 40n)
RBL1 bl1_source bl1 20k
XDRAIN1 bl1 0 0 0 sg13_lv_nmos w=8u l=0.13u
CBL1 bl1 0 5.2f
VBL2 bl2_source 0 PULSE(0 0 10n 100p 100p 20n 40n)
RBL2 bl2_source bl2 20k
XDRAIN2 bl2 0 0 0 sg13_lv_nmos w=8u l=0.13u
CBL2 bl2 0 5.2f
VBL3 bl3_source 0 PULSE(0 0 10n 100p 100p 20n 40n)
RBL3 bl3_source bl3 20k
XDRAIN3 bl3 0 0 0 sg13_lv_nmos w=8u l=0.13u
CBL3 bl3 0 5.2f
VBL4 bl4_source 0 PULSE(0 0 10n 100p 100p 20n 40n)
RBL4 bl4_source bl4 20k
XDRAIN4 bl4 0 0 0 sg13_lv_nmos w=8u l=0.13u
CBL4 bl4 0 5.2f
VBL5 bl5_source 0 PULSE(0 0 10n 100p 100p 20n 40n)
RBL5 bl5_source bl5 20k
XDRAIN5 bl5 0 0 0 sg13_lv_nmos w=8u l=0.13u
CBL5 bl5 0 5.2f
VBL6 bl6_source 0 PULSE(0 0 10n 100p 100p 20n 40n)
RBL6 bl6_source bl6 20k
XDRAIN6 bl6 0 0 0 sg13_lv_nmos w=8u l=0.13u
CBL6 bl6 0 5.2f
VBL7 bl7_source 0 PULSE(0 0 10n 100p 100p 20n 40n)
RBL7 bl7_source bl7 20k
XDRAIN7 bl7 0 0 0 sg13_lv_nmos w=8u l=0.13u
CBL7 bl7 0 5.2f
VBL8 bl8_source 0 PULSE(0 0 10n 100p 100p 20n 40n)
RBL8 bl8_source bl8 20k
XDRAIN8 bl8 0 0 0 sg13_lv_nmos w=8u l=0.13u
CBL8 bl8 0 5.2f
VBL9 bl9_source 0 PULSE(0 0 10n 100p 100p 20n 40n)
RBL9 bl9_source bl9 20k
XDRAIN9 bl9 0 0 0 sg13_lv_nmos w=8u l=0.13u
CBL9 bl9 0 5.2f
VBL10 bl10_source 0 PULSE(0 0 10n 100p 100p 20n 40n)
RBL10 bl10_source bl10 20k
XDRAIN10 bl10 0 0 0 sg13_lv_nmos w=8u l=0.13u
CBL10 bl10 0 5.2f
VBL11 bl11_source 0 PULSE(0 0 10n 100p 100p 20n 40n)
RBL11 bl11_source bl11 20k
XDRAIN11 bl11 0 0 0 sg13_lv_nmos w=8u l=0.13u
CBL11 bl11 0 5.2f
VBL12 bl12_source 0 PULSE(0 0 10n 100p 100p 20n 40n)
RBL12 bl12_source bl12 20k
XDRAIN12 bl12 0 0 0 sg13_lv_nmos w=8u l=0.13u
CBL12 bl12 0 5.2f
VBL13 bl13_source 0 PULSE(0 0 10n 100p 100p 20n 40n)
RBL13 bl13_source bl13 20k
XDRAIN13 bl13 0 0 0 sg13_lv_nmos w=8u l=0.13u
CBL13 bl13 0 5.2f
VBL14 bl14_source 0 PULSE(0 0 10n 100p 100p 20n 40n)
RBL14 bl14_source bl14 20k
XDRAIN14 bl14 0 0 0 sg13_lv_nmos w=8u l=0.13u
CBL14 bl14 0 5.2f
VBL15 bl15_source 0 PULSE(0 0 10n 100p 100p 20n 40n)
RBL15 bl15_source bl15 20k
XDRAIN15 bl15 0 0 0 sg13_lv_nmos w=8u l=0.13u
CBL15 bl15 0 5.2f

* COMPARATORS AND LOADS
* Q and QB each drive an sg13g2_buf_2, as the DOUT buffer and its twin in the macro.
XCMP0 bl0 vref sae saeb q0 qb0 vdd 0 limnand_comparator
XCMP1 bl1 vref sae saeb q1 qb1 vdd 0 limnand_comparator
XCMP2 bl2 vref sae saeb q2 qb2 vdd 0 limnand_comparator
XCMP3 bl3 vref sae saeb q3 qb3 vdd 0 limnand_comparator
XCMP4 bl4 vref sae saeb q4 qb4 vdd 0 limnand_comparator
XCMP5 bl5 vref sae saeb q5 qb5 vdd 0 limnand_comparator
XCMP6 bl6 vref sae saeb q6 qb6 vdd 0 limnand_comparator
XCMP7 bl7 vref sae saeb q7 qb7 vdd 0 limnand_comparator
XCMP8 bl8 vref sae saeb q8 qb8 vdd 0 limnand_comparator
XCMP9 bl9 vref sae saeb q9 qb9 vdd 0 limnand_comparator
XCMP10 bl10 vref sae saeb q10 qb10 vdd 0 limnand_comparator
XCMP11 bl11 vref sae saeb q11 qb11 vdd 0 limnand_comparator
XCMP12 bl12 vref sae saeb q12 qb12 vdd 0 limnand_comparator
XCMP13 bl13 vref sae saeb q13 qb13 vdd 0 limnand_comparator
XCMP14 bl14 vref sae saeb q14 qb14 vdd 0 limnand_comparator
XCMP15 bl15 vref sae saeb q15 qb15 vdd 0 limnand_comparator
XQLOAD0 q0_load q0 vdd 0 sg13g2_buf_2
XQBLOAD0 qb0_load qb0 vdd 0 sg13g2_buf_2
XQLOAD1 q1_load q1 vdd 0 sg13g2_buf_2
XQBLOAD1 qb1_load qb1 vdd 0 sg13g2_buf_2
XQLOAD2 q2_load q2 vdd 0 sg13g2_buf_2
XQBLOAD2 qb2_load qb2 vdd 0 sg13g2_buf_2
XQLOAD3 q3_load q3 vdd 0 sg13g2_buf_2
XQBLOAD3 qb3_load qb3 vdd 0 sg13g2_buf_2
XQLOAD4 q4_load q4 vdd 0 sg13g2_buf_2
XQBLOAD4 qb4_load qb4 vdd 0 sg13g2_buf_2
XQLOAD5 q5_load q5 vdd 0 sg13g2_buf_2
XQBLOAD5 qb5_load qb5 vdd 0 sg13g2_buf_2
XQLOAD6 q6_load q6 vdd 0 sg13g2_buf_2
XQBLOAD6 qb6_load qb6 vdd 0 sg13g2_buf_2
XQLOAD7 q7_load q7 vdd 0 sg13g2_buf_2
XQBLOAD7 qb7_load qb7 vdd 0 sg13g2_buf_2
XQLOAD8 q8_load q8 vdd 0 sg13g2_buf_2
XQBLOAD8 qb8_load qb8 vdd 0 sg13g2_buf_2
XQLOAD9 q9_load q9 vdd 0 sg13g2_buf_2
XQBLOAD9 qb9_load qb9 vdd 0 sg13g2_buf_2
XQLOAD10 q10_load q10 vdd 0 sg13g2_buf_2
XQBLOAD10 qb10_load qb10 vdd 0 sg13g2_buf_2
XQLOAD11 q11_load q11 vdd 0 sg13g2_buf_2
XQBLOAD11 qb11_load qb11 vdd 0 sg13g2_buf_2
XQLOAD12 q12_load q12 vdd 0 sg13g2_buf_2
XQBLOAD12 qb12_load qb12 vdd 0 sg13g2_buf_2
XQLOAD13 q13_load q13 vdd 0 sg13g2_buf_2
XQBLOAD13 qb13_load qb13 vdd 0 sg13g2_buf_2
XQLOAD14 q14_load q14 vdd 0 sg13g2_buf_2
XQBLOAD14 qb14_load qb14 vdd 0 sg13g2_buf_2
XQLOAD15 q15_load q15 vdd 0 sg13g2_buf_2
XQBLOAD15 qb15_load qb15 vdd 0 sg13g2_buf_2

.save v(vref) v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7) v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13) v(q14) v(qb14) v(q15) v(qb15)

.param sweep_code=-1
.csparam supply_level={vdd}
.csparam sweep_code={sweep_code}

.control
set noaskquit
set errors = 0
set highest = 0
set void = 0

* CASES
* Case 1 is code 31 with the inputs 80 mV either side of VREF. Case 2 is the
* highest-VREF code with VREF at or below VDD - 120 mV, with a 1 at VDD - 40 mV
* and a 0 at VREF - 80 mV. Case 3 is VREF 30 mV below code 31, with the inputs
* 80 mV either side. Even comparators see a 1 first, odd ones a 0. A sweep_code
* of 0 or more runs case 4 alone, that code with the inputs 80 mV either side
* and the 1 at most VDD - 40 mV (make sense-sweep).
let case = 1
let last_case = 3
if sweep_code ge 0
  let case = 4
  let last_case = 4
end
while case le last_case

  * CODE
  if case = 2
    set code = 0
  else
    set code = 31
  end
  if case = 4
    let sweep = sweep_code
    set code = "$&sweep"
  end
  set searching = 1
  while $searching = 1
    let bit = 0
    while bit lt 5
      let value = supply_level * (floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1)))
      set name = "$&bit"
      alter vcode$name dc = $&value
      let bit = bit + 1
    end
    op
    let level_now = v(vref)
    set level = "$&level_now"
    destroy all
    if case ne 2
      set searching = 0
    else
      if $level le supply_level - 0.12
        set searching = 0
      else
        if $code ge 31
          set searching = 0
          let counted = $errors + 16
          set errors = "$&counted"
          echo "no code gives VREF at or below VDD - 120 mV"
        else
          let next = $code + 1
          set code = "$&next"
        end
      end
    end
  end

  * FLOOR
  * The pull source is found by the secant method on VREF, at most three steps
  * from two guesses, to within 0.1 mV of the target. Shell variables carry the
  * levels, because destroy removes the vectors of each operating point.
  if case = 3
    let target = $level - 0.03
    set target = "$&target"
    alter rpull = 100k
    set pull_a = $level
    set vref_a = $level
    let guess = $level - 0.5
    set pull_b = "$&guess"
    alter vpull dc = $pull_b
    op
    let found = v(vref)
    set vref_b = "$&found"
    destroy all
    let iteration = 0
    while iteration lt 3
      let missed = abs($vref_b - $target)
      if missed lt 0.01m
        break
      end
      let guess = $pull_b + ($target - $vref_b) * ($pull_b - $pull_a) / ($vref_b - $vref_a)
      set pull_a = $pull_b
      set vref_a = $vref_b
      set pull_b = "$&guess"
      alter vpull dc = $pull_b
      op
      let found = v(vref)
      set vref_b = "$&found"
      destroy all
      let iteration = iteration + 1
    end
    let missed = abs($vref_b - $target)
    if missed gt 0.1m
      echo Error: the floor pull missed its target by more than 0.1 mV
      set void = 1
    end
    set level = $vref_b
  end

  * LEVELS
  if case = 2
    let one = supply_level - 0.04
  else
    let one = $level + 0.08
  end
  if (case = 4) & (one gt supply_level - 0.04)
    let one = supply_level - 0.04
  end
  let zero = $level - 0.08
  if one gt $highest
    set highest = "$&one"
  end
  if case = 1
    let case1_code = $code
    let case1_vref_v = $level
    let case1_one_v = one
    let case1_zero_v = zero
  end
  if case = 2
    let case2_code = $code
    let case2_vref_v = $level
    let case2_one_v = one
    let case2_zero_v = zero
  end
  if case = 3
    let case3_code = $code
    let case3_vref_v = $level
    let case3_one_v = one
    let case3_zero_v = zero
  end
  if case = 4
    let case4_code = $code
    let case4_vref_v = $level
    let case4_one_v = one
    let case4_zero_v = zero
  end
  let index = 0
  while index lt 16
    set name = "$&index"
    if index - 2 * floor(index / 2) = 0
      alter vbl$name pulse = [ $&one $&zero 10n 100p 100p 20n 40n ]
    else
      alter vbl$name pulse = [ $&zero $&one 10n 100p 100p 20n 40n ]
    end
    let index = index + 1
  end

  * DECISIONS
  * Q is read late in each cycle, after SAE has fallen, so a decision that is
  * not held also counts as an error. At the default largest step of 50 ps
  * (the print step) gear and KLU stopped a mismatch sample on a code buffer as
  * the comparators fired, so the step is 35 ps, and a run that stops early
  * gives no figures.
  tran 50p 20n 0 35p
  if time[length(time) - 1] lt 19.9n
    echo Error: a transient run stopped before its end
    set void = 1
  end
  linearize
  let first = floor(9.8n / 50p + 0.5)
  let second = floor(19.8n / 50p + 0.5)
  let half = supply_level / 2
  let wrong = 0
  let seen = 0
  let index = 0
  while index lt 16
    set name = "$&index"
    let seen = seen + (length(v(q$name)) gt 0) + (length(v(qb$name)) gt 0)
    let even = 1 - (index - 2 * floor(index / 2))
    let q_first = v(q$name)[first] gt half
    let qb_first = v(qb$name)[first] gt half
    let q_second = v(q$name)[second] gt half
    let qb_second = v(qb$name)[second] gt half
    let miss_first = abs(q_first - even) + abs(qb_first - 1 + even)
    let miss_second = abs(q_second - 1 + even) + abs(qb_second - even)
    if miss_first gt 0
      let wrong = wrong + 1
    end
    if miss_second gt 0
      let wrong = wrong + 1
    end
    let index = index + 1
  end
  if seen ne 32
    echo Error: a comparator output is missing
    set void = 1
  end
  let counted = $errors + wrong
  set errors = "$&counted"
  destroy all
  setplot const

  let case = case + 1
end

* RESULTS
let vdd_v = supply_level
let headroom_mv = 1000 * (supply_level - $highest)
let errors = $errors
if $void = 1
  echo Error: no decisions were counted
else
  print vdd_v headroom_mv
  if sweep_code ge 0
    print case4_code case4_vref_v case4_one_v case4_zero_v
  else
    print case1_code case1_vref_v case1_one_v case1_zero_v
    print case2_code case2_vref_v case2_one_v case2_zero_v
    print case3_code case3_vref_v case3_one_v case3_zero_v
  end
  print errors
end
.endc

.end
