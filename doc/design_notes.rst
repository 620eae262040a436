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
  ratio 1.5). The drawn array now leaks 450.9 nA at ff_hot (row array_leakage in the CI
  run of commit f83dc9f).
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
- On the startup bench's 1 us ramp VREF follows VDD through the decoupling split, and the
  start-up figure was 47.8 to 48.9 ns at every corner whatever the DAC's time constant. The
  bench now also ramps the supply in 10 ns (``alterparam`` and ``reset``, then a second
  transient) and times VREF from the ramp's end: 26.6 ns at ss_hot and 11.2 to 18.0 ns at
  the other corners (``signoff sim signoff/limnand.toml startup --corner C --samples 0``).
  VREF sits near 0.57 VDD through the ramp, held by the split, and is about 40 mV short of
  its level at tt when the ramp ends.
- The second transient opens a new plot, and vectors made by ``let`` in the first are not
  found there (``supply_95`` gave "no such variable"). The fast case makes its own.
  ``echo`` also drops commas from its text, so the bench's error message has none.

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
  bisection step. The 10 mV that seemed to remain was later traced to the bench's own
  bitline settling (section Comparator offset), and the comparator's history term is
  below 1 mV.
- When SAE rises, the input NMOS channel charge kicks a 20 kOhm, 18 fF bitline by 30 to
  50 mV. This moves the trip point by -25 to -35 mV at 0.75 VDD, always towards reading
  a 1. A larger input PMOS (1.2/1.0 um) couples the other way and took about 10 mV off.
  A larger input NMOS lowers sigma but raises the kick, so the rest is not fixed.
- With SAEB one dlygate4sd1 after SAE (about 190 ps at tt) the race at 0.5 VDD was not
  finished when SAEB forced completion, and sense_range gave 16 errors at tt, ss_hot and
  sf_cold. One dlygate4sd3 (about 430 ps at tt, 640 ps at ss_hot) gives 0, and control
  uses the same cell.
- At the crossing ss_cold (ss, 1.08 V, 0 C) sense_range gives 16 errors at code 31, where
  VREF is 0.507 V (``make crossings``). The input NMOS sits near threshold there, the race
  has not finished when SAEB falls, and the forced completion decides without the input.
  A longer SAE to SAEB window mends it but costs offset at 0.75 VDD, because at tt the
  forced completion also cuts the race short of part of the core and drive-gate mismatch
  (``signoff sim signoff/limnand.toml offset --corner tt``, 40 samples, and the crossing
  sense_range at ss_cold, sf_cold and ss_hot):

  .. list-table::
     :header-rows: 1

     * - SAE to SAEB
       - Sigma 0.5 / 0.75 VDD (mV)
       - sense_range errors at ss_cold
     * - dlygate4sd3
       - 7.13 / 11.66
       - 16
     * - dlygate4sd3 and dlygate4sd1
       - not run / 12.45
       - 8
     * - dlygate4sd3 and dlygate4sd2
       - not run / 12.47
       - 0
     * - two dlygate4sd3
       - 4.90 / 12.53
       - 0

  Every longer window misses the specification's 12 mV, so control kept one dlygate4sd3
  and the ss_cold case went on signoff/pending. The sense timer has since replaced the
  fixed window (section Self-timed sense window).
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
- With KLU the operating point no longer costs much. The words bench moved onto preset
  storage with ``uic`` took 710 CPU-s against 751 from the operating point (``signoff sim
  signoff/limnand.toml words --corner tt --samples 0 -j 1``, with other simulations on the
  machine), and the first 25 ns of the two decks, run by hand, took 30.5 and 28.8 s. Its 32
  cycles take about 140 time steps each, mostly at the clock edges, at about 0.13 s a step
  (extracted array). 16 writes and 16 reads are the least that cover every address, so the
  bench now runs as two halves of eight addresses (5.9 and 6.2 min) and keeps the preset,
  the complement of every word, so that each write must flip all of its cells.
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
- The read check printed its figures even when a net it reads was missing: with RBL7 cut
  from a stand-in deck it gave errors = 0, because every let on the missing vector failed
  and left the counts as they were, and its test passed on the word "errors" in that
  output. The check now counts the DOUT, RBL, VREF and SAE vectors and sets every edge
  time to 0 before its measure, and prints an error and no figures when a vector is
  missing or an edge is not found (tests/test_read_check.py cuts RBL7, DOUT12, VREF and
  SAE and holds RWL5 low). The short read at tt gives the same figures as before
  (``signoff sim signoff/limnand.toml read_short --corner tt --samples 0``: 0 errors,
  489.51 mV, 2.457 ns). The decoder's selection check had the same flaw (WWL7 cut gave
  errors = 2 and a release time) and has the same guard, with tests that cut WWL7, RWL0
  and WDE and keep the latches shut past the run; the decoder bench at tt gives 0 errors
  and 0.42058 ns as before (``signoff sim signoff/limnand.toml decoder --corner tt
  --samples 0``).
- The first input-pin deck integrated each pin's source current on 1 pF with 1e15 Ohm to
  ground. The pins' DC current left those nodes near -2e4 V, and at reltol 1e-3 the
  femtocoulombs of one edge were lost in the step error: every pin read 0 or 8.3 fF. The
  meter is now 10 fF with 100 MOhm (0.1 V per fC, a 1 us time constant against the 2 ns
  windows), and a stand-in with known capacitors reads within 0.2%
  (tests/test_pin_cap_measure.py).
- In CI one sense_range mismatch sample (tt, sample 5) stopped with 'Timestep too small'
  on the internal node of a code buffer at 14.5 ns, as the 16 comparators fired, and the
  bench went on to count 16 errors from the cut-off waveforms. The bench now limits the
  step to 35 ps, as the offset bench does, and prints no figures when a run stops early
  or a comparator output is missing (tests/test_sense_range_measure.py, with stand-in
  comparators of known sign). The sample then gives 0 errors, and the five corners and
  ten samples at tt give 0 as before (``signoff sim signoff/limnand.toml sense_range
  --corner tt,ss_hot,ff_hot,sf_cold,fs_hot --samples 0`` and ``--corner tt --samples
  10``), at 16 to 23 s a run.

Trim
----

- The first trim sweep (``make trim``, tt, schematic array) passed at every code, with
  the smallest read margin 230 mV at code 0 and 603 mV near code 27. The window [0, 31]
  is clipped at both ends and code_mid = 15 comes from the DAC's range. The plan expected
  the read-1 edge near code 0, but the DAC's top gap came out at 219 mV rather than about
  150 mV. The clipped window is a property of the design rather than an unmet figure,
  and the decks use code 15.
- The sweep was redone on the extracted array and precharge row at commit 4ebd2b4
  (``make trim JOBS=3``, tt). That run is the record trim/record.csv: 0 errors at every
  code, a margin of 227.2 mV at code 0 and 599.6 mV at code 27, and code_mid = 15. It
  predates the sense timer and the present comparator sizes, so it does not describe the
  present comparator, and it has not been run again.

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

Comparator offset
-----------------

The offset bench bisects INP against INM three times in one run, so every pass sees
the same mismatch draw. Each pass takes 9 steps over +-128 mV (0.5 mV resolution), and
each step is two SAE cycles, of which the first reads a preset bit and the second decides.
Passes 1 and 2 follow a read-0 and pass 3 follows a read-1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``offset_mv``
     - INP - INM at the trip point after a read-0 (row comparator_offset)
   * - ``repeat_mv``
     - Difference of passes 1 and 2 (row offset_repeat)
   * - ``offset_after_one_mv``
     - INP - INM at the trip point after a read-1
   * - ``history_mv``
     - ``offset_after_one_mv - offset_mv``

A search that ends at the edge of its range, or a transient run that stops before 13 ns,
prints an error and no figures. A sample takes 10 to 12 s (14.9 min for the 80 samples at
tt, elapsed time of each run with eight runs on 8 cores, 35 ps largest step). tests/test_offset_measure.py runs the control section against a
behavioural comparator with a known trip point and a known step after a read-1.

Bench settling
~~~~~~~~~~~~~~

- The preset used to end 1.5 ns before the measured SAE rise. Through the 20 kOhm source
  the bitline settles with a time constant of 0.65 to 0.8 ns, so INP was still 14 to
  19 mV below its level when SAE rose (nominal devices, tt). The preset now ends at
  2.5 ns, the first SAE pulse is 2 ns long and the second SAE rise is at 8 ns, so INP is
  within 0.2 mV of its level after either preset.
- With the old timing a read-1 preset moves the trip point by -25.8 mV at 0.5 VDD and
  -18.4 mV at 0.75 VDD against a read-0 preset, and with INP settled by +0.25 and
  +0.75 mV (nominal devices, tt, original sizes). The history of about 10 mV noted above
  cannot be told apart from the settling, and the comparator's own term is below 1 mV.
- With the settled bench the original sizes give a sigma of 7.13 and 11.66 mV (was 7.10
  and 11.17), mean offsets of -4.3 and -33.5 mV (was +8.3 and -22.7) and a mean history
  of 0.2 and 0.9 mV, at 0.5 and 0.75 VDD.

Mismatch in the kit
~~~~~~~~~~~~~~~~~~~

- The kit's sg13_lv_nmos and sg13_lv_pmos wrappers (sg13g2_moslv_mod_mismatch.lib, taken
  in by the mos_*_mismatch sections of cornerMOSlv.lib) draw four agauss values per
  device: delvto with 3.9 mV um (NMOS) or 2.2 mV um (PMOS) over sqrt(W L), factuo with
  0.5 or 0.33 % um, and absolute spreads of 4 nm on W and 2 nm on L. ``mm_ok=0`` on an
  instance turns its draws off.
- ``mm_ok=0`` skips the agauss calls, so every later device receives another draw. For
  the split we used a scratch copy of the wrapper that multiplies each deviation by a
  flag, so the other devices keep the draws of the full run (sample 22 at 0.75 VDD gives
  the same -2.25 mV as the signoff run).
- The 2 nm spread of L counts more than the area rule suggests. On down_p it changes the
  gate capacitance of the drive gate, and on short devices the current. One nm on the
  drive PMOS (2.0/0.25 um) moves the trip point by 1.2 mV at 0.75 VDD.

Where the offset comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran the 40 seeds with mismatch on one device group only (tt, original sizes, on the
bench before the settling fix, 8 steps over +-64 mV).

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Sigma at 0.5 VDD (mV)
     - Sigma at 0.75 VDD (mV)
   * - Input NMOS
     - MI0B, MI1B
     - 5.10
     - 5.94
   * - Input PMOS
     - MI0D, MI1D
     - 0.54
     - 0.37
   * - SAE stack
     - MI0A, MI1A, MI0C, MI1C
     - 0.46
     - 3.92
   * - Drive gates
     - I2, I3
     - 3.96
     - 5.17
   * - Core
     - I4, I5
     - 1.86
     - 3.80
   * - Output latch
     - I6, I7
     - 0.13
     - 0.27
   * - Bench cells only
     -
     - 0.00
     - 0.22
   * - All
     -
     - 7.10
     - 11.17

- The groups add up sample by sample (residual 0.6 and 1.0 mV), but their sum of squares
  is below the total because in these 40 draws the groups happen to be correlated.
- Per device, from the linear model described under sizing attempts (settled bench),
  the largest terms at 0.75 VDD are the input NMOS threshold (5.3 mV), the SAE NMOS MI0A
  threshold (4.1 mV), the drive PMOS MI2D length (3.5 mV) and threshold (2.9 mV), and
  the core tail MI4B threshold (3.2 mV). At 0.5 VDD they are the input NMOS threshold
  (5.0 mV) and the SAEB PMOS MI2C (2.4 mV from its length, 1.9 mV from its threshold).
- At 0.75 VDD the input NMOS is about 0.65 V above threshold, so a 1 % imbalance in
  current or in the capacitance on down_p is worth about 3.5 mV. The input NMOS is in its
  linear region by the time the drive gate trips, so the SAE NMOS above it shares the
  control of the current. At 0.5 VDD the race has not finished when SAEB falls (tt), and
  the forced completion lets the SAEB PMOS decide in part.

Kick
~~~~

The kick is the peak INP excursion from its level just before the second SAE rise, up
and down, with INP at VREF and nominal devices, and the systematic trip point is found
with an 11-step search (0.125 mV). Both come from a copy of the offset bench run by hand
at tt. The original sizes give 27.8 mV up and 28.6 mV down at 0.5 VDD, 52.95 mV up and
29.2 mV down at 0.75 VDD, and trip points of -6.1 and -35.3 mV. A wider SAE NMOS, more
gate on down_p, or a longer or weaker input NMOS all raise the upward kick.

Sizing attempts
~~~~~~~~~~~~~~~

Candidates were ranked first by a linear model: the trip-point shift of each device per
10 mV of threshold, 1 % of factuo and 10 nm of W and L (nominal, tt), applied to the draws
of the 40 seeds read back from the devices. It gave 6.98 and 11.58 mV for the original
sizes and 6.78 and 11.37 mV for attempt 1, close to the signoff runs, but 10.65 mV at
0.75 VDD for attempt 2, which came out at 9.29 mV. Sigma is from ``signoff sim
signoff/limnand.toml offset --corner tt -j 2`` (40 samples at each vcm_ratio), tau from
``signoff sim signoff/limnand.toml startup --corner ss_hot --samples 0`` and sense_range
from ``signoff sim signoff/limnand.toml sense_range --corner
tt,ss_hot,ff_hot,sf_cold,fs_hot --samples 0 -j 2``.

.. list-table::
   :header-rows: 1

   * - Sizes (um)
     - Sigma 0.5 / 0.75 VDD (mV)
     - Kick up / down, 0.5 VDD (mV)
     - Kick up / down, 0.75 VDD (mV)
     - Trip 0.5 / 0.75 VDD (mV)
     - Tau ss_hot (ns)
     - sense_range errors
   * - Original
     - 7.13 / 11.66
     - 27.80 / 28.63
     - 52.95 / 29.21
     - -6.1 / -35.3
     - 13.81
     - 0
   * - 1: MI0C, MI1C 0.3/0.13; core NMOS 3.0/0.5
     - 6.83 / 11.42
     - 27.27 / 28.47
     - 52.86 / 27.11
     - -5.4 / -34.9
     - 13.81
     - 0
   * - 2: as 1, with MI0A, MI1A 2.4/0.13; MI0D, MI1D 2.4/0.5; MI2B, MI3B 1.6/0.4; MI2D,
       MI3D 5.0/0.3
     - 6.70 / 9.29
     - 28.51 / 19.88
     - 49.25 / 36.61
     - -4.6 / -30.3
     - 13.86
     - 16 at ss_hot and sf_cold
   * - 3: as 2, with MI0D, MI1D back at 1.2/1.0
     - 6.33 / 9.22
     - 29.33 / 24.05
     - 55.28 / 26.19
     - -6.4 / -36.6
     - 13.81
     - 0

- Attempt 1 grows the core NMOS fourfold in area, which carries up to a third of their
  threshold mismatch to the input at 0.75 VDD, and narrows the SAE PMOS so that less SAE
  charge reaches down_p. The larger core alone raised the 0.75 VDD kick in the offset
  bench by 0.02 mV, and the narrow SAE PMOS takes it back below the original. Sigma at
  0.75 VDD falls only from 11.66 to 11.42 mV. In the read pattern (``signoff sim
  signoff/limnand.toml pattern --corner tt,ss_hot --samples 0 -j 2``, extracted array and
  precharge row) the RBL kick rises from 41.41 to 41.64 mV at tt and from 33.54 to
  33.77 mV at ss_hot, the supply current from 270 to 310 uA at tt, and the access time
  from 2.48 to 2.57 ns at tt and from 3.86 to 3.95 ns at ss_hot, with the margin
  unchanged. It is rejected on the RBL kick, and the 0.24 mV would not pay for the
  current in any case. Growing the core further (4.0/0.6) loads drive_p and, in the
  linear model, raises the share of the drive PMOS instead.
- Attempt 2 aims at the SAE NMOS and the drive PMOS, and takes up their kick with a wider,
  shorter input PMOS of the same area, whose overlap pulls INP down as down_p falls. It
  reaches 9.29 mV but fails sense_range at code 31 at ss_hot and sf_cold. The input PMOS
  is four times stronger and holds down_p up at low common mode, which moves the band
  described below onto VREF at code 31.
- Attempt 3 keeps the input PMOS of the original. sense_range passes and sigma is
  9.22 mV, but the kick in the offset bench rises by 2.3 mV at 0.75 VDD and by 0.7 mV at
  0.5 VDD, and the trip point moves 1.3 mV further towards a 1. It is rejected on the
  kick and is still above 9 mV. The read pattern was not run for attempts 2 and 3.

The goal of 9 mV at both common modes is not reached with the kick held at today's level,
and the original sizes stay. At 0.75 VDD sigma is held by the input NMOS (about 6 mV with
its W and L spread, its area bounded by the VREF time constant), the SAE NMOS (about 4 mV)
and the drive PMOS (about 5 mV), and the last two set the kick through their size and
their load on down_p. Attempt 3 shows that about 2.3 mV more kick at 0.75 VDD takes
sigma from 11.7 to 9.2 mV. On the settled bench the original sizes gave offset means of
-4.3 and -33.5 mV and a history term with a mean of 0.23 and 0.88 mV (sigma 0.25 and
0.27 mV, largest 0.5 and 1.5 mV) at 0.5 and 0.75 VDD, and a sigma of 11.66 mV at 0.75 VDD
against the 12 mV limit. The bench's loads and time step were corrected after these runs
(below); CI then gave 6.55 and 11.38 mV, with a history mean of 0.04 and 0.55 mV.

One comparator draws 6.9 and 10.5 fF times VDD from SAE as it rises and 15.0 and 16.1 fF
from SAEB as it falls, at 0.5 and 0.75 VDD. Fifteen times these loads is 100 to 160 fF on
SAE and about 230 fF on SAEB, against 95 and 56 fF in the offset bench, so its SAEB fell
too fast. The edges were then compared with the macro's at tt (nominal devices, the read
at 25 ns of a copy of the short read deck, against the second SAE pulse of a copy of the
offset bench, both run by hand with a 5 ps largest step):

.. list-table::
   :header-rows: 1

   * - Netlist
     - SAE rise, 10-90% (ps)
     - SAEB fall, 90-10% (ps)
     - SAE to SAEB at 50% (ps)
   * - Macro (extracted array)
     - 90
     - 99
     - 482
   * - Offset bench, 95 / 56 fF
     - 88
     - 56
     - 424
   * - Offset bench, 95 / 145 fF
     - 88
     - 99
     - 450
   * - Offset bench, 95 / 225 fF
     - 88
     - 139
     - 480

No single capacitance matches both the macro's SAEB edge and its window, because the
comparators load SAEB unevenly over its swing. The offset bench now carries 145 fF on SAEB,
which matches the edge and leaves the window 32 ps short. Over the 40 samples at tt
(``signoff sim`` of the offset bench with each load) sigma is 6.65 and 11.68 mV with
145 fF and 6.27 and 11.68 mV with 225 fF, against 7.13 and 11.66 mV with 56 fF, at 0.5
and 0.75 VDD. The binding figure at 0.75 VDD does not move with the load. The sizing
attempts above were made with the 56 fF load. Loading Q and QB with the macro's
sg13g2_buf_2 instead of an sg13g2_inv_1 left every sample's offset where it was.

The bench then took its largest time step down from 50 ps (the print step) to 35 ps,
because some runs at ff, 1.32 V and 0 C stopped (section Crossings). Sigma at tt moved
from 6.65 and 11.68 mV to 6.55 and 11.38 mV at 0.5 and 0.75 VDD, and a 20 ps step gives
6.58 and 11.36 mV (``signoff sim`` of the offset bench, 40 samples, each step size). The
50 ps step carried about 0.3 mV of integration error at 0.75 VDD; 35 ps is within
0.03 mV of 20 ps and costs 10 to 12 s a sample against 9 to 10 s. Every sigma in the
tables above was made with the 50 ps step.

Slow-corner band at low common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- At ss_hot and sf_cold the race at low common mode does not finish before SAEB falls, and
  over a narrow band (two steps of 0.01 VDD in our runs) the forced completion ignores
  the input. No trip point lies within +-128 mV and Q keeps its power-up value, even
  through the preset.
- With the original sizes the band is at 0.46 to 0.47 VDD at ss_hot and 0.48 to 0.49 VDD at
  sf_cold, while VREF at code 31 is 0.479 and 0.502 VDD (sense_range bench). Attempt 1
  moves both bands about 0.01 VDD lower. Below the band the trip point rises steeply
  (+26 mV at 0.44 VDD, ss_hot, original sizes).
- These are nominal runs of a copy of the offset bench at the corner's process, supply and
  temperature, with the bench's CSAE and CSAEB of the time (95 and 56 fF). With 150 and
  230 fF in their place the band at sf_cold moved 0.01 VDD lower and stayed. No row covers the band, because
  sense_range checks code 31 only, and mismatch or a DAC bottom nearer the row's 0.4 VDD
  would reach it.
- The crossings then showed the band reaching code 31 at ss, 1.08 V and 0 C (16 errors in
  sense_range). A longer SAE to SAEB window removes it there but raises sigma at 0.75 VDD
  past 12 mV (section Sense comparator), so the window stayed and the case went on
  signoff/pending. The self-timed window removed the band at every corner and crossing,
  and sense_range now holds VREF(31) - 30 mV (section Self-timed sense window).

Self-timed sense window
~~~~~~~~~~~~~~~~~~~~~~~

A fixed SAE to SAEB window cannot serve both ends of the trim range: the race at 0.75 VDD
and tt takes about 0.3 ns, the race at code 31 and ss, 1.08 V, 0 C about 3.6 ns, and every
window long enough for the second raised sigma at 0.75 VDD (table under Sense comparator).
limnand_sense_timer now ends the window. It holds a copy of the comparator's input NAND
with VREF on its input, so its output falls as the INM side of every comparator does, and a
copy of the drive gate loaded by a core gate. SAEB falls once that replica drive node
rises. The INM side wins every read-0, the slower read, and the replica's input NMOS is
0.7 of the comparator's width, so its race ends later than any comparator's by a share of
the race time, and the share grows with the race at low common mode and slow corners.

Each attempt below was judged on the 40 seeds of the comparator_offset row, the same seeds
before and after (``signoff sim signoff/limnand.toml offset --corner tt --at
vcm_ratio=0.5,0.75``; the screening runs were copies of its sample decks with the sizes
edited, rerun with the same seeds). Kick, energy and decision slack are from ``signoff sim
signoff/limnand.toml pattern --corner tt,ff_hot --samples 0`` (extracted array and
precharge row), the slow-corner sense_range from ``signoff sim signoff/limnand.toml
sense_range --corner ss_hot,sf_cold,tt --samples 0`` and the crossing ss_cold, tau from
the startup bench at ss_hot.

.. list-table::
   :header-rows: 1

   * - Attempt (sizes in um)
     - Sigma 0.5 / 0.75 VDD (mV)
     - Mean offset 0.5 / 0.75 VDD (mV)
     - RBL kick tt / ff_hot (mV)
     - Read energy tt / ff_hot (pJ)
     - Decision slack tt / ff_hot / ss_hot (ps)
     - sense_range with the floor case
     - Tau ss_hot (ns)
   * - Original sizes, fixed window (CI run of commit 5db5be2)
     - 6.55 / 11.38
     - not kept
     - 41.4 / 62.4
     - 6.47 / not kept
     - not measured
     - code 31 fails at ss, 1.08 V, 0 C
     - 13.8
   * - 4: original sizes, self-timed window
     - 4.57 / 11.89
     - -2.9 / -33.6
     - 41.2 / 62.0
     - 6.47 / 9.12
     - 389 / 285 / 642
     - 0 errors at ss_cold, ss_hot, sf_cold, tt, ff_hot, fs_hot
     - 13.8
   * - 5: as 4, input NMOS 2.0/0.7, SAE NMOS 2.8/0.13, drive NMOS 3.0/0.5, drive PMOS
       3.0/0.4, core 2.0/0.35 (screening)
     - 3.88 / 9.82
     - -10.4 / -43.9
     - not run
     - not run
     - not run
     - not run
     - not run
   * - 6: as 5, SAE NMOS 4.0/0.13, drive NMOS and PMOS 4.0/0.5
     - 3.79 / 7.08
     - -9.3 / -47.5
     - 57.2 / 85.7
     - 8.66 / 12.21
     - 493 / 368 / not run
     - 0 errors at ss_cold, ss_hot, sf_cold, tt
     - 14.6
   * - 7: as 5, input NMOS 2.0/1.0 (screening)
     - not run / 8.11
     - not run / -56.8
     - not run
     - not run
     - not run
     - not run
     - not run
   * - 8: as 6, SAE NMOS 3.0/0.13, drive NMOS and PMOS 3.0/0.5 (screening)
     - not run / 9.50
     - not run / -44.4
     - not run
     - not run
     - not run
     - not run
     - not run
   * - 9: as 6, core back at 1.5/0.25 (CI run of commit 280cf77, crossings record)
     - 3.84 / 7.25
     - -9.5 / -48.1
     - 57.2 / 85.9
     - 8.10 / 11.49
     - 478 / 356 / 788
     - 0 errors at every corner and crossing, and in 10 mismatch samples at tt, ss_hot and
       sf_cold
     - 14.6
   * - 10: as 9, drive NMOS back at 2.0/0.5 (screening)
     - not run / 8.55
     - not run / -46.7
     - not run
     - not run
     - not run
     - not run
     - not run

- The self-timed window alone mends the floor. With the original sizes sense_range gives
  0 errors at VREF(31) - 30 mV at every corner and at ss, 1.08 V, 0 C, where the fixed
  window gave 16 errors at code 31 itself. It also lowers sigma at 0.5 VDD from 6.55 to
  4.57 mV, because the race there now always finishes. At 0.75 VDD it does nothing
  (11.89 mV), so the 0.75 VDD sigma was never held by the window but by the devices
  listed under Where the offset comes from.
- With the window free, we split the 0.75 VDD sigma of attempt 4 again, with mismatch on
  one group at a time (12 seeds, ``mm_ok=0`` on the rest, so the draws are not those of
  the full run): input NMOS 4.1, SAE NMOS 3.1, drive PMOS 4.0, drive NMOS 2.0, core
  4.1 mV, and 0.3 mV or less for the input PMOS, the latch and the timer. No group
  dominates, so attempts 5 to 8 enlarge them together.
- Attempt 6 reaches 7.08 mV at 0.75 VDD, 1.9 mV inside the plan's 9 mV, at a cost of
  2.2 pJ a read at tt (8.66 against 6.47 pJ, supply current 361 against 270 uA, inside
  the plan's 400 uA), 16 mV more RBL kick at tt and 24 mV at ff_hot, and 0.27 ns of
  access time at tt. Almost all the energy is the drive pair's gate on the two down
  nodes, which both fall in every read. At ss_hot, sf_cold and fs_hot it gave 0 errors
  and a decision slack of 812, 614 and 429 ps, and 200 seeds gave 4.19 and 6.56 mV. The
  cheaper attempts 5 and 8 stay above 9 mV, and attempt 7 buys its sigma with a longer
  input NMOS whose kick moves the mean offset a further 9 mV towards a 1.
- Attempt 6 then failed the standby row (section Sleep): its comparators leak 1.55 uA
  asleep at ff_hot against 0.85 uA, and the VDD rail comes to 3.82 uA. In this kit a
  longer device leaks more, not less: the SAE NMOS at 4.0/0.18 and 4.0/0.25 took the
  comparators to 1.98 and 2.58 uA (standby bench, ff_hot, copies of its deck). Putting
  one group back at a time in copies of the deck gave the core 0.36 uA of the rise, the
  SAE NMOS 0.20 uA, the drive NMOS 0.15 uA and the drive PMOS none. The larger core bought
  no sigma (attempt 9, 7.25 against 7.08 mV), so attempt 9 is taken, with the VDD rail
  asleep at 3.45 uA. Its 200 seeds (``make offset-seeds``) give 4.21 and 6.66 mV at 0.5
  and 0.75 VDD, with standard errors of 0.21 and 0.33 mV. Putting the drive NMOS back as well (attempt 10) saves another
  0.15 uA but leaves sigma 0.45 mV inside 9 mV, less than its standard error of 1 mV.
- The kick raises a read-1 bitline and so adds to its margin. It reaches VREF as well
  (20.6 mV at tt, 29.9 mV at ff_hot for attempt 6, against 12.7 and -19.6 mV for
  attempt 4), which every read margin above 400 mV absorbs.
- The input NMOS gate adds to VREF's load, and tau at ss_hot rises from 13.8 to 14.6 ns
  against the row's 15 ns. That bounds any further growth of the input pair.

Benches of the self-timed window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The floor case of sense_range finds its pull source by the secant method. Around an
  ideal stand-in DAC the first step landed exactly on the target, the next step divided
  by zero and the run stopped (tests/test_sense_range_measure.py). The loop now stops once
  VREF is within 0.01 mV of the target.
- The first decision check timed a comparator's winning drive node from the clock edge, so
  a drive node that rose before SAE, as a stuck drive gate would, passed with a large
  slack. The check now gives no figures for a decision before SAE, with a test on a stand-in
  whose winner rises 0.5 ns early.
- The startup, dac, test_code and wakeup decks loaded VREF with 16 comparators but not with
  the sense timer's replica input, a seventeenth input on VREF in the macro. With it tau
  at ss_hot is 14.77 against 14.56 ns, the 10 ns start-up 32.1 against 31.5 ns, the wake-up
  54.6 against 53.8 ns and the code step 63.4 against 62.6 ns (``signoff sim
  signoff/limnand.toml startup --corner ss_hot --samples 0``, and the same for the others,
  before and after). Tau keeps 0.23 ns to the row's 15 ns, and no further input area can
  be added to the comparator without a larger decap or a stronger DAC.
- The offset bench's SAE load (95 fF for the other 15 comparators) was sized for the first
  comparator, and its SAE rose in 95 ps against 156 ps in the macro once the SAE NMOS was
  doubled (nominal tt, a copy of the short read deck against a copy of the offset deck,
  10 to 90%). With 180 fF the bench's edge is 158 ps, and the 40 seeds give 3.82 and
  7.90 mV at 0.5 and 0.75 VDD against 3.84 and 7.25 mV (copies of the offset sample decks
  with the load changed, same seeds). The model's offset deck and its SAE timing load took
  the same correction. The 200-seed record (``make offset-seeds``) was made with the
  95 fF load and has not been run again.
- The crossings' offset runs took two seeds, the fewest that signoff takes. At ss_cold both
  gave -5.25 mV at the bench's 0.5 mV step, and signoff refused the row as showing no
  mismatch. The crossings now run three seeds.

Crossings
---------

``make crossings`` runs the shortest bench of each block at the five crossings (record in
crossings/record.md, 8.9 min of wall time and 42 CPU-min on 8 cores). The leakage and
short read benches simulate the extracted array and precharge row, the others the
schematic. The DAC, reference start-up, decoder, leakage, offset and the short read of the
macro meet their rows at all five; the short read's margin is 433 to 534 mV.

- sense_range fails at ss, 1.08 V and 0 C (the low common mode band, section Slow-corner
  band at low common mode).
- Two offset runs gave no figure at first. At ss, 1.08 V and 0 C, 0.5 VDD, sample 1 had no
  trip point within +-128 mV, the same band. At ff, 1.32 V and 0 C, 0.75 VDD, sample 1
  stopped with 'Timestep too small' on the internal node of the bench's SAE input buffer
  at 1.39 ns, under gear and KLU. Copies run by hand gave -51.75 mV with a largest step of
  20 ps and -54.25 mV with trapezoidal integration, and SPARSE or a 50 ps step stopped at
  the same point. With the 145 fF SAEB load (section Comparator offset) both runs gave
  offsets, but with the latch loads then changed to the macro's sg13g2_buf_2 the second
  stopped again, so the load had only moved the failure. The offset bench now limits the
  step to 35 ps, and every offset run of the crossings gives a figure (``make crossings
  CROSSING_BENCHES=offset``), which the record holds.

Trim mux, BIST and model
------------------------

- The first code-step deck timed every step from DAC bit 4. The last step, from code 0
  back to the fixed code 15 when TEST falls, leaves bit 4 low, so its edge was never found
  and the run gave 2024 ns. The deck now times each step from bit 0, which changes at every
  step, and prints no figures when a step's bit or VREF does not move (``signoff sim
  signoff/limnand.toml test_code --corner tt --samples 0``, before and after).
- The first macro model of the bist bench corrupted reads made fewer than 8 cycles after
  a code change. The BIST writes 16 words before its first read at a code, so a sequencer
  without the wait still passed. The model now counts any access within 160 ns of a code
  change at the DAC as a miss (``python3 benches/bist/run.py bench`` with the wait removed
  from a copy of the RTL).
- The BIST flow's clock tree with a 100 um buffer distance left the root driving all 16
  leaf buffers, past the Liberty fanout limit of 8. At 20 um every tree buffer drives 2 to 5
  (``bash flow/bist/run.sh``).
- signoff took a model margin error under about 0.5 mV for a figure that had lost its
  unit's prefix and reported the row as not measured (``signoff sim signoff/limnand.toml
  model --corner tt --samples 0``, and the same at sf_cold). The model bench now lists
  margin_error_mv and ber under as_printed.
- At ss, 1.0 V and 0 C the nominal comparator has no trip point at 0.5 VDD and first
  resolves at 0.5078 VDD, so the bisection at that common mode found nothing. The model
  bench then searches for the level where the comparator resolves 40 mV either way, and
  the model fails every code below it. The BIST returns code 12 from the window 0 to 24
  there (``signoff sim signoff/limnand.toml model --corner ss_hot --samples 0``, the row's
  1.0 V, 0 C point).
- With the DAC fault's row on the whole model bench, the fault reran a 6 to 7 min model
  run after every row had finished, so the faults took 443 s and CI 34 min 58 s (``.ci/run``
  at commit 4ebd2b4). The row now reads the model's DAC part alone (bench model_dac, 24 s),
  and the faults took 184 s and CI 31 min 6 s (``.ci/run`` at commit 329d3d3), 1 min past
  its aim. The sense path and sleep work took CI to 42 min 35 s (``.ci/run`` at commit
  f83dc9f), which is on signoff/pending.
- The bist bench's macro model failed a code by flipping one bit whatever was stored. A
  copy of the BIST that wrote the checkerboard in both halves of a code, and one that
  wrote all zeros, both gave failures = 0 (``python3 benches/bist/run.py bench`` on
  scratch copies). The model now fails by data, with one cell at the failing code next to
  the window that only the inverse exposes, and records every pattern written and read
  back. The two copies fail all 10 cases. With the record left out of the verdict, the
  data alone fails 8 cases of the first copy and 7 of the second.
- The BIST flow read only worst_slack. With the clock port misnamed in a scratch SDC,
  OpenSTA 3.1.0 made clk a virtual clock, timed the paths from the system inputs to the
  macro outputs and gave 6.46 ns of setup slack at the slow corner, under the 20 ns
  period, while 61 register pins went unclocked and 86 endpoints unconstrained. The
  slack of about 1e39 appears only when the SDC defines no clock at all. flow/bist/judge.py
  now fails on check_setup's findings and on any OpenSTA warning as well as on the slack.
- check_setup checks only what it is asked for once any option is given, so the flow's
  script lists every option. sta::max_fanout_violation_count and
  sta::endpoint_violation_count crash OpenSTA 3.1.0 (and OpenROAD 26Q2) when no
  report_check_types has run before them, so the script keeps that order.

Read-error model as a prediction
--------------------------------

The model's margin used to be the smallest RBL - VREF gap of one transistor run of the whole
read path, with the DAC transfer shifted onto that run's VREF, so it agreed with the macro
by construction. The read path is now taken apart into block decks (model/*.sp): the read
levels with the comparators in reset, the DAC's static transfer, and a kick deck with two
copies of the sense slice, one firing and one held in reset. We hit these on the way:

- The first kick deck ran its two reads 8 ns apart to save time. Around a stand-in DAC
  with a 10.9 ns time constant, the second read's VREF kick came out at -26.4 mV against
  -44.1 mV for the first, because VREF had not recovered from the first read's kick and
  SAE's fall. The macro's DAC has a time constant of 10 to 15 ns, so the deck keeps the
  macro's 20 ns cycle (``pytest tests/test_model_decks.py``, kick case).
- The noise deck's sweep ran from 1 kHz in twentieths of a decade and stopped at the last
  point below the race bandwidth, which integrated up to 11% less noise power. Around a
  transconductor of known noise the estimate came out 5.4% low at both race times
  (``pytest tests/test_model_decks.py``, noise cases, before the fix). The sweep now starts
  a whole number of twentieths below the bandwidth, so it ends on it.
- The stand-in gates first switched as ideal thresholds, which turned SAE into a step, so
  the kick at its 50% point depended on where the time points fell. They now pass the
  lower of their inputs, which keeps the 100 ps edge.
- Running the offset bisection on two rigs at once, one at each common mode, in one
  transient was no cheaper than running them one after the other (7.6 to 8.4 s against
  7.6 s a seed, seeds 1 and 2 of the model's offset deck on the ff_hot header and netlist
  of the CI run of commit f83dc9f, with other runs on the machine), so the deck keeps one
  rig.
- A model run still takes 7.7 to 8.8 min against the plan's 6 min (CI run of commit
  8230df6). The block decks cost what the read-path deck did: 27 s of read levels and
  2 x 27 s of kick (``signoff sim signoff/limnand.toml model --corner ff_hot --samples 0``
  at commit 13e1888) against 52.3 s for the read-path deck (CI run of commit f83dc9f, ff_hot).
  The transistor reference at code 15 takes 3.1 to 3.6 min, and about 1 min of it is the
  whole macro's operating point, which needs dynamic gmin stepping (57 s for the operating
  point and a 2 ns transient, ngspice on a copy of that ff_hot run's reference deck).
  Presetting the 16 comparator latches did not spare the stepping and took 76 s on the same
  copy, so it was not kept. The model's run time is on signoff/pending.

Sleep
-----

Figures in this section come from ``signoff sim signoff/limnand.toml BENCH --corner C
--samples 0 -j 2`` runs of the macro with SLEEP.

- The first sleep logic gated the code bits with an sg13g2_and2_1 after each
  sg13g2_mux2_1, gated the latched REN and WEN with two more and2_1 and buffered EN with
  an sg13g2_buf_2. With the ripple bench's words stored, the VDD rail asleep was 3.034 uA
  at ff_hot. REN and WEN now sit in sg13g2_dlhrq_1 latches cleared by EN, each code bit
  is an sg13g2_a22oi_1 and an sg13g2_nor2_1 (12 transistors instead of 18), and EN comes
  straight from its sg13g2_nand2b_1. Control fell from 736 to 713 nA and the mux from 80
  to 66 nA, and the rail to 2.996 uA (standby, ff_hot, before and after).
- The leakage bench finds every cell at 0 the worst pattern at ff_hot, with 36 nA more on
  the bitlines than the checkerboard. The standby bench now stores that pattern, and the
  VDD rail was 3.032 uA with the comparators of the time, 32 nA over its 3 uA. Most of it
  is the leakage of blocks that sleep does not touch, led by the comparators (849 nA) and
  control's input latches. The comparator that meets the plan's offset leaks 1.19 uA, and
  the rail comes to 3.45 uA (section Self-timed sense window), so the row is on
  signoff/pending.
- The standby deck first preset the comparators' SR latches with .ic on xm.xsa0.q, which
  ngspice refuses because Q is a port of the comparator. The presets now name the macro's
  nets SAQ and SAQB. Without them the operating point leaves each latch at its midpoint
  and the DOUT buffers draw crossover current.
- The whole-macro wake-up run starts from .ic without an operating point, and the start
  pulls VREF from its VDD preset to about 0.6 VDD through the comparator inputs before the
  DAC's pull-ups restore it. With SLEEP falling at 40 ns VREF was still 5.8 mV below VDD
  at ss_hot. SLEEP now falls at 60 ns, where the gap is 0.6 mV, and the sleep check gives
  no figures if it is over 10 mV.
- The first wake-up read deck started awake, read once to set DOUT and slept for 250 ns
  with the clock stopped, which took 2.8 min at ss_hot. It now starts asleep with DOUT's
  latches preset, and a run takes 2.0 min.
- A copy of control whose REN and WEN latches ignore EN gives 16 read errors and 19 events
  asleep (16 DOUT bits, one read and one write wordline, SAE) in the wakeup_read bench at
  sf_cold, so the bench sees a control that does not sleep.
- The macro rig first tied SLEEP low through a 10 kOhm resistor, so that a deck could
  take it over with a source of its own. The pattern bench at tt, 1.0 V and 0 C then
  stopped with 'Timestep too small' at 4.8 ns, which it had not done before SLEEP. Its
  operating point leaves all 256 bitcells at their metastable midpoint (0.474 V), and
  they were resolving together when the step collapsed. A copy with a 0 V source in place
  of the resistor ran through, but with that source in every deck the same bench stopped
  at ss_hot, 1.0 V and 0 C instead, so the failure followed numerical detail, not the
  circuit. The pattern, words and short read benches now preset every cell to 0
  (benches/zero_preset.inc, as the model's transistor reference does), and every deck
  drives sleep_s from a source. The pattern bench then gives 0 errors at tt and ss_hot and
  at their 1.0 V, 0 C points (margins 488.3 and 420.0 mV at tt, 434.8 and 398.5 mV at
  ss_hot), and words and the short read give 0 errors at tt.
- model_dac stopped at its timing deck with "unknown subckt limnand_sense_timer", because
  its cell list in signoff/limnand.toml lacked the sense timer that the deck instantiates.
  With the timer listed it gives 6.70 mV at tt again.
- The timing bench's action check first marked the asleep cycle with a wordline index of
  -1. ``compose lines values 21 5 15 -1 21`` reads ``15 -1`` as one expression, so the
  vector held 21 5 14 21 and the check of known waveforms counted two wrong cycles out of
  a clean run (tests/test_timing_check.py). The asleep cycle is now marked 32.
