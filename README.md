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

Results are in the table below once CI has run; see doc/design_notes.rst for the
failures met so far.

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
