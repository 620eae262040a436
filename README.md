# Limnand

Limnand is a 16-word by 16-bit 8T SRAM hard macro on IHP SG13G2 for a wearable biosignal
chip. It reads at 50 MHz from a 1.08 to 1.32 V core supply over 0 to 85 C. Every read
bitline is resolved by a clocked comparator made only of NAND2 gates, against one
reference from a 5-bit NAND contention DAC that tracks VDD. The reference code is found
once at 1.2 V and 27 C (`make trim`) and then held fixed.

```
                 TRIM[4:0]                    CLK REN WEN ADDR[3:0] DIN[15:0]
                    |                              |
              +-----v------+                +------v----------------------+
              | NAND DAC   |                | control + input latches     |
              | 5 b + unit |                | PRE_N SAE SAEB WE WDE       |
              +-----+------+                +---+-----------+-------------+
                    | VREF                      |           |
  +-----------------|---------------------------|--+    +---v----------+
  | precharge row: PMOS precharge + keeper, x16 |  |    | row decoder  |
  +-----------------|---------------------------+--+    | 4 to 16      |
  | 16 x 16 8T array                            |<--------| RWL, WWL     |
  +-------+-----------------+-------------------+  |    +--------------+
          | WBL/WBLB        | RBL[15:0]            |
  +-------v-------+   +-----v-----------------+    |
  | write drivers |   | NAND comparators x16  |<---+ SAE, SAEB, VREF
  +---------------+   +-----+-----------------+
                            | DOUT[15:0]
```

## Results

Every figure below is from the schematic (transistors with estimated wire loads), made by
CI's `signoff run signoff/limnand.toml` (`make test`) at the corner given, at the fixed
trim code 15. The rows that the specification holds on the extracted array are still
measured on the schematic, because the array is not drawn yet.

| Row | Limit | Result | Corner |
|---|---|---|---|
| function_tt, pattern errors | 0 bits | 0 | tt |
| function, pattern errors | 0 bits | 0 at every corner | tt, ss_hot, ff_hot, sf_cold, fs_hot |
| read_margin | 80 mV or more | 407.4 mV (tt 491.9, ss_hot 436.4, ff_hot 516.1, fs_hot 558.3) | sf_cold |
| read_access | 8 ns or less | 3.72 ns (tt 2.40, ff_hot 1.99, sf_cold 2.78, fs_hot 2.26) | ss_hot |
| comparator_offset, sigma of 40 samples | 12 mV or less | 7.10 mV at 0.5 VDD, 11.17 mV at 0.75 VDD | tt |
| ripple, errors over eight phases | 0 bits | 0 | ss_hot |
| array_leakage | 600 nA or less | 453.6 nA | ff_hot |
| supply_current | 600 uA or less | 245.3 uA | tt |
| reference_startup | 1000 ns or less | 48.9 ns (47.8 to 48.9 over all corners) | ss_hot |
| model_margin_error | 15 mV or less | not built | |
| bist_bench, bist_reset, bist_slack_slow, bist_slack_fast, bist_route | | not built | |
| function_1v0_cold (stretch) | 0 bits | 0 | ss_hot, 1.0 V, 0 C |
| bit_error_rate (stretch) | 1e-9 or less | not built | |

The project's own rows:

| Row | Limit | Result | Corner |
|---|---|---|---|
| decoder_select, cycles with a wrong wordline | 0 | 0 at every corner | all five |
| latch_release, wordline low to latches open or drivers released | 0 ns or more | 0.29 ns (up to 0.65) | ff_hot |
| words_distinct, 16 distinct words written and read | 0 bits | 0 | tt |
| offset_repeat, second bisection against the first | 0.5 mV or less | 0 in every sample | tt |
| sense_range, 16 comparators on one VREF | 0 errors | 0 at every corner | all five |
| dac_top_gap, VDD - VREF at code 0 | 150 mV or more | 170.4 mV (up to 265.3) | sf_cold |
| dac_step, largest step with VREF at or below VDD - 120 mV | 30 mV or less | 25.3 mV | fs_hot |
| dac_bottom_ratio, VREF / VDD at code 31 | 0.4 to 0.6 | 0.477 to 0.512 | all five |
| reference_tau | 15 ns or less | 13.8 ns | ss_hot |
| leakage_load, rise of array_na with 100 nA on one RBL | 95 to 105 nA | 100.0 nA | ff_hot |

The trim sweep (`make trim`, tt, schematic) passes at every code, so its window is
[0, 31] and code_mid is 15 (trim/record.csv). The window is clipped at both ends, which
is on signoff/pending.

Two faults are planted in copies of the design: a comparator whose INP half has SAE and
INP swapped on its NMOS stack, aimed at sense_range, and a decoder whose high predecode
takes A0 for A2, aimed at decoder_select. CI catches both (faults, 2 of 2 items passed).

### Run time

CPU time of one run, read from the run folders of the CI run above with eight runs in
parallel on 8 cores, and the number of runs that CI makes:

| Bench | One run | Runs in CI |
|---|---|---|
| pattern | 6.7 to 8.4 min | 6 (five corners and the stretch row) |
| ripple | 7.4 to 8.0 min | 8 phases at ss_hot |
| words | 13.1 min | 1 |
| decoder | 3.3 to 3.6 min | 5, and 5 more for the planted decoder fault |
| offset | 5 to 9 s | 80 samples |
| dac | 1.0 min | 5 |
| leakage, leakage_load | 1.0 min | 1 each |
| startup | 0.7 min | 5 |
| sense_range | 15 s | 5, and 5 more for the planted comparator fault |

CI's wall time was 34 min on 8 cores (`.ci/run` from a clean clone with an empty HOME, SIGNOFF OPEN). The pattern and ripple benches are over their CPU budgets of 5 and 3
CPU-min, which is on signoff/pending.

## Commands

| Command | What it does |
|---|---|
| `make run` | Read pattern at tt on the schematic, then prints its table |
| `make test` | CI: the project's pytest tests, `signoff run signoff/limnand.toml`, then signoff/pending |
| `make trim` | 32-code reference sweep at tt, written to trim/record.csv |
| `make netlists` | Rewrites the generated array netlist (cells/limnand_array.spice) |

The project needs the `signoff` command installed on the machine. Only its last line
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
signoff/pending.

## Design

Each column has an 8T cell stack with a single-ended read bitline. While CLK is low the
input latches are transparent, every RBL is precharged, WBL and WBLB are held high and
the comparators are in reset with DOUT held. At the rising edge the latches close and the
decoder raises one read or one write wordline. In a read, SAE rises five
sg13g2_dlygate4sd3 cells after the gated read enable, and each comparator sets its SR
latch (DOUT = 1 for RBL above VREF). SAEB falls one more dlygate4sd3 later and forces
every core to finish. REN with WEN is a write, and DOUT keeps the last read.

The falling edge is ordered by a replica of the wordline path in control (the same
enable, buffer and and3_2 gates into an estimated wordline load). HOLD stays high until
the replica has fallen, and only then does precharge return, do the input latches open
and does the write-driver enable WDE drop. Inputs may therefore change right after the
hold time while CLK is still high.

| Block | File | First-cut sizing |
|---|---|---|
| Array | cells/limnand_array.spice (from cells/gen_array.py) | Pull-up 0.15/0.30, pull-down 0.30/0.13, write access 0.20/0.13, read driver 0.40/0.13, read access 0.20/0.13 (um) |
| Precharge | cells/limnand_precharge.spice | Precharge PMOS 0.5/0.13, keeper 0.15/2.0 with its gate from an inverter of RBL |
| Write driver | cells/limnand_write_driver.spice | PMOS hold WBL and WBLB high, NMOS stacks of 0.6/0.13 pull one low with WDE |
| Reference DAC | cells/limnand_dac.spice | 11 always-on unit NAND2 against legs of 1, 2, 4, 8 and 16 units, 0.7 pF cmim split 0.6 to VDD and 0.4 to VSS |
| Comparator | cells/limnand_comparator.spice | Eight NAND2, input NMOS 1.4/0.7 (0.98 um2), input PMOS 1.2/1.0, SAE on the upper NMOS |
| Decoder | cells/limnand_decoder.spice | sg13g2 predecode and and3_2 wordline drivers |
| Control | cells/limnand_control.spice | sg13g2 latches, enable gating, SAE and SAEB delays, wordline replica |
| Top | cells/limnand_macro.spice | Instances and the row wires (VREF, SAE, SAEB, PRE_N, WDE) |

The control block has one port more than the Blocks table of the Limnand architecture,
WDE, because the write drivers must release after the wordlines fall while WE itself
drops with CLK. Wire loads are estimated
from a 3.5 by 2.6 um cell pitch with the tech LEF's capacitance per um (about 3.9 fF on
every bitline and wordline) and will be removed from the array once it is drawn.

## Macro ports

| Port | Dir | Function |
|---|---|---|
| CLK | in | 50 MHz clock, rising edge starts the access |
| ADDR[3:0], REN, WEN, DIN[15:0] | in | Latched at the rising edge, may change 1 ns after it |
| TRIM[4:0] | in | Fixed reference code, static |
| DOUT[15:0] | out | Last read word |
| VDD, VDDA, VSS | supply | Periphery, array cells, ground |
