Limnand 16 x 16 SRAM macro
==========================

Limnand is a 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2, built from 8T
cells with a decoupled read port. Each read bitline is sensed by a clocked comparator made
only of NAND2 gates, against one reference from a 5-bit NAND contention DAC that tracks
VDD. The reference code is set once at trim (1.2 V, 27 C) and held on the TRIM pins. A
test-mode mux lets the BIST sequencer (rtl/limnand_bist.sv) step the code to find the
passing window. With SLEEP high the reference is off and the macro draws only leakage.

.. list-table::
   :widths: 30 70

   * - Size
     - 16 words x 16 bits, one read or write port, one-cycle access
   * - Process and devices
     - IHP SG13G2, sg13_lv MOS, sg13g2_stdcell for decoder, control and mux
   * - Supply
     - 1.08 to 1.32 V on VDD and VDDA (one rail, VDDA a pin of its own for leakage)
   * - Temperature
     - 0 to 85 C
   * - Clock
     - 50 MHz (20 ns cycle, 50% duty)
   * - Trim code
     - 15 (window 0 to 31 at tt, trim/record.csv)
   * - Drawn area
     - Array 2643.3 um2 (57.40 x 46.05 um), precharge row 350.18 um2 (56.48 x 6.20 um). The
       comparators, DAC, decoder and control are not drawn yet.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 8 12 60

   * - Pin
     - Dir
     - Input capacitance (fF)
     - Function
   * - CLK
     - in
     - 4.52
     - Clock. The rising edge latches the inputs and starts the access
   * - ADDR[3:0]
     - in
     - 2.80
     - Word address, latched at the rising edge
   * - REN, WEN
     - in
     - 2.80
     - Read and write enables, latched at the rising edge
   * - SLEEP
     - in
     - 2.80
     - Sleep, latched at the rising edge. High with TEST low: accesses are ignored, DOUT
       and the array hold and the DAC is off
   * - DIN[15:0]
     - in
     - 2.80
     - Write data, latched at the rising edge
   * - TRIM[4:0]
     - in
     - 3.75
     - Reference code in normal operation, static
   * - TEST
     - in
     - 18.44
     - High selects BIST_CODE for the DAC and overrides SLEEP
   * - BIST_CODE[4:0]
     - in
     - 3.00
     - Reference code in test mode
   * - DOUT[15:0]
     - out
     -
     - Data of the last read, held through writes and idle cycles. Each bit is an
       sg13g2_buf_2
   * - VDD, VDDA, VSS
     - supply
     -
     - Periphery, array cells, ground

Input capacitance is the charge that a pin draws over a full rising or falling edge and
the 2 ns after it, divided by VDD, taking the larger edge and the largest pin of a group
(pin_cap bench, run P, tt, schematic with no wiring on the pins). It includes the Miller
charge of the gates that switch behind the pin. The bench holds SLEEP and CLK low, so the
input latches are transparent. ADDR, DIN, REN, WEN and SLEEP each drive one latch input,
and TEST drives the five code selectors of the trim mux, their select inverter and the EN
gate.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 60

   * - REN
     - WEN
     - SLEEP
     - TEST
     - Operation
   * - 0
     - 0
     - x
     - x
     - No operation, DOUT holds
   * - 1
     - 0
     - 0
     - x
     - Read of ADDR, DOUT valid by the next rising edge
   * - x
     - 1
     - 0
     - x
     - Write of DIN to ADDR, DOUT holds
   * - x
     - x
     - 1
     - 0
     - Asleep: no operation, DOUT and the array hold, the DAC draws no current
   * - x
     - x
     - x
     - 1
     - As with SLEEP low, with the DAC at BIST_CODE instead of TRIM

Timing
------

CLK to DOUT runs from CLK crossing half VDD at the macro pin to the last DOUT bit crossing
half VDD. It is taken over the bits whose data differs from the read before, separately
for the bits that rise and the bits that fall (pattern bench, reads back to back, code 15). The
pattern bench loads each DOUT with one sg13g2_inv_1. DOUT edges into that load are faster
than the pattern bench's time step resolves, so they are not given.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Into one sg13g2_inv_1 (run T, extracted array)
     - tt
     - ss_hot
     - ff_hot
     - sf_cold
     - fs_hot
     - ss, 1.0 V, 0 C
   * - CLK to DOUT, rising bit (ns)
     - 2.77
     - 4.26
     - 2.31
     - 3.27
     - 2.59
     - 4.75
   * - CLK to DOUT, falling bit (ns)
     - 3.15
     - 4.91
     - 2.57
     - 3.69
     - 2.93
     - 5.54
   * - Read wordline to DOUT, read_access (ns)
     - 2.68
     - 4.16
     - 2.22
     - 3.08
     - 2.52
     - 4.59

With 0.6 pF on every DOUT, the max_capacitance of sg13g2_buf_2 in the kit's Liberty, a short
read of one word gives the figures below. The 0.6 pF is placed beside the inverter of each
bit. Read access stays inside the specification's 8 ns at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Into 0.6 pF (run L, extracted array)
     - tt
     - ss_hot
     - ff_hot
   * - CLK to DOUT, rising bit (ns)
     - 3.54
     - 5.61
     - 2.90
   * - CLK to DOUT, falling bit (ns)
     - 3.77
     - 5.98
     - 3.07
   * - Read wordline to DOUT, read_access (ns)
     - 3.30
     - 5.24
     - 2.73
   * - DOUT rise, 10 to 90% (ns)
     - 1.81
     - 2.76
     - 1.32
   * - DOUT fall, 90 to 10% (ns)
     - 1.31
     - 2.11
     - 1.09

Inputs are latched at the rising edge of CLK, in latches that are transparent while CLK is
low and open again only after the wordlines have fallen. Each input must be steady from its
setup time before the rising edge to its hold time after it, both taken between half-VDD
crossings at the pins.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 58

   * - Input
     - Setup (ns)
     - Hold (ns)
     - Search, worst of ss_hot and ff_hot (ps)
   * - ADDR[3:0]
     - 0.2
     - 0.6
     - setup 97.3, hold 443.2, ss_hot, falling data
   * - DIN[15:0]
     - 0.0
     - 0.6
     - setup -136.5 (ff_hot, rising), hold 438.1 (ss_hot, falling)
   * - REN
     - 0.3
     - 0.6
     - setup 164.2 (rising), hold 422.6 (falling), ss_hot
   * - WEN
     - 0.4
     - 0.6
     - setup 204.2 (rising), hold 443.1 (falling), ss_hot
   * - SLEEP
     - 1.1
     - 0.6
     - setup 984.2 (rising), hold 443.1 (falling), ss_hot

Each value is the worst of ss_hot and ff_hot and of rising and falling data, plus 100 ps,
rounded up to the next 0.1 ns (run K). The search bisects the arrival of each input group
to 20 ps on the control block and decoder with the loads they carry in the macro. A trial
passes when the latch takes the wanted level and the cycle makes exactly the wanted access
(the wordline, the write driver's bitline or, for SLEEP, EN), starting no more than 50 ps
later than with the input far from the edge. DIN may arrive after CLK because the latches
close a few gates after it and DIN drives the write drivers directly, while ADDR, REN and
WEN must pass the decoder or the enable gates before the wordline rises. SLEEP needs the
longest setup because it reaches the REN and WEN latches through EN, which must clear them
before the enables rise.

The timing bench holds every input at a wrong value until exactly its setup time before
the edge and again from exactly its hold time after it, in a write and a read of one word
and in a write with SLEEP asserted and then released at its window. It also reads with
every input launched at the falling edge, as the BIST launches them, which the latches
allow because they stay closed until the wordline replica has fallen. The bench gives 0
errors at every corner (row timing_errors, run U).

::

                                t_su   t_h
                              |<----->|<-->|
              ____                     _____________________________           ___
  CLK             \___________________/                             \_________/
              ________________ ____________ ______________________________________
  ADDR, DIN,  ________________X_ valid ____X__ next cycle ________________________
  REN, WEN,
  SLEEP
              __________________________________________ _________________________
  DOUT        __ last read word ________________________X__ new word _____________
                                      |<- CLK to DOUT ->|

VREF must settle before the first read after a wake-up or a change of the reference code.
Writes need no wait, because they do not use VREF. A read issued earlier may return wrong
data but disturbs no cell.

.. list-table::
   :header-rows: 1
   :widths: 26 20 34 20

   * - After
     - Wait before the first read
     - Settling of VREF to within 2 mV, worst corner
     - Row, run
   * - SLEEP falls
     - 8 cycles (160 ns)
     - 54.6 ns at ss_hot, from EN rising with VREF at VDD
     - wakeup_settle, run R
   * - TRIM, TEST or BIST_CODE changes
     - 8 idle cycles (160 ns)
     - 63.4 ns at ss_hot, for a step of the whole code range or a TEST change through the
       trim mux
     - test_code_settle, run R

Both settling figures hold 16 comparators and the precharge row on VREF. At the other
corners a wake-up settles in 23.1 to 34.3 ns and a code step in 32.7 to 40.6 ns. When TEST
falls, VREF returns to the TRIM code with a time constant of at most 14.8 ns at ss_hot (row
reference_tau, run R).

SLEEP is taken by the same latch as REN and WEN, which is transparent while the clock is
low. With the clock stopped low a change of SLEEP therefore acts at once. Reads of the
checkerboard and its inverse 8 cycles after SLEEP falls give 0 errors at ss_hot and
sf_cold, and a read and a write issued while asleep leave DOUT and the array unchanged
(rows wakeup_read_errors and wakeup_asleep_ignored, run A).

At power-up VREF comes within 2 mV of its level at most 32.1 ns after the end of a 10 ns
supply ramp, at ss_hot (row reference_startup_fast, run R). On a 1 us ramp it follows VDD
through the decoupling split and settles 48.2 to 49.5 ns after VDD passes 95% (row
reference_startup, run R).

Figures at every corner
-----------------------

Corners are tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 85 C), ff_hot (ff, 1.32 V, 85 C),
sf_cold (sf, 1.08 V, 0 C) and fs_hot (fs, 1.32 V, 85 C), with the kit's worst-case
passives at the 1.08 V corners and best-case at the 1.32 V corners. Extracted means the
drawn array and precharge row from their extracted netlists (capacitance only) inside the
schematic periphery. Every figure in this section comes from run A, with three exceptions.
The array leakage at tt, ss_hot, sf_cold and fs_hot comes from run B, the start-up, tau,
code-step and wake-up rows from run R, and the kick from run T. The runs are listed at the
end.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 10 16

   * - Row
     - tt
     - ss_hot
     - ff_hot
     - sf_cold
     - fs_hot
     - Limit, netlist
   * - Read pattern errors (function)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0, extracted
   * - Read margin (mV)
     - 489.4
     - 435.6
     - 512.0
     - 406.5
     - 555.8
     - 80 or more, extracted
   * - Read access (ns)
     - 2.68
     - 4.16
     - 2.22
     - 3.08
     - 2.52
     - 8 or less, extracted
   * - Supply current, continuous read, one sg13g2_inv_1 on each DOUT, every bit toggling
       each read (uA)
     - 337.7
     - 267.9
     - 435.3
     - 281.1
     - 399.7
     - 600 or less at tt, extracted
   * - Kick on a read-1 RBL at the sense instant (mV)
     - 57.2
     - 47.5
     - 85.9
     - 43.4
     - 77.5
     - printed, extracted (run T)
   * - Array leakage (nA)
     - 7.8
     - 4.8
     - 450.9
     - 1.8
     - 158.2
     - 600 or less at ff_hot, extracted (run B)
   * - VDD - VREF at code 0 (mV)
     - 219.4
     - 180.8
     - 256.3
     - 170.4
     - 265.3
     - 150 or more, schematic
   * - VREF / VDD at code 31
     - 0.483
     - 0.479
     - 0.512
     - 0.502
     - 0.477
     - 0.4 to 0.6, schematic
   * - Largest usable DAC step (mV)
     - 21.5
     - 18.6
     - 21.8
     - 17.1
     - 25.3
     - 30 or less, schematic
   * - Reference start-up on a 1 us ramp, from 95% of VDD (ns)
     - 48.7
     - 49.5
     - 48.9
     - 48.2
     - 49.1
     - 1000 or less, schematic (run R)
   * - Reference start-up on a 10 ns ramp, from its end (ns)
     - 16.2
     - 32.1
     - 13.4
     - 21.0
     - 15.5
     - 200 or less, schematic (run R)
   * - VREF time constant (ns)
     - 8.4
     - 14.8
     - 6.2
     - 9.1
     - 8.0
     - 15 or less, schematic (run R)
   * - Code-step settling through the mux (ns)
     - 38.3
     - 63.4
     - 32.7
     - 39.1
     - 40.6
     - 160 or less, schematic (run R)
   * - Wake-up, EN rising to VREF within 2 mV (ns)
     - 29.2
     - 54.6
     - 23.1
     - 34.3
     - 28.0
     - 160 or less, schematic (run R)
   * - sense_range errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0, schematic
   * - Wrong wordline cycles (decoder_select)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0, schematic
   * - Latch release after wordline fall (ns)
     - 0.41
     - 0.65
     - 0.28
     - 0.50
     - 0.36
     - 0 or more, schematic
   * - Model margin (mV, run M)
     - 490.2
     - 436.6
     - 511.0
     - 408.0
     - 555.0
     - model
   * - Transistor reference margin (mV, run M)
     - 490.8
     - 436.7
     - 513.3
     - 407.9
     - 556.8
     - extracted
   * - Model against transistors (mV, run M)
     - 0.65
     - 0.07
     - 2.27
     - 0.07
     - 1.79
     - 15 or less, model
   * - log10 of the bit-error rate at code 15 (run M)
     - -2156
     - -1880
     - -1841
     - -1563
     - -2570
     - -9 or less (stretch), model
   * - BIST results against the model's window
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0, model and logic

At tt the comparator's offset sigma is 3.82 mV with VREF at 0.5 VDD and 7.90 mV at 0.75
VDD (40 fixed-seed samples, schematic, limit 12 mV), with the offset bench's SAE edge
matched to the macro's (copies of run A's offset decks with 180 fF on SAE). Run A, with the
earlier 95 fF, gave 3.84 and 7.25 mV, and ``make offset-seeds`` 4.21 and 6.66 mV over 200
seeds. The last comparator decides at least 356 ps before SAEB falls, at
ff_hot (row decision_slack, run A, 478 to 788 ps elsewhere). sense_range gives 0 errors at
code 31, at the highest usable code and 30 mV below code 31 at every corner, and in 10
mismatch samples at tt, ss_hot and sf_cold; ``make sense-sweep`` gives 0 errors at every
code at the five corners. Under the same mismatch of the whole macro, 8 samples of the short
read give 0 errors and a margin of 487.8 to 491.7 mV. Ripple
of 60 mV peak to peak at 25 MHz gives 0 errors at 8 phases at ss_hot. At ss, 1.0 V and 0 C
the read pattern gives 0 errors with a margin of 398.7 mV (stretch row).

Power
-----

Energies are the charge drawn from VDD and VDDA over four cycles of reads (words 0, 5, 10
and 15 back to back) or of writes of the inverse pattern, times VDD, per cycle (pattern
bench, run A). They include the DAC's static current, which is 0.94 pJ a cycle at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_hot
     - ff_hot
     - sf_cold
     - fs_hot
   * - Energy per read, back to back (pJ)
     - 8.10
     - 5.79
     - 11.49
     - 6.07
     - 10.55
   * - Energy per write (pJ)
     - 3.14
     - 2.14
     - 4.42
     - 2.42
     - 3.95
   * - Array leakage, standby (nA)
     - 7.8
     - 4.8
     - 450.9
     - 1.8
     - 158.2
   * - DAC static current at code 16 (uA)
     - 39.1
     - 18.9
     - 58.1
     - 29.2
     - 46.6

The current of each rail is averaged over the same four cycles of reads and of writes
(pattern bench, run T), with one sg13g2_inv_1 on each DOUT and the checkerboard and its
inverse read in turn, so that every bit toggles each read. VDDA feeds only the array cells,
which draw from it in writes and by leakage, so in reads it carries at most 0.24 uA, at
ff_hot. The VDD and VDDA read currents add up to the supply_current row. With 0.6 pF on
every toggling DOUT the supply_current row is missed, because the charge of that load is
drawn from VDD through the DOUT buffers. This is reckoned from the charge, 0.6 pF to VDD on
half the bits at every read, which alone exceeds the room left under the limit at tt; no
bench runs continuous reads into 0.6 pF.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Rail current, average (run T)
     - tt
     - ss_hot
     - ff_hot
     - sf_cold
     - fs_hot
   * - VDD, reads back to back (uA)
     - 337.7
     - 267.9
     - 435.0
     - 281.0
     - 399.6
   * - VDDA, reads back to back (uA)
     - 0.02
     - 0.00
     - 0.24
     - 0.02
     - 0.09
   * - VDD, writes (uA)
     - 128.4
     - 96.9
     - 164.7
     - 109.3
     - 147.1
   * - VDDA, writes (uA)
     - 2.48
     - 1.98
     - 2.66
     - 2.54
     - 2.43

Standby currents are taken with the clock stopped low, every cell at 0 (the array's
worst pattern at ff_hot) and the inputs low, after the currents have settled (standby
bench, run A). With SLEEP high the DAC is off. With SLEEP low it draws its static current
at code 15, which is nearly all of the VDD rail.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Standby, clock stopped (run A)
     - tt
     - ss_hot
     - ff_hot
     - sf_cold
     - fs_hot
   * - VDD, SLEEP high (nA)
     - 108.7
     - 64.5
     - 3450
     - 35.8
     - 1030
   * - VDDA, SLEEP high (nA)
     - 5.9
     - 3.1
     - 233.1
     - 1.7
     - 76.2
   * - VDD, SLEEP low (uA)
     - 39.15
     - 19.16
     - 60.53
     - 29.49
     - 47.16
   * - VDDA, SLEEP low (nA)
     - 5.9
     - 3.1
     - 233.1
     - 1.7
     - 76.2

The plan allows 3 uA on each rail at ff_hot. VDDA meets it, and VDD misses it by 0.45 uA,
which is on signoff/pending. At ff_hot the VDD rail asleep is shared by the comparators
(1.19 uA), control (0.71 uA), the array's bitlines (0.45 uA), decoder (0.39 uA), DOUT
buffers with their twins (0.29 uA), DAC (0.28 uA), sense timer, precharge row, trim mux
and write drivers (standby bench at ff_hot, signoff sim). VDDA carries only the array
cells.

The kit's RM_IHPSG13_1P_256x8 gives a Leakage Power of 24.75 nW at 1.20 V and 25 C,
163.3 nW at 1.08 V and 125 C and 58.70 nW at 1.32 V and -55 C (datasheet of
RM_IHPSG13_1P_256x8_c3_bm_bist in the kit, section Power Characteristics), which is 20.6,
151 and 44.5 nA. Its corners do not share temperatures with Limnand's, and its figure
covers both of its supplies. Limnand asleep at tt draws 114.6 nA on both rails, about
five times the kit macro for an eighth of its bits.

Views
-----

Limnand is delivered so far as transistor-level SPICE with two drawn cells. The views that
an integration flow needs beyond SPICE are not made yet, and each is listed on
signoff/pending under its own key.

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - View
     - State
     - Where, or why not yet
   * - Schematic SPICE of every block
     - exists
     - cells/, one block a file, hand-written except the array netlist, which
       cells/gen_array.py types out. cells/limnand_macro.spice places the blocks
   * - GDS of the array and the precharge row
     - exists
     - Drawn by layout/limnand_array.py and layout/limnand_precharge.py (``make gds``, into
       build/gds/, not committed). DRC and LVS clean with the kit's deck
   * - Extracted netlists of the array and the precharge row
     - exists
     - ``signoff extract signoff/limnand_core.toml limnand_array`` (and
       limnand_precharge), capacitance only. Every bench that holds the array simulates them
   * - Behavioural macro model
     - exists, for the BIST benches only
     - benches/bist/limnand_macro_model.sv. Its failing codes come from a mask set by each
       bench, and its access delay and hold window are parameters
   * - GDS of the whole macro
     - not yet (view_gds)
     - The comparators, DAC, write drivers, sense timer, decoder, control and trim mux are
       not drawn
   * - LEF abstract
     - not yet (view_lef)
     - Written by Magic from the core cell, which does not exist yet
   * - Liberty timing model
     - not yet (view_liberty)
     - The figures of this datasheet come from single runs, not from a characterisation
       over input slew and load. Setup and hold come from a search at ss_hot and ff_hot
       at one input slew
   * - Verilog model for integration
     - not yet (view_verilog)
     - Needs the timing of this datasheet with setup and hold checks

Read-error model
----------------

The model (model/limnand_model.py) takes its parameters from block decks run apart at each
corner (the plain ngspice decks in model/), and no deck holds the whole read path:

- the sense instant t_s from control and decoder with one extracted row as load;
- the read-1 and read-0 bitlines V_1 and V_0 at t_s, from a read of the extracted array and
  precharge row with the 16 comparators held in reset;
- the DAC's static transfer V_ref(k) over all 32 codes, with 16 comparator loads;
- the kicks, as the signed moves of a read-1 line (held by its keeper), a read-0 line (held
  by its cell) and VREF when 16 comparators fire, against a copy held in reset, at the SAE
  50% point of two reads back to back, with the DAC at codes 0 and 31;
- the trip point, history and offset sigma of one comparator at 0.5 and 0.75 VDD (16
  mismatch seeds), the supply ripple term and the comparator noise.

The noise comes from .noise at the input stage's sense operating point, integrated over the
race bandwidth, and is an estimate: ngspice has no periodic noise analysis and its devices
are silent in transient.

The margin at code k is the smaller of V_1 + kappa_1 - V_ref(k) - kappa_ref and
V_ref(k) + kappa_ref - V_0 - kappa_0, with each kick taken at V_ref(k) between codes 0 and
31. The bit-error rate is the error probability of one bit read, averaged over the offset
draws of the comparators, on the worse of the read-0 and read-1 sides:
ber = Q(gap / sqrt(sigma_os^2 + sigma_n^2)). Each gap is its margin less the history term,
the ripple term and half the largest departure of a DAC step from the mean, with the
nominal trip point V_trip taken from the read-1 gap and added to the read-0 gap (V_trip is
negative when the comparator leans towards reading a 1). A mismatch sample with no trip
point within 512 mV counts as a comparator that reads one value, wrong on half the reads.
A code fails where the expected errors over the BIST's 512 bit reads reach 0.5. Below
1e-300 the figure is given as its log10.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 14

   * - Figure (model, run M)
     - tt
     - ss_hot
     - ff_hot
     - sf_cold
     - fs_hot
     - ss, 1.0 V, 0 C
   * - V_1 / V_0, comparators in reset (mV)
     - 1204.6 / 5.7
     - 1084.1 / 8.2
     - 1324.2 / 10.5
     - 1084.3 / 21.6
     - 1324.4 / 4.1
     - 1003.9 / 16.7
   * - Kick of read-1 line / read-0 line / VREF at code 15, first read (mV)
     - +14.5 / +11.0 / +10.6
     - +11.0 / +9.1 / +8.3
     - +29.6 / +13.6 / +17.6
     - +8.1 / +9.9 / +7.2
     - +26.2 / +12.5 / +16.6
     - +5.2 / +8.5 / +5.9
   * - Trip point at 0.5 / 0.75 VDD (mV)
     - -9.3 / -44.8
     - -4.3 / -33.8
     - -13.3 / -51.8
     - -3.3 / -35.3
     - -14.8 / -52.8
     - -2.8 / -25.8
   * - Offset sigma at 0.5 / 0.75 VDD (mV), 16 seeds
     - 2.93 / 7.63
     - 2.96 / 6.71
     - 3.14 / 7.85
     - 2.80 / 6.40
     - 3.14 / 8.33
     - 3.24 / 6.58
   * - Noise sigma, estimate (mV)
     - 0.20
     - 0.22
     - 0.24
     - 0.17
     - 0.24
     - 0.17
   * - Model margin against transistors at code 15 (mV)
     - 490.2 / 490.8
     - 436.6 / 436.7
     - 511.0 / 513.3
     - 408.0 / 407.9
     - 555.0 / 556.8
     - 400.2 / 399.8
   * - Passing codes
     - 0 to 31
     - 0 to 31
     - 0 to 31
     - 0 to 31
     - 0 to 31
     - 0 to 31
   * - BIST code returned
     - 15
     - 15
     - 15
     - 15
     - 15
     - 15

At codes 0 and 31 at tt the model gives 228.1 and 574.1 mV against 229.0 and 571.5 mV from
two back-to-back reads of the whole macro from preset storage (row model_margin_codes,
2.60 mV, run M). The trip points are referred to the offset bench's sources, behind its
20 kOhm bitline and 10 kOhm reference, so they hold part of that bench's own kick.

Every seed has a trip point within 64 mV of the nominal one at both common modes at every
corner, so no sample is counted dead, and at ss, 1.0 V and 0 C every code passes.

Trim and BIST
-------------

The BIST (rtl/limnand_bist.sv) sweeps codes 0 to 31 with TEST high. At each code it
waits 8 idle cycles, writes checkerboard to all 16 words and reads them back, then does
the same with the inverse. It returns the lowest and highest passing codes and their
midpoint with a 6-bit sum, and flags a clipped window, a hole and no passing code. One
pass is 2305 cycles, 46.1 us at 50 MHz. Its macro inputs are launched at the falling edge
of CLK, and DOUT is sampled at the rising edge after each read.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure (run A)
     - Result
     - Limit
   * - bist bench, failing cases of 10
     - 0
     - 0
   * - Unknown outputs after reset
     - 0
     - 0
   * - Worst slack, slow Liberty, 5% derate (ns)
     - 0.466
     - 0 or more
   * - Worst slack, fast Liberty, 5% derate (ns)
     - 0.196
     - 0 or more
   * - Routing DRC and antenna violations
     - 0
     - 0

The flow is the kit's stock OpenROAD flow (``bash flow/bist/run.sh``). Both worst slacks are
register-to-register hold. The trim sweep at tt (run C) reads without error at every code,
so the window is clipped at both ends and the fixed code 15 is set by the DAC's range.

Curves
------

.. image:: dac_transfer.png
   :alt: DAC transfer at the five corners

VREF against code at the five corners (dac bench, run M).

.. image:: trim_margin.png
   :alt: Read margin against trim code

Read margin against trim code at tt on the extracted array (run C). The record was made
before the sense timer and the present comparator sizes.

.. image:: corners.png
   :alt: Read margin and access against corner

Read margin and read access at the five corners, fixed code 15, extracted array (run M).

.. image:: ber_codes.png
   :alt: Bit-error rate against code from the model

log10 of the bit-error rate against code at the five corners (model, run M). The upper
panel spans 1e-20 to 1e2 so that the 1e-9 line stays in view, and the lower one the rates
themselves, which lie far below it at every code.

.. image:: limnand_array.png
   :alt: Drawn 16 x 16 array

The drawn 16 x 16 array, with a 10 um scale bar (``make plots``).

Beside the kit's SRAM macros
----------------------------

The kit's single-port macros are given beside Limnand with the figures of their own
datasheets in the kit (tables Timing Characteristics, Power Characteristics and the Area
line, typed in here). Their typical corner is 1.20 V and 25 C, their slow corner 1.08 V and
125 C and their fast corner 1.32 V and -55 C, so the slow and fast rows do not share
conditions with Limnand's. Their energy is the Total Typical Power in uW/MHz, a pJ per
cycle.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Limnand 16 x 16
     - RM_IHPSG13_1P_256x16
     - RM_IHPSG13_1P_256x8
   * - Bits
     - 256
     - 4096
     - 2048
   * - Clock to DOUT, typical (ns)
     - 2.77 rising, 3.15 falling (tt, 1.2 V, 27 C, run T)
     - 3.02 rising, 2.95 falling (1.2 V, 25 C)
     - 3.00 rising, 2.93 falling (1.2 V, 25 C)
   * - Clock to DOUT, slow (ns)
     - 4.26 rising, 4.91 falling (ss, 1.08 V, 85 C, run T)
     - 5.06 (1.08 V, 125 C)
     - 5.03 (1.08 V, 125 C)
   * - Clock to DOUT, fast (ns)
     - 2.31 rising, 2.57 falling (ff, 1.32 V, 85 C, run T)
     - 1.86 (1.32 V, -55 C)
     - 1.84 (1.32 V, -55 C)
   * - Energy per access, typical (pJ)
     - 8.10 read, 3.14 write (run A)
     - 20.31
     - 13.29
   * - Standby, typical
     - 138 nW asleep (114.6 nA), 47 uW with SLEEP low (run A)
     - 49.5 nW
     - 24.75 nW
   * - Area (um2)
     - 2993 for the array and precharge row drawn so far
     - 28127.10
     - 17546.88

With SLEEP low Limnand's standby current is set by the contention DAC. Asleep it is set by
the leakage of the comparators and the standard-cell periphery, and the array's share is
7.8 nA at tt.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - Run
     - Command
     - Corners
   * - A
     - ``.ci/run`` on a clean clone of commit 280cf77, which calls ``make test``: ``signoff run signoff/limnand.toml`` and ``signoff run signoff/limnand_array.toml``. Plots: ``make datasheet-plots RUN=build/signoff/limnand``
     - tt, ss_hot, ff_hot, sf_cold, fs_hot, and ss_hot at 1.0 V, 0 C
   * - B
     - ``signoff sim signoff/limnand.toml leakage --corner tt,ss_hot,ff_hot,sf_cold,fs_hot --samples 0``
     - the five corners
   * - C
     - ``make trim JOBS=3`` on commit 4ebd2b4 (record trim/record.csv), before the sense timer and the present comparator sizes
     - tt
   * - R
     - ``signoff sim signoff/limnand.toml startup test_code wakeup dac --corner tt,ss_hot,ff_hot,sf_cold,fs_hot --samples 0`` on commit 8a15580, with the sense timer's replica input on VREF
     - the five corners
   * - T
     - ``signoff sim signoff/limnand.toml pattern --corner tt,ss_hot,ff_hot,sf_cold,fs_hot --samples 0 -j 1``, design of commit f83dc9f with the split CLK to DOUT and rail currents
     - the five corners and ss_hot at 1.0 V, 0 C
   * - L
     - ``signoff sim signoff/limnand.toml dout_load --corner tt,ss_hot,ff_hot --samples 0 -j 1``, short read with 0.6 pF on every DOUT
     - tt, ss_hot, ff_hot
   * - P
     - ``signoff sim signoff/limnand.toml pin_cap --corner tt --samples 0``, charge on each input pin
     - tt
   * - M
     - ``.ci/run`` on a clean clone of commit 8230df6, as run A. Curves: ``make datasheet-plots RUN=build/signoff/limnand``. Its read margin, access, supply current, array leakage, decision slack and standby figures equal run A's, and its tau and wake-up figures run R's
     - as run A
   * - K
     - ``make timing-search`` on commit 9aeeb28 (record timing/record.md), control block and decoder
     - ss_hot, ff_hot
   * - U
     - ``signoff sim signoff/limnand.toml timing --corner C --samples 0``, one corner a run, on commit 0fbef86
     - the five corners
