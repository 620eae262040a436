Design notes
============

Failures met while bringing up the first-cut macro, each with its cause and the fix.
Figures are schematic runs of ``signoff sim signoff/limnand.toml BENCH --corner C
--samples 0``, or of copies of those decks run by hand with ``ngspice -b`` during
bring-up, unless a note says otherwise.

Array and bitline periphery
---------------------------

- The first array, with 0.4 um pull-downs, leaked 502.6 nA at ff_hot. NMOS off current in
  SG13G2 grows with width above 0.2 um, so the pull-down was narrowed to 0.3 um (cell
  ratio 1.5) and the array now leaks 453.6 nA (leakage bench, ff_hot).
- Lengthening NMOS to cut leakage backfires in this kit: at ff_hot a 0.2 um wide NMOS
  leaks 0.43 nA at L = 0.13 um and 1.47 nA at L = 0.2 um (reverse short-channel effect).
  Every NMOS of the cell stays at minimum length and only the pull-up PMOS are long.
- The first keeper (0.15/1.0 um) lost to one read stack by only 7x at sf_cold. At
  0.15/2.0 um it loses by 13.6x and still holds against 15 unselected cells at fs_hot.
- ngspice does not substitute ``{param}`` in a ``.control`` ``tran`` or ``meas`` line (it
  stops with "TSTEP is invalid"), so the leakage windows are literal values.

Reference DAC
-------------

- With one always-on unit the transfer is hyperbolic. The first leg to switch doubles the
  pull-down, so the step from code 0 to 1 was 128 mV for a 185 mV top gap. Eleven
  always-on units put code 0 at about 0.82 VDD and the largest step at 21.5 mV (dac, tt).
- With six or nine always-on units the top gap at ss_hot was 120 and 153 mV, short of
  150 mV at 1.08 V. Eleven units give 181 mV at ss_hot and 170 mV at sf_cold.
- At W/L 0.5/1 um the DAC drew 214 uA. Narrow long devices (0.15 um wide, 1.3 to 2.8 um
  long) bring it to 39 uA at tt.
- Wide long devices (0.5 um by 8 to 9 um) added 1.9 pF of gate on VREF and a 19 ns time
  constant. Minimum widths cut the DAC's own gate load to about 0.14 pF.
- With 1.0 pF of cmim and the enlarged comparator inputs, tau was 17.0 ns at ss_hot. The
  cmim was cut to 0.7 pF (about 1.1 pF on VREF in all) and tau is 13.8 ns at ss_hot
  (startup bench).

Sense comparator
----------------

- With a wide short input NMOS (4/0.25 um) the pull-down nodes fell at the SAE edge rate,
  so the input hardly steered the race. At 0.75 VDD the core and drive mismatch decided
  and samples hit the 64 mV ends of the search. A long input NMOS (1.4/0.7 um) now sets
  the current, and the drive gates were enlarged (SAEB NMOS 3/0.13 um, input-side pair
  2/0.5 and 2/0.25 um).
- The offset followed the previous read. Latch devices of stdcell size loaded the core
  differently for each stored bit and moved the trip point by about 11 mV at 0.75 VDD.
  The latch devices are now 0.3/0.13 um, and the offset bench reads a 0 before every
  bisection step. About 10 mV of the effect remains.
- When SAE rises, the input NMOS channel charge kicks a 20 kOhm, 18 fF bitline by 30 to
  50 mV. This moves the trip point by -25 to -35 mV at 0.75 VDD, always towards reading
  a 1. A larger input PMOS (1.2/1.0 um) couples the other way and took about 10 mV off.
  A larger input NMOS lowers sigma but raises the kick, so the rest is not fixed.
- With SAEB one dlygate4sd1 after SAE (about 190 ps at tt) the race at 0.5 VDD was not
  finished when SAEB forced completion, and sense_range gave 16 errors at tt, ss_hot and
  sf_cold. One dlygate4sd3 (about 430 ps at tt, 640 ps at ss_hot) gives 0, and control
  uses the same cell.
- In an ngspice control section ``let x = a > b`` is taken as output redirection, so no
  decision was compared and the bench reported 64 errors. Comparisons use ``gt`` and
  ``lt``.

Macro benches
-------------

- A ``.tran`` step of 10 ps also capped the time step, and a crude 256-cell array took
  minutes for 320 ns. The macro decks use a 0.5 ns step and let the error control
  shorten it at edges.
- With ``reltol=1e-4`` one read pattern took about 18 CPU-min at tt. ``reltol=1e-3``
  halves the Newton iterations (1163 against 2497 over the first 30 ns of the pattern
  deck) and the pattern now takes about 7 CPU-min. At tt both gave 0 errors, but access
  moved from 2.19 to 2.31 ns and idd_ua from 224 to 243, so the looser tolerance shifts
  those figures by 5 to 9% (margin was not compared, as the first run's margin measure
  failed). Both stay far inside their limits.
- ``meas ... find v(a,b)`` inside ``.control`` gave "no such vector", so the read check
  finds RBL and VREF separately.
- Setting the 256 storage nodes by ``.ic`` or ``.nodeset`` made the operating point three
  times slower (150 s against 45 s), so reads alone from preset words cost as much as the
  whole pattern. The first ripple bench ran the whole pattern under ripple, 7.4 to 8.0
  CPU-min a phase.
- The ripple bench now presets every storage node, the bitlines and VREF and starts the
  transient with ``uic``, so there is no operating point at all. Eight reads after two idle
  cycles took 3.7 CPU-min a phase (ss_hot, schematic array). Four reads after one idle
  cycle (words 0, 5, 15, 10, so every column reads a 0 and a 1 in both halves of the ripple
  period) take 2.0 CPU-min on the schematic array and 2.4 on the extracted one
  (``signoff sim signoff/limnand.toml ripple --corner ss_hot --samples 0``), with 0 errors.
- ngspice picks SPARSE unless told otherwise. With ``klu`` in the options the short read
  took 110 s against 201 s at tt, with the same errors, margin and access (one run each,
  side by side, schematic array), so every deck now uses KLU.
- With the extracted array KLU stopped the leakage deck at the first time point
  ("Timestep too small" on an ammeter branch). The extracted coupling capacitors join
  lines that the ammeters hold at VDD. The deck passes with SPARSE (450.9 nA at ff_hot)
  and also under KLU without the coupling capacitors, so the two leakage decks set
  ``.option sparse`` after the header.
- DOUT was the SR latch's own node, driven by 0.3 um devices, so the user's load slowed
  the latch and loaded Q and QB unequally. Each DOUT is now an sg13g2_buf_2, and QB drives a
  second buf_2 with its output open so that both latch nodes carry the same gate load.

Trim
----

- The first trim sweep (``make trim``, tt) passed at every code, with the smallest read
  margin 230 mV at code 0 and 603 mV near code 27, so the window [0, 31] is clipped at
  both ends and code_mid = 15 comes from the DAC's range. The plan expected the read-1
  edge near code 0, but the DAC's top gap came out at 219 mV rather than about 150 mV.
  The decks use code 15 and the clipped window stays on the pending list.

Layout of the array and precharge row
-------------------------------------

- A shared VDDA rail on the row edge left no room for the read stack's VSS at a 3.5 um
  pitch. Both row edges now carry VSS (mirrored rows share them), the read stack takes its
  VSS from the upper edge, and VDDA runs on Metal2 over each column's NWell strip, joined by
  Metal1 in the tie rows. A separate read column would have made the cell about 4.0 um wide.
- RBL first ran 0.1 um closer to WBL and carried 17.9 fF. Moving it out took RBL to
  15.3 fF (7.5 fF of it to WBL) and WBL from 21.4 to 17.8 fF (``signoff extract
  signoff/limnand_array.toml limnand_array``).
- The extracted line loads are about four times the 3.9 fF that the schematic estimated
  (RBL 15.3, WBL 17.8, WBLB 13.0, WWL 17.6 and RWL 15.8 fF). The short read at tt moved from
  a 492.6 mV margin and 2.50 ns access to 489.5 mV and 2.46 ns (``signoff sim
  signoff/limnand.toml read_short --corner tt --samples 0``, schematic array against
  extracted). The RBL kick there is 40.8 mV, where the pattern on the schematic array
  gave 57.6 mV, because the drawn bitline carries more capacitance.
- The kit's DRC deck cannot check NW.b1 between the array's VDDA well and the precharge
  row's VDD well, because its connectivity runs through transistor channels and takes the
  two supplies as one net. The precharge row keeps its well 1.80 um above its lower edge,
  1.85 um from the array's well when placed on the array's top edge.
