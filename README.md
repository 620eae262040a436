# Limnand

Limnand is a 16-word by 16-bit SRAM hard macro on IHP SG13G2 for a wearable biosignal
chip. It is built from 8T cells with a decoupled read port. It reads at 50 MHz from a 1.08
to 1.32 V core supply over 0 to 85 C.

Every read bitline is resolved by a clocked comparator made only of NAND2 gates. The
sixteen comparators share one reference, VREF, from a 5-bit NAND contention DAC that
tracks VDD. The reference code is found once at 1.2 V and 27 C (`make trim`) and then held
fixed on the TRIM pins. In test mode the BIST steps the code through a mux, and SLEEP turns
the DAC off while the macro is idle.

```
       TRIM[4:0] TEST BIST_CODE[4:0]          CLK REN WEN SLEEP ADDR[3:0] DIN[15:0]
              |     |     |                        |
              +-----v-----+      EN                |
              | trim mux  |<-----------+           |
              +-----+-----+            |           |
              +-----v------+    EN     |    +------v----------------------+
              | NAND DAC   |<----------+----| control + input latches     |
              | 5 b + unit |                | PRE_N SAEI WE WDE EN        |
              +-----+------+                +---+-----------+-------------+
                    | VREF                      |           |
  +-----------------|---------------------------|--+    +---v----------+
  | precharge row: PMOS precharge + keeper, x16 |  |    | row decoder  |
  +-----------------|---------------------------+--+    | 4 to 16      |
  | 16 x 16 8T array                            |<--------| RWL, WWL     |
  +-------+-----------------+-------------------+  |    +--------------+
          | WBL/WBLB        | RBL[15:0]            |
  +-------v-------+   +-----v-----------------+    |
  | write drivers |   | NAND comparators x16  |<---+ SAE, SAEB from the sense timer
  |               |   |                       |      (replica race on VREF), VREF
  +---------------+   +-----+-----------------+
                            | SAQ[15:0] -> sg13g2_buf_2 -> DOUT[15:0]
```

## Ports

| Port | Dir | Function |
|---|---|---|
| CLK | in | 50 MHz clock. The rising edge starts the access |
| ADDR[3:0], REN, WEN, DIN[15:0] | in | Latched at the rising edge, with the setup and hold of the datasheet's section Timing (0.6 ns of hold) |
| TRIM[4:0] | in | Fixed reference code, static |
| SLEEP | in | Latched at the rising edge with REN and WEN, 1.1 ns of setup. High with TEST low: no access, DOUT and the array hold, DAC off. Wait 8 cycles after it falls before a read |
| TEST | in | High selects BIST_CODE for the DAC instead of TRIM, and overrides SLEEP. Wait 8 cycles after it or BIST_CODE changes |
| BIST_CODE[4:0] | in | Reference code in test mode, driven by the BIST |
| DOUT[15:0] | out | Last read word. Each bit is an sg13g2_buf_2, with a max_capacitance of 0.6 pF in the kit's Liberty. The comparator's SR latch drives only that buffer, and its other output drives an equal dummy buffer. read_access and supply_current are measured into one sg13g2_inv_1 on each DOUT |
| VDD, VDDA, VSS | supply | Periphery, array cells, ground |

The datasheet gives the input capacitance of each pin, CLK to DOUT, the DOUT edges into
0.6 pF, the waits and the views that exist (Limnand 16 x 16 SRAM macro datasheet, sections
Pins, Timing and Views).

## Design

Each column has an 8T cell stack with a single-ended read bitline (RBL). While CLK is low
the input latches are transparent and every RBL is precharged. WBL and WBLB are held high,
and the comparators are in reset with their outputs held.

At the rising edge the latches close and the decoder raises one read or one write
wordline. In a read, SAE rises five sg13g2_dlygate4sd3 cells after the gated read enable.
Each comparator then sets its SR latch (SAQ = 1 for RBL above VREF). REN with WEN is a
write, and DOUT keeps the last read.

The sense timer ends the comparator window. It holds a replica of the comparator's
VREF-side input stage and drive gate, and SAEB falls once the replica's race is done. SAEB
then forces every core to finish. The replica's input NMOS is 0.7 of the comparator's
width, so its race ends after every comparator's. The window thus stretches with the race
at low VREF and at slow corners.

The falling edge is ordered by a replica of the wordline path in control (the same enable,
buffer and and3_2 gates into an estimated wordline load). HOLD stays high until the
replica has fallen. Only then does precharge return, do the input latches open and does the
write-driver enable WDE drop. Inputs may therefore change right after the hold time while
CLK is still high.

| Block | File | Sizing |
|---|---|---|
| Array | cells/limnand_array.spice (from cells/gen_array.py), drawn by layout/limnand_array.py | Pull-up 0.15/0.30, pull-down 0.30/0.13, write access 0.20/0.13, read driver 0.40/0.13, read access 0.20/0.13 (um) |
| Precharge | cells/limnand_precharge.spice, drawn by layout/limnand_precharge.py | Precharge PMOS 0.5/0.13, keeper 0.15/2.0 with its gate from an inverter of RBL |
| Write driver | cells/limnand_write_driver.spice | PMOS hold WBL and WBLB high, NMOS stacks of 0.6/0.13 pull one low with WDE |
| Reference DAC | cells/limnand_dac.spice | 11 always-on unit NAND2 with EN on their B input against legs of 1, 2, 4, 8 and 16 units, 0.7 pF cmim split 0.6 to VDD and 0.4 to VSS |
| Comparator | cells/limnand_comparator.spice | Eight NAND2, input NMOS 2.0/0.7 (1.4 um2), input PMOS 1.2/1.0, SAE NMOS 4.0/0.13 on the upper side, drive pair 4.0/0.5, core 1.5/0.25 |
| Sense timer | cells/limnand_sense_timer.spice | SAE buffer, a replica of the comparator's input NAND (input NMOS 1.4/0.7) on VREF and of its drive gate, and the NAND2 and buffer that make SAEB |
| Decoder | cells/limnand_decoder.spice | sg13g2 predecode and and3_2 wordline drivers |
| Control | cells/limnand_control.spice | sg13g2 latches (REN and WEN with a reset from EN), EN = TEST or not SLEEP, enable gating, the SAE delay chain, wordline replica |
| Trim mux | cells/limnand_trim_mux.spice | An sg13g2_a22oi_1 and an sg13g2_nor2_1 a bit, D = EN and (TEST ? BIST_CODE : TRIM) |
| Top | cells/limnand_macro.spice | Instances, the row wires (VREF, SAE, SAEB, PRE_N, WDE, EN) and the DOUT buffers |

The drawn cells carry no estimated wire load in their schematics, and every bench
simulates their extracted netlists. The row wires outside them keep estimated loads from a
3.5 um column pitch and the tech LEF's capacitance per um. The control block has one port
more than the Blocks table of the Limnand architecture, WDE. The write drivers must release
after the wordlines fall, while WE itself drops with CLK.

### Sleep

SLEEP is latched with REN and WEN in the same latch, which is transparent while HOLD is
low. While the latched SLEEP is high and TEST is low, control holds EN low. EN clears the
REN and WEN latches, so no wordline rises and DOUT and the array keep their data. The DAC's
always-on units take EN on their B input, and the trim mux gates every code bit with it.
Every stack of the DAC is then open and VREF rests at VDD. TEST overrides SLEEP, so a power
manager that holds SLEEP cannot cut a BIST pass short.

We take EN from the latch rather than from the pin. While CLK is high the latch holds, so
SLEEP cannot move VREF or cut an access in flight. Once the clock stops low the latch is
transparent. SLEEP held high after the last rising edge then keeps the DAC off, and SLEEP
falling while the clock is stopped wakes the DAC at once. After SLEEP falls the first read
must wait 8 cycles, as after a TEST or BIST_CODE change. Writes do not use VREF and may
come at once.

### Trim window

The trim record (trim/record.csv) is the sweep of commit 4ebd2b4 (`make trim JOBS=3`, tt,
extracted array and precharge row, 62 min of wall time). It reads without error at every
code from 0 to 31. The window is therefore clipped at both ends, and code_mid = 15 is set by
the DAC's range, not by a read edge. The margin is 227 mV at code 0, where VREF sits about
220 mV below VDD, and peaks at 600 mV at code 27.

This is a property of the design. The plan expected a read-1 edge near code 0, but the
DAC's top gap came out at about 220 mV rather than 150 mV. Every bench uses code 15. The
sweep was made before the self-timed sense window and the present comparator sizes, and
has not been run again since.

### Trim mux, BIST and read-error model

The trim mux (cells/limnand_trim_mux.spice) feeds the DAC from BIST_CODE while TEST is high.
The BIST (rtl/limnand_bist.sv) sweeps all 32 codes against checkerboard and inverse on
every word and returns the middle of the passing window. Its benches run in Icarus against
a behavioural macro (benches/bist/). flow/bist/run.sh takes it through the kit's stock
OpenROAD flow.

The read-error model (model/limnand_model.py) predicts the margin and bit-error rate at
every code from block decks run apart at each corner (model/*.sp). No deck holds the whole
read path. The read levels come from the extracted array with the comparators in reset, the
reference from the DAC's static transfer, and the kicks from a firing and a held copy of the
sense slice at codes 0 and 31. model/bench.py compares the prediction with a transistor run
of the whole macro at code 15, and with short transistor reads at codes 0 and 31 at tt. It
also runs the BIST against the model's window. The macro model of the bist bench fails by
data. Below the passing window it loses read-1 bits and above it read-0 bits, and next to
the window one cell fails only under the inverse pattern.

## Layout

The array and the precharge row are drawn by klayout.db scripts under the kit's ordinary
logic rules (`make gds`, build/gds/). The rest of the macro is not drawn yet.

| Cell | Area | Per bit | Drawn in |
|---|---|---|---|
| limnand_array, 16 x 16 8T cells with tie rows at the top, middle and bottom | 2643.3 um2 (57.40 x 46.05 um) | 10.3 um2 | layout/limnand_array.py |
| limnand_precharge, 16 precharge PMOS, keepers and their inverters, ptap and ntap strips | 350.18 um2 (56.48 x 6.20 um) | | layout/limnand_precharge.py |
| The kit's RM_IHPSG13_1P_256x8, its smallest compiled SRAM, whole macro with periphery | 17,547 um2 (74.10 x 236.80 um) for 2048 bits | 8.57 um2 | the macro's datasheet in the kit, Area line of its title block |

Areas are signoff's CELL.area_um2 from the CI run below. The 8T cell is 3.5 x 2.6 um
(9.1 um2), placed 16 by 16 with mirrored rows. Wordlines run on Metal3, bitlines and VDDA
on Metal2. The kit's macro includes its decoder, sense and I/O, so its figure is set beside
the bare array only to show the scale. Limnand's own periphery is not drawn.

![Drawn 16 x 16 array](doc/limnand_array.png)

![Drawn precharge row](doc/limnand_precharge.png)

Extracted line loads (`signoff extract signoff/limnand_core.toml limnand_array`) are RBL
15.3 fF, WBL 17.8 fF, WBLB 13.0 fF, WWL 17.6 fF and RWL 15.8 fF. That is about four times
the 3.9 fF that the schematic had estimated.

## Results

Every figure below comes from one CI run, `.ci/run` on a clean clone of commit 280cf77 with
an empty HOME, at the corner given and the fixed trim code 15. The run calls `make test`,
which runs `signoff run signoff/limnand.toml` and `signoff run signoff/limnand_array.toml`.
The datasheet gives the figures of every row at every corner.

The benches that hold the array (pattern, words, ripple, read_short, leakage) simulate the
extracted netlists of the drawn array and precharge row inside the schematic periphery.
signoff labels these rows "met on the schematic" because the periphery is not drawn. The
other benches (offset, sense_range, dac, startup, decoder, test_code, wakeup) hold no
drawn cell and run on the schematic. The model bench simulates the extracted array in its
read-level, kick and ripple decks and in its transistor references.

Verdicts: SIGNOFF OPEN for limnand (spec 39 of 40, faults 4 of 4), with
standby_current_vdd missed and on signoff/pending, and SIGNOFF PASS for limnand_array.
The CI run of commit 8230df6 (run M) adds the model's block decks, the timing bench and
two planted faults. It gives SIGNOFF OPEN for limnand with spec 41 of 42 (the same standby
row) and faults 6 of 6, and SIGNOFF PASS for limnand_array. Its read margin, access,
supply current, leakage, decision slack, standby and settling figures equal those below.
The model, timing and BIST rows below come from run M.

| Row | Limit | Result | Netlist | Corner |
|---|---|---|---|---|
| function_tt, pattern errors | 0 bits | 0 | extracted array | tt |
| function, pattern errors | 0 bits | 0 at every corner | extracted array | tt, ss_hot, ff_hot, sf_cold, fs_hot |
| read_margin | 80 mV or more | 406.5 mV (tt 489.4, ss_hot 435.6, ff_hot 512.0, fs_hot 555.8) | extracted array | sf_cold |
| read_access | 8 ns or less | 4.16 ns (tt 2.68, ff_hot 2.22, sf_cold 3.08, fs_hot 2.52) | extracted array | ss_hot |
| comparator_offset, sigma of 40 samples | 12 mV or less | 3.82 mV at 0.5 VDD, 7.90 mV at 0.75 VDD (run S) | schematic | tt |
| ripple, errors over eight phases | 0 bits | 0 | extracted array | ss_hot |
| array_leakage | 600 nA or less | 450.9 nA | extracted array | ff_hot |
| supply_current | 600 uA or less | 337.7 uA with one sg13g2_inv_1 on each DOUT and every bit toggling each read; missed with 0.6 pF on every toggling DOUT, whose charge is drawn through the DOUT buffers (reckoned from that charge; no bench runs continuous reads into 0.6 pF) | extracted array | tt |
| reference_startup | 1000 ns or less | 49.5 ns (48.2 to 49.5 over all corners, run R) | schematic | ss_hot |
| model_margin_error | 15 mV or less | 2.27 mV (tt 0.65, ss_hot 0.07, sf_cold 0.07, fs_hot 1.79), run M | model against extracted array | ff_hot |
| bist_bench, failing cases of 10 | 0 | 0 | logic | none |
| bist_reset, unknown outputs | 0 | 0 | logic | none |
| bist_slack_slow, bist_slack_fast | 0 ns or more | 0.466 ns, 0.196 ns | routed BIST | slow and fast Liberty, 5% derate |
| bist_route, routing DRC, antenna, slew, capacitance and fanout violations | 0 | 0, run M | routed BIST | slow and fast Liberty |
| function_1v0_cold (stretch) | 0 bits | 0 | extracted array | ss_hot, 1.0 V, 0 C |
| bit_error_rate (stretch) | 1e-9 or less | 10^-1563 at sf_cold (10^-1841 to 10^-2570 elsewhere), run M; signoff shows 0 because a double cannot hold it, the bench prints ber_log10 | model | sf_cold |

The drawn cells (signoff/limnand_core.toml) are DRC and LVS clean with the kit's deck
(density and antenna rules not run). array_leakage is 450.9 nA at ff_hot on the extracted
array alone. precharge_time takes RBL from ground to 95% of VDD through the drawn
precharge row, loaded by the extracted array and 16 comparator inputs. It is 1.18 ns at
ss_hot against 2 ns (0.61 to 1.18 ns over the five corners, 0.80 ns at fs_hot; CI run of
commit 2391613).

layout/rules.py measures the two kit rules that the deck does not judge. The largest
distance from N+ to a ptap is 10.95 um in the array and 0.60 um in the precharge row (LU.b,
20 um). The only wide line, in the array, keeps 0.225 um on Metal1 (0.22 um).

The project's own rows:

| Row | Limit | Result | Netlist | Corner |
|---|---|---|---|---|
| decoder_select, cycles with a wrong wordline | 0 | 0 at every corner | schematic | all five |
| decoder_select_tt, the same at one corner, aimed at by the decoder fault | 0 | 0 | schematic | tt |
| latch_release, wordline low to latches open or drivers released | 0 ns or more | 0.28 ns (up to 0.65) | schematic | ff_hot |
| decision_slack, last comparator decision to SAEB falling, reads of 0 and 1 | 150 ps or more | 356 ps (tt 478, ss_hot 788, sf_cold 595, fs_hot 421) | extracted array | ff_hot |
| words_distinct, 16 distinct words written and read, eight addresses a run | 0 bits | 0 | extracted array | tt |
| read_short_errors, 8 mismatch samples of the whole macro | 0 bits | 0 in every sample | extracted array | tt |
| read_short_margin, 8 mismatch samples | 80 mV or more | 487.8 mV (up to 491.7) | extracted array | tt |
| offset_repeat, second bisection against the first | 0.5 mV or less | 0 in every sample | schematic | tt |
| sense_range, 16 comparators on one VREF at code 31, the highest usable code and 30 mV below code 31 | 0 errors | 0 at every corner | schematic | all five |
| sense_range_mismatch, 10 mismatch samples a corner | 0 errors | 0 in every sample | schematic | tt, ss_hot, sf_cold |
| dac_top_gap, VDD - VREF at code 0 | 150 mV or more | 170.4 mV (up to 265.3) | schematic | sf_cold |
| dac_step, largest step with VREF at or below VDD - 120 mV | 30 mV or less | 25.3 mV | schematic | fs_hot |
| dac_bottom_ratio, VREF / VDD at code 31 | 0.4 to 0.6 | 0.477 to 0.512 | schematic | all five |
| reference_tau | 15 ns or less | 14.8 ns (run R) | schematic | ss_hot |
| reference_startup_fast, VREF within 2 mV after the end of a 10 ns supply ramp | 200 ns or less | 32.1 ns (13.4 to 21.0 elsewhere, run R) | schematic | ss_hot |
| leakage_load, rise of array_na with 100 nA on one RBL | 95 to 105 nA | 100.0 nA | extracted array | ff_hot |
| test_code_settle, VREF within 2 mV after a code step or TEST change through the mux | 160 ns or less | 63.4 ns (32.7 to 40.6 elsewhere, run R) | schematic | ss_hot |
| model_bist, BIST results against the model's window | 0 | 0 at every corner | model, logic | all five |
| model_bist_1v0_cold | 0 | 0 (window 0 to 31, code 15) | model, logic | ss_hot, 1.0 V, 0 C |
| model_dac_monotonic, smallest VREF fall between codes | 0 mV or more | 6.70 mV | schematic (model's DAC part) | tt |
| model_margin_codes, model against two back-to-back reads of the whole macro at codes 0 and 31 | 15 mV or less | 2.60 mV (228.1 against 229.0 mV at code 0, 574.1 against 571.5 mV at code 31), run M | model against extracted array | tt |
| timing_errors, a write and a read at the datasheet's setup and hold, SLEEP at its window, a read launched at the falling edge | 0 | 0 at every corner, run M | extracted array | all five |

Run R is `signoff sim signoff/limnand.toml startup test_code wakeup dac --corner
tt,ss_hot,ff_hot,sf_cold,fs_hot --samples 0` on commit 8a15580. It follows the addition of
the sense timer's replica input to VREF's load in those four decks, and the DAC rows did
not change. On the 1 us ramp of reference_startup VREF follows VDD through the decoupling
split, so that figure measures the ramp. reference_startup_fast ramps the supply in 10 ns
and times VREF from the ramp's end. words_distinct writes and reads eight addresses a run,
starting from preset storage.

The pattern bench prints the kick from the SAE rise to 0.5 ns past the sense instant. In
the CI run of commit f83dc9f a read-1 RBL rises by 57.2 mV at tt and by 43.4 to 85.9 mV
over the five corners (85.9 at ff_hot), and VREF moves by 17.4 to 30.1 mV. The stretch run
at ss_hot, 1.0 V and 0 C, which is not one of the corners, gives 31.5 and 15.9 mV. The
project's own budget allowed 20 mV on the bitline (Limnand architecture, first version,
section Budgets). The comparator that meets the 9 mV offset budget (Limnand architecture,
section Budgets) raised the kick from 41.2 and 62.0 mV at tt and ff_hot. A read now costs
8.10 pJ at tt against 6.47 pJ. Every margin is still above 400 mV, and the kick is on
signoff/pending.

The offset bench also bisects after a read-1. The comparator's history term has a mean of
-0.35 and 0.24 mV over the 40 samples at 0.5 and 0.75 VDD. Offset sigma is inside the
9 mV budget at both common modes. Run S is the offset bench's 40 seeds after its SAE load
was raised from 95 to 180 fF to match the macro's SAE edge (copies of the CI run's sample
decks with that load, same seeds, Design notes, section Benches of the self-timed window).
With the 95 fF load the CI run gave 3.84 and 7.25 mV. `make offset-seeds` gave 4.21 and
6.66 mV over 200 seeds (standard errors 0.21 and 0.33 mV, record sense/offset_seeds.md),
and has not been rerun with 180 fF. The mean offsets are about -9 and -45 mV, both towards
reading a 1, which is the kick on the bench's 20 kOhm bitline. `make sense-sweep` gives
0 errors at every code at the five corners (sense/sweep.md).

Nine faults are planted in copies of the design, and CI catches all nine:

- a comparator whose INP half has SAE and INP swapped on its NMOS stack (fails
  sense_range);
- a decoder whose high predecode takes A0 for A2 (fails decoder_select_tt);
- a bitcell whose Via1 from the read access drain lands on the WBL track instead of RBL
  (fails LVS of limnand_array);
- a DAC whose last unit of leg 4 takes D3 instead of D4, so VREF rises by 11.4 mV from code
  15 to 16 (fails model_dac_monotonic);
- a BIST that sums the midpoint in 5 bits (fails bist_bench);
- a BIST that writes the checkerboard again where the inverse belongs (fails bist_bench);
- a BIST that writes and expects all zeros (fails bist_bench);
- a control whose input latches are gated through a delay cell, so they close late after
  the edge (fails timing_errors_ss_hot, 35 errors from `signoff sim signoff/limnand.toml timing
  --corner ss_hot --samples 0` on a patched copy);
- a control whose REN and WEN latches ignore EN, so it does not sleep (fails
  wakeup_asleep_ignored).

### Sleep

| Row | Limit | Result | Netlist | Corner |
|---|---|---|---|---|
| standby_current_vdd, VDD rail with SLEEP high and the clock stopped | 3 uA or less | 3.45 uA, missed (0.036 to 1.03 uA elsewhere) | extracted array | ff_hot |
| standby_current_vdda | 3 uA or less | 0.233 uA | extracted array | ff_hot |
| wakeup_settle, EN rising to VREF within 2 mV, from VDD | 160 ns or less | 54.6 ns (23.1 to 34.3 elsewhere, run R) | schematic | ss_hot |
| wakeup_read_errors, reads 8 cycles after SLEEP falls | 0 bits | 0 | extracted array | ss_hot, sf_cold |
| wakeup_asleep_ignored, DOUT changes and wordline or SAE rises while asleep | 0 | 0 | extracted array | ss_hot, sf_cold |

The standby bench stores 0 in every cell, the array's worst pattern at ff_hot. There the
VDD rail splits into the comparators (1.19 uA), control (0.71 uA), the array's bitlines
(0.45 uA), decoder (0.39 uA), DOUT buffers with their twins (0.29 uA), DAC (0.28 uA), sense
timer, precharge row, trim mux and write drivers (`signoff sim signoff/limnand.toml
standby --corner ff_hot --samples 0`). The row misses by 0.45 uA and is on
signoff/pending. The comparators leaked 0.85 uA before they were enlarged for offset
(Design notes, section Self-timed sense window).

With SLEEP low and the clock stopped the VDD rail draws 60.5 uA at ff_hot and 39.2 uA at
tt, nearly all of it the DAC's. A copy of the control whose REN and WEN latches ignore EN
gives 16 read errors and 19 events asleep in the wakeup_read bench at sf_cold.

### Crossings

`make crossings` runs, once and outside CI, the dac, startup, test_code, sense_range,
offset (three samples), decoder, leakage, read_short and wakeup benches at five crossings:

- ss, 1.08 V, 0 C;
- ff, 1.08 V, 85 C;
- ff, 1.32 V, 0 C;
- ss MOS with bcs passives;
- ff MOS with wcs passives.

The leakage and read_short benches simulate the extracted array and precharge row, the
others the schematic. The record is crossings/record.md, from a run of commit 5c9baa8's
design on 8 cores shared with other runs. Every row is met at all five. sense_range gives
0 errors at code 31, at the highest usable code and 30 mV below code 31. The short read of
the whole macro reads without error with margins of 432 to 536 mV. VREF settles 9.3 to
29.4 ns after the end of a 10 ns supply ramp, within 17.7 to 48.2 ns of a wake-up and
within 26.3 to 56.0 ns of a code step, and tau is 13.2 ns at most.

The record was made before the startup, dac, test_code and wakeup decks took the sense
timer's replica input on VREF. It was also made before the offset bench's SAE load was
matched to the macro. These changes moved tau at ss_hot from 14.56 to 14.77 ns, and the
record has not been run again.

### Run time

The CI run of commit 7c6bb37 (`.ci/run` on a clean clone, HOME empty, 8 cores) took
51 min 8 s of wall time and 355 CPU-min (user and system time of `.ci/run` and every
process under it, from bash's `time`). CI must stay inside 200 CPU-min, so that a 2-core
machine ends inside its 120 min. This run does not: on 2 cores it would take at least
178 min. The miss is on signoff/pending as cpu_budget. The run gave SIGNOFF PASS for
limnand_core, and SIGNOFF OPEN for limnand with spec 42 of 43 (standby_current_vdd) and
faults 8 of 8.

The table gives each bench's runs in that CI run, from the writing of a run's deck to its
last write. Each run has one thread, and the two configurations ran side by side with the
8 cores full, so a run may have waited for a core: these are upper bounds of its CPU-min.
Their sum, 376 min with the faults, is 21 min above the measured total.

| Configuration | Bench | Runs | One run (min) | All runs (CPU-min, at most) |
|---|---|---|---|---|
| limnand | pattern | 6 (five corners and the stretch row) | 9.5 to 11.8 | 66.5 |
| limnand | model | 6 (five corners and ss_hot at 1.0 V, 0 C) | 8.8 to 10.2 | 55.2 |
| limnand | sense_range | 35 (five corners, 10 mismatch samples at tt, ss_hot and sf_cold) | 0.65 to 1.06 | 28.6 |
| limnand | offset | 80 (40 samples at two common modes) | 0.23 to 0.74 | 28.0 |
| limnand | ripple | 8 phases at ss_hot | 3.0 to 3.4 | 25.2 |
| limnand | read_short | 8 mismatch samples | 2.5 to 3.3 | 23.1 |
| limnand | decoder | 5 | 4.3 to 4.9 | 22.4 |
| limnand | timing | 5 | 3.2 to 3.8 | 18.0 |
| limnand | words | 2 (addresses 0 to 7 and 8 to 15) | 8.4 to 8.6 | 17.0 |
| limnand | standby | 5 | 1.5 to 1.9 | 8.3 |
| limnand | leakage, leakage_load | 1 each | 4.9, 2.7 | 7.6 |
| limnand | startup, with the 10 ns ramp | 5 | 1.3 to 1.5 | 6.9 |
| limnand | model_codes | 1 (tt) | 6.9 | 6.9 |
| limnand | dac | 5 | 1.2 to 1.3 | 6.3 |
| limnand | wakeup_read | 2 (ss_hot, sf_cold) | 2.7 | 5.5 |
| limnand | test_code | 5 | 1.0 to 1.1 | 5.3 |
| limnand | wakeup | 5 | 0.55 to 0.62 | 2.9 |
| limnand | bist_flow | 1 | 1.7 | 1.7 |
| limnand | model_dac | 1 | 0.27 | 0.3 |
| limnand | bist, bist_reset | 1 each | 0.02 or less | 0.0 |
| limnand | faults decoder_a2_from_a0, input_stack_swapped, latch_gate_delayed and sleep_ignored (the three BIST faults and dac_leg4_unit_on_d3 rerun commands of under 0.3 min, not counted) | 9 | 0.68 to 6.2 | 24.1 |
| limnand_core | precharge_time | 5 | 1.9 to 2.3 | 10.6 |
| limnand_core | leakage | 1 | 5.9 | 5.9 |

The model's runs are the last to start and set the end of the run. Each takes longer than
the plan's 6 min, which is on signoff/pending as model_run_time.

The datasheet's integrator figures come from runs outside CI, one thread a run on the
shared 8-core machine. pin_cap and dout_load have no row, so CI does not run them.

| Bench | Runs | One run | All runs |
|---|---|---|---|
| pattern, with split CLK to DOUT and rail currents | 6 (five corners and ss_hot at 1.0 V, 0 C) | 6.9 to 8.5 min | 45.4 min |
| dout_load, short read into 0.6 pF | 3 (tt, ss_hot, ff_hot) | 2.4 to 2.6 min | 7.6 min |
| pin_cap, charge on each input pin | 1 (tt) | 3.1 min | 3.1 min |

## Commands

| Command | What it does |
|---|---|
| `make test` | CI: builds the GDS, runs the project's pytest tests and layout/rules.py, then `signoff run` of signoff/limnand_core.toml and signoff/limnand.toml in parallel, then prints signoff/pending |
| `make run` | Draws the GDS, runs the read pattern at tt on the extracted array, then prints its table |
| `make gds` | Draws the array and the precharge row into build/gds/ |
| `make plots` | Writes the two layout pictures in doc/ |
| `make crossings` | Shortest bench of each block at the five crossings, written to crossings/record.md |
| `make offset-seeds` | Comparator offset over 200 seeds at tt and both common modes, written to sense/offset_seeds.md and sense/offset_seeds.csv |
| `make sense-sweep` | sense_range at every code and the five corners, nominal devices, written to sense/sweep.md |
| `make timing-search` | Setup and hold of every input group at ss_hot and ff_hot on control and decoder, written to timing/record.md |
| `make trim` | 32-code reference sweep at tt on the extracted array, written to trim/record.csv (`JOBS=N` runs N at a time) |
| `make datasheet-plots` | The datasheet's curves in doc/, from a sign-off run (`RUN=build/signoff/limnand`, after `make test`) and trim/record.csv; needs matplotlib |
| `make netlists` | Rewrites the generated files: cells/limnand_array.spice, benches/leakage_meas.inc, the preset includes and benches/standby_macro.inc |

The project needs the `signoff` command, ngspice, Icarus Verilog (iverilog, vvp), Yosys,
OpenROAD with OpenSTA and OpenROAD-flow-scripts (`FLOW_HOME`, by default /opt/orfs/flow)
installed on the machine. Only the last line SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is on signoff/pending.
