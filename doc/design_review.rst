Design review
=============

Findings R1 to R7 come from the design review of the Limnand architecture, made before
design work by reading and arithmetic. A second reading of the architecture and the
specification added cases C1 to C3. R8 to R12 come from the review of the extended plan
(layout, model, BIST and CI time), also by reading. R13 to R24 come from the third review, of
the built macro and of the plan beyond the specification, made by reading the files and by
short simulations of copies of the benches at single corners. Each finding is kept here with
the fix taken and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - Vt sigma of the kit is per device, so a pair has 5.5 mV um (nmos) and 3.1 mV um
       (pmos). Inputs sized from the per-device figure give about 14 mV at 0.75 VDD.
     - serious
     - Input NMOS 0.98 um2 (1.4/0.7 um), input PMOS 1.2 um2 (1.2/1.0 um), I2 and I3
       above minimum, SAE on the upper NMOS.
     - Row comparator_offset (offset bench, 40 samples at vcm_ratio 0.5 and 0.75).
       Status in the README results table. The pattern and short read benches print the
       RBL and VREF kick at the sense instant (kick_rbl_mv, kick_vref_mv), which is on
       signoff/pending as kickback.
   * - R2
     - A trim sweep in CI costs about 160 CPU-min, and an offset ramp about 1 CPU-min a
       sample.
     - serious
     - ``make trim`` runs the sweep at tt and its record is committed. The offset bench
       bisects INP.
     - tests/test_trim.py checks the decks' code against trim/record.csv. Bench CPU times
       and CI wall time are in the README.
   * - R3
     - Leakage read at VDDA alone misses the paths fed from the bitlines.
     - major
     - array_na is the VDDA current plus the current into every RBL, WBL and WBLB, for
       checkerboard, all zeros and all ones.
     - Row array_leakage (leakage bench, ff_hot) and row leakage_load, which adds a known
       100 nA on one RBL and must see 95 to 105 nA more.
   * - R4
     - A 5-bit midpoint sum wraps for the window 1 to 31 and returns code 0.
     - major
     - Midpoint floor((low + high) / 2) with a 6-bit sum in rtl/limnand_bist.sv, and
       flags for a clipped window, a hole and no passing code.
     - Row bist_bench (windows 1 to 31, 0 to 31, 31 alone, 0 alone, none, edges inside,
       a single code and a hole) and tests/test_trim.py. The planted fault bist_mid_5bit
       sums in 5 bits and must fail bist_bench.
   * - R5
     - A 100 ns VREF time constant leaves 45% of a code step at the first read.
     - major
     - VREF time constant 15 ns or less. The BIST waits 8 idle cycles after every code
       change.
     - Rows reference_tau (startup bench), reference_startup, and test_code_settle (code
       steps and TEST changes through the trim mux with 16 comparators and the precharge
       row, at most 160 ns). The bist bench's macro model counts any access within 160 ns
       of a code change as a miss.
   * - R6
     - VREF at code 0 near 0.95 VDD leaves the read-1 gap between -6 and +26 mV, and the
       trim midpoint flips with small edits.
     - minor
     - Code 0 at VDD - 150 mV or lower. Step budget of 30 mV over the usable range.
     - Rows dac_top_gap and dac_step (dac bench, every corner) and the trim record.
   * - R7
     - sense_range at code 0 drove INP above VDD, a case no RBL can produce.
     - minor
     - At the highest code with VREF at or below VDD - 120 mV, a 1 at VDD - 40 mV and a 0
       at VREF - 80 mV. At code 31, 80 mV either side. The bench prints INP beside VDD.
     - Row sense_range (every corner).
   * - C1
     - Words 0, 5, 10 and 15 have A0 = A2 and A1 = A3, so a decoder with A2 wired to A0
       and A1, A3 stuck low stores two words and still passes the pattern.
     - serious
     - A decoder and control bench over all 16 addresses, read and write, in which exactly
       the addressed RWL or WWL must rise. Distinct data written to and read from all 16
       words at tt.
     - Rows decoder_select (every corner) and words_distinct (tt). The wiring fault of
       the case gave 20 failing cycles at tt on a patched copy.
   * - C2
     - Bisection with alterparam and reset was said to redraw the mismatch at every step,
       so the offset sigma would read about a third low.
     - major
     - The INP source is stepped with ``alter`` and no reset, so one draw lasts the whole
       search. A second bisection in the same run must return the same offset. A seeded
       run showed that under signoff a reset keeps the draw (seed 2 gave -40.75 mV before
       and after a reset, and after alterparam with reset), so the case does not occur
       there, but the bench no longer depends on it.
     - Offset bench prints repeat_mv, row offset_repeat (40 samples at vcm_ratio 0.5 and
       0.75).
   * - C3
     - Input latches opened at the falling edge while WWL could still be high, so a new
       address or data could reach the array.
     - serious
     - A replica wordline path in control holds HOLD high until the replica has fallen.
       The latches are transparent only while HOLD is low, and the write-driver enable
       WDE is WE gated by HOLD.
     - Pattern, words and decoder benches move ADDR, DIN, REN and WEN 1 ns after each
       rising edge, while CLK is high.
   * - R8
     - BIST registers change ADDR, DIN, REN and WEN 0.2 to 0.4 ns after the rising edge,
       inside the macro's 1 ns hold, so every compare is one word off.
     - serious
     - Falling-edge launch in the BIST, and the macro's window in the flow's SDC.
     - Rows bist_slack_slow and bist_slack_fast (flow/bist/constraint.sdc holds the window),
       and the bist bench's macro model, which flags an input change within 1 ns after a
       rising edge.
   * - R9
     - The drawn cells' configuration had no locked limits file of its own name, so its
       lock check would fail on every run.
     - serious
     - signoff/limnand_core.toml includes the locked signoff/limnand_core.limits.toml.
     - Lock check of both configurations.
   * - R10
     - CI at the first cut's run costs would reach about 256 CPU-min with the model,
       layout and mismatch runs, 49 to 74 min of wall time against an aim of 30.
     - serious
     - KLU for every deck but the two leakage decks (SPARSE, on which KLU stops on the
       extracted array), the ripple bench reads preset words without an operating point,
       faults aim at rows held at one corner, mismatch samples are capped.
     - The README's run-time table. The CI run of commit f83dc9f took 42 min 35 s of wall
       time on 8 cores (263 CPU-min) with the model, the BIST flow, the sleep benches and
       their faults, 12.6 min past the aim. The CI time is on signoff/pending as
       cpu_budget.
   * - R11
     - The model held VREF only near the fixed code and offset at one common mode, so it
       could not give the BIST its 32-code window.
     - serious
     - Whole DAC transfer, offset, kick and history at 0.5 and 0.75 VDD in the model.
     - Rows model_bist (every corner) and model_bist_1v0_cold (ss_hot at 1.0 V and 0 C).
       The model bench runs the BIST in Icarus against a macro model that fails exactly the
       model's failing codes.
   * - R12
     - The precharge row had no ties of its own, so judged alone its NMOS fail LU.b and
       its PMOS sit in a floating NWell.
     - serious
     - A ptap strip to VSS and an ntap strip to VDD along the precharge row.
     - DRC and LVS of limnand_precharge in signoff/limnand_array.toml, and layout/rules.py
       on both drawn cells, whose tests include N+ with no ptap.

The second review also raised minor points, each taken into the design as below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Point
     - Where it is covered
   * - The model's read path fires 16 comparators at the sense instant, so V_1 and VREF
       carry the kick as the transistor figure does.
     - The read-path deck of the model bench (model/bench.py).
   * - The transistor reference reads back to back, as the pattern does.
     - The reference deck of the model bench, two reads of each word in a row.
   * - The bit-error rate is the error probability of one bit read, averaged over offset
       draws.
     - model/limnand_model.py and the datasheet's section on the read-error model.
   * - Drawn-cell benches reach 0 C.
     - sf_cold (1.08 V, 0 C) in signoff/limnand_core.toml.
   * - precharge_time is loaded with the array's bitline and 16 comparator inputs.
     - benches/precharge_time.sp, row precharge_time.
   * - The array's NWell runs in continuous vertical strips or every band is tied.
     - layout/limnand_array.py, DRC and LVS of limnand_array.
   * - The VDD and VDDA NWells stay 1.8 um apart when the cells are placed together.
     - The placement comment in layout/limnand_precharge.py; the kit's deck cannot judge it
       (nwell_spacing on signoff/pending).
   * - A layout fault is aimed at DRC, LVS or a bench whose probes are labelled nets.
     - The fault rbl_via_on_wbl, caught by LVS of limnand_array.
   * - The datasheet gives the wait after TEST falls.
     - doc/datasheet.rst, section Timing.

Third review
------------

R20 is not built yet. NW.b1 measured on the placed cells waits for the core cell that places
the drawn blocks together.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R13
     - At ss, 1.08 V, 0 C the comparator decided nothing below about 0.53 V, while code 31
       is at 0.507 V, and a read that failed kept the previous bit. At ss_hot and sf_cold
       code 31 was 17 to 22 mV above the same floor, with no mismatch run there.
     - serious
     - limnand_sense_timer ends the SAE to SAEB window when a replica of the VREF-side race
       has finished, so the slow race at low common mode always completes.
     - Row sense_range with a third case at VREF(31) - 30 mV, at every corner and at the five
       crossings (the record of ``make crossings``); row sense_range_mismatch, 10 samples at tt, ss_hot
       and sf_cold; the record of ``make sense-sweep`` holds every code at the five
       corners. Met.
   * - R14
     - Offset sigma at 0.75 VDD was 11.38 mV from 40 samples, within its own standard error
       of the 12 mV limit, and sizings were judged on differences of 0.2 mV.
     - serious
     - With the window self-timed, the input NMOS, the SAE NMOS, the drive pair and the core
       were enlarged together (Design notes, section Self-timed sense window), judged on the
       40 seeds of the row before and after.
     - Row comparator_offset; ``make offset-seeds`` runs 200 seeds at tt outside CI, and
       its record gives 4.21 and 6.66 mV at 0.5 and 0.75 VDD, made before the bench's SAE load
       was matched to the macro (3.82 and 7.90 mV on 40 seeds after). Met, and inside the plan's 9 mV.
   * - R15
     - A read-0 at ss_hot decided 60 ps before SAEB forced completion, and no figure showed
       it.
     - serious
     - The self-timed window, whose replica finishes its race after every comparator.
     - Row decision_slack, printed by the pattern bench (benches/decision_check.inc, with
       tests/test_decision_check.py), 150 ps or more at every corner for reads of 0 and 1.
       Met.
   * - R16
     - The model's margin at the fixed code came from a transistor run of the whole read
       path with VREF pinned, so its agreement with the macro could not fail.
     - serious
     - Block decks apart (model/*.sp), none holding the whole read path: V_0 and V_1 from a
       read of the extracted array with the comparators in reset, the DAC's static
       transfer, and the signed kicks of a read-1 line, a read-0 line and VREF at the SAE
       50% point from a firing and a held copy of the sense slice at codes 0 and 31, two
       reads back to back. The trip point stays in the error rate's gaps, and a mismatch
       sample with no trip point is searched within 512 mV and then counted as a
       comparator that reads one value.
     - Rows model_margin_error (code 15, every corner) and model_margin_codes (codes 0
       and 31 at tt, against short transistor reads). tests/test_model.py holds the known
       answer from the ff_hot figures (509.4 mV) and fails with any kick's sign flipped;
       tests/test_model_decks.py runs every block deck but the two transistor references
       around stand-ins. Met.
   * - R17
     - The BIST's macro model failed a code by flipping one bit whatever the data, so a
       BIST that skipped the inverse or wrote all zeros passed every case of the bench.
     - serious
     - The macro model loses read-1 bits below the passing window and read-0 bits above
       it. At the failing code next to a passing one the only failing cell holds the
       failing value in the inverse alone. The model records the patterns written and read
       back, and the bench counts a code and word without both as a miss.
     - Row bist_bench and the window run of model_bist. The planted faults
       bist_no_inverse and bist_constant_data (all zeros written and expected) must fail
       bist_bench (10 of 10 cases each), and
       tests/test_macro_model_data.py holds the failing side, the inverse-only cell, the
       failing codes of six masks and a skipped word. Met.
   * - R18
     - With a missing clock port OpenSTA returns a slack of about 1e39, which the flow
       script takes as a pass, and slew, capacitance and fanout violations are not counted.
     - serious
     - flow/bist/judge.py reads both OpenSTA reports. A slack above the clock period, any
       check_setup finding, a clock that reaches no port and any OpenSTA warning give an
       error and no figure. violations adds the slew, capacitance and fanout violations of
       both corners to the routing and antenna counts.
     - Rows bist_slack_slow, bist_slack_fast and bist_route. tests/test_bist_judge.py runs
       the judge on saved reports of the routed BIST, one good pair, one with the clock
       port missing from the SDC and one with no clock, and on garbled and cut copies.
       Met.
   * - R19
     - reference_startup measured the bench's 1 us supply ramp, so it could not fail for
       any DAC time constant below about 100 ns.
     - major
     - The startup bench adds a 10 ns ramp, timed from the ramp's end.
     - Row reference_startup_fast, 200 ns or less at every corner, with tests of the
       measurement in tests/test_startup_measure.py. Met.
   * - R20
     - NW.b1 between the array's VDDA well and the precharge row's VDD well lives in a
       comment, because the kit's deck cannot see it.
     - major
     - Not built yet.
     - Not built yet; nwell_spacing on signoff/pending.
   * - R21
     - SLEEP taken straight from its pin would move VREF in mid-cycle, and a power manager
       could cut a BIST pass.
     - serious
     - SLEEP is latched with REN and WEN, TEST overrides it, and the datasheet asks for
       8 cycles after SLEEP falls.
     - Rows wakeup_settle (every corner) and wakeup_read_errors (ss_hot and sf_cold), and
       timing_errors, whose bench asserts and releases SLEEP at its setup and hold at every
       corner. The planted fault latch_gate_delayed (latches gated through a delay cell)
       fails its one-corner copy timing_errors_ss_hot. Met.
   * - R22
     - The extended benches as first planned would add about 130 CPU-min to CI.
     - serious
     - sense_range at three levels in CI with the every-code sweep as a make target,
       wake-up on the DAC deck, mismatch capped at 10 samples a corner.
     - The README's run table and the CI time; cpu_budget on signoff/pending.
   * - R23
     - A standby budget of 2 uA at ff_hot was below an estimate of the periphery's leakage.
     - minor
     - Budget 3 uA on both rails, measured with its split by block.
     - Row standby_current (standby bench).
   * - R24
     - DOUT edges into one sg13g2_inv_1 followed the pattern bench's 0.5 ns step, and
       supply_current named no DOUT load.
     - minor
     - Those edges withdrawn; supply_current names its load, and 0.6 pF misses it.
     - Datasheet, sections Timing and Power.
