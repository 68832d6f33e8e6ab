The slices against the kit
==========================

Each slice is compared with a circuit of the kit's standard cells that does the same work. The
reference of the adders is a full adder of two sg13g2_xor2_1 and three sg13g2_nand2_1, with
S = (X ^ Y) ^ CI and CO = NAND(NAND(X, Y), NAND(X ^ Y, CI)). The reference of the partial-product cells
is the same adder with one sg13g2_and2_1 or sg13g2_nand2_1 whose output P feeds its X input. Slice and
reference are simulated on netlists extracted by ``signoff extract`` (Magic, capacitance only), in the
same decks, at both corners of the specification. Each comparison is a bench of
``signoff/tunedslice.toml``, so every ``signoff run`` repeats it, and the project's rows
``CELL_*_vs_kit`` judge its ratios.

.. list-table::
   :header-rows: 1

   * - Cell
     - Bench
     - Function checked in the walk
     - References
     - Decks
   * - FA_MIRROR
     - ``kit_comparison``
     - full adder of X, Y and CI
     - kit adder
     - walk and four-bit ripple
   * - FA_AMA2
     - ``kit_comparison_FA_AMA2``
     - approximate mirror adder 2: CO = X, S = CI AND (NOT X OR Y)
     - kit adder, and FA_MIRROR
     - walk
   * - PP_AND_FA
     - ``kit_comparison_PP_AND_FA``
     - full adder of P = A AND B, SI and CI
     - kit adder with sg13g2_and2_1
     - walk over four inputs
   * - PP_NAND_FA
     - ``kit_comparison_PP_NAND_FA``
     - full adder of P = NAND(A, B), SI and CI
     - kit adder with sg13g2_nand2_1
     - walk over four inputs

``slicechar compare`` takes the kind of comparison from this table by the cell's name (``--cell``, or
the netlist's one subcircuit), and fails on any other name.

Benches
-------

For FA_MIRROR, ``slicechar compare`` writes two decks for each adder, runs the four decks of a corner in parallel,
one ngspice process and run folder each, and prints the figures below. The adder under test is a
subcircuit with the ports X, Y, CI, S and CO. FA_MIRROR's A input is tied to VSS. The reference adder is
``bench/kit_comparison/kit_adder.spice``, whose five instances are joined by ideal nodes.

.. list-table::
   :header-rows: 1

   * - Deck
     - Stimulus
     - Figures
   * - walk
     - An Euler tour of the input cube of X, Y and CI: 24 steps of 2 ns, each of which changes one
       input, so that every single-input change appears once in each direction. Inputs are ideal
       sources with 40 ps linear ramps, and S and CO each carry 5 fF.
     - The slowest output change and the mean of all output changes (input at 50 % to output at 50 %),
       and the energy per input change: the energy drawn from the adder's own supply over the 24 steps,
       and the energy that the drivers pay into the input pins on their rising steps, divided by 24
   * - ripple
     - Four adders chained CO to CI with X = 1 and Y = 0, so that each CO follows its CI. CI0 rises
       and falls once, 6 ns apart, with 40 ps ramps. Each S and CO3 carry 5 fF.
     - The delay from CI0 to CO3 for CO3 rising and falling, and the energy per CI0 edge (supply, and
       CI0's pin on its rising edge)

After every step of the walk and of the ripple, each output is read and must lie within 10 % of the
supply from the rail that the adder's own function gives, or the bench stops with the step named. The
function is that of the table above for the slice, and the exact one for every reference.
The input drivers are ideal sources, which take back on a falling edge the charge that they give on a
rising one. A real driver draws the charge of a rising edge from its supply and dumps it into VSS on the
falling one, so the benches meter the charge that each source gives over each step in which its input
rises, and count it as VDD times that charge. The meter is a copy of the source's current that charges
a 1 fF capacitor, read at the start and end of the step, because the plain integral of the current with
the step left free read a 7.20 fC pin as 6.85 fC. The supply part is the integral of the adder's own
supply current. The walk starts and ends at X = Y = CI = 0, so its energy covers a closed cycle.

The outline areas come from the SIZE lines of the LEF views, the slice's own and the kit's
``sg13g2_stdcell.lef`` for the cells of the reference. ``slicechar`` adds up the kit cells' sizes itself
and fails on a missing or garbled SIZE line. The kit adder covers 2 x 3.84 x 3.78 + 3 x 1.92 x 3.78 =
50.80 um2, with sg13g2_and2_1 (2.4 x 3.78 um) 59.88 um2, and with a fourth sg13g2_nand2_1 58.06 um2. The
areas leave out the wiring between the kit cells. Every kind prints ``area_ratio``, the slice's area over
its reference's, and the rows ``CELL_area_vs_kit`` require at most 1.0.

Results
-------

Figures of ``make kit-comparison`` (``signoff sim signoff/tunedslice.toml kit_comparison``) on commit
e4382ce, which holds the layout of commit 9ab7ba3. Delays in ps, energies in fJ.

.. list-table:: typ_1p20V_25C (tt, 1.20 V, 25 C)
   :header-rows: 1

   * - Figure
     - FA_MIRROR
     - Kit reference
     - Ratio
   * - Slowest of the single-input changes
     - 362.2
     - 232.7
     - 1.56
   * - Mean of the output changes
     - 210.6
     - 143.2
     - 1.47
   * - Energy per input change, supply
     - 17.82
     - 24.91
     - 0.72
   * - Energy per input change, input pins
     - 6.94
     - 5.33
     - 1.30
   * - Energy per input change, total
     - 24.77
     - 30.24
     - 0.82
   * - Four-bit ripple, CO3 rising
     - 586.6
     - 392.2
     - 1.50
   * - Four-bit ripple, CO3 falling
     - 625.2
     - 414.5
     - 1.51
   * - Ripple energy per CI0 edge, total (supply)
     - 109.9 (103.3)
     - 87.2 (81.5)
     - 1.26
   * - Slowest change times energy per change
     -
     -
     - 1.28
   * - Mean ripple delay times ripple energy
     -
     -
     - 1.89
   * - Outline area (um2)
     - 58.06
     - 50.80
     - 1.14

.. list-table:: slow_1p08V_125C (ss, 1.08 V, 125 C)
   :header-rows: 1

   * - Figure
     - FA_MIRROR
     - Kit reference
     - Ratio
   * - Slowest of the single-input changes
     - 587.2
     - 366.7
     - 1.60
   * - Mean of the output changes
     - 340.5
     - 225.2
     - 1.51
   * - Energy per input change, supply
     - 14.44
     - 20.13
     - 0.72
   * - Energy per input change, input pins
     - 5.47
     - 4.16
     - 1.32
   * - Energy per input change, total
     - 19.91
     - 24.29
     - 0.82
   * - Four-bit ripple, CO3 rising
     - 950.4
     - 628.3
     - 1.51
   * - Four-bit ripple, CO3 falling
     - 1012.7
     - 667.3
     - 1.52
   * - Ripple energy per CI0 edge, total (supply)
     - 88.71 (83.46)
     - 70.22 (65.82)
     - 1.26
   * - Slowest change times energy per change
     -
     -
     - 1.31
   * - Mean ripple delay times ripple energy
     -
     -
     - 1.91
   * - Outline area (um2)
     - 58.06
     - 50.80
     - 1.14

The project's rows and their verdicts at both corners:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Verdict
   * - FA_MIRROR_ripple_rise_vs_kit
     - ripple_rise_ratio
     - at most 1.0
     - missed (1.50, 1.51), listed in ``signoff/pending``
   * - FA_MIRROR_ripple_fall_vs_kit
     - ripple_fall_ratio
     - at most 1.0
     - missed (1.51, 1.52), listed
   * - FA_MIRROR_slowest_vs_kit
     - slowest_ratio
     - at most 1.0
     - missed (1.56, 1.60), listed
   * - FA_MIRROR_energy_vs_kit
     - energy_ratio
     - at most 0.8
     - missed (0.82, 0.82), listed
   * - FA_MIRROR_area_vs_kit
     - area_ratio
     - at most 1.0
     - missed (1.14, 1.14), listed
   * - stretch rows ``*_goal``
     - the three delay ratios, delay_energy_ratio and ripple_delay_energy_ratio
     - at most 0.6, and at most 0.45
     - missed, listed

The area row was added with the kinds of the next sections. ``make kit-comparison`` on commit edd15e9,
which holds them, wrote the same four decks byte for byte as on commit 3a27996, before them, and printed
the same figures at both corners. The area row missed at 1.1429 (58.06 against 50.80 um2).

The first FA_MIRROR, drawn at the unit rule in 12 pitches (commit 4738452), gave in the same decks
(``slicechar compare`` on commit 211852b, outside CI) a ripple of 777.6 and 927.1 ps at the typical
corner (2.0 and 2.2 times the kit's), a slowest change of 354.8 ps (1.53 times), 16.73 fJ per change
from the supply (0.67 times; the input pins were not counted then) and 43.55 um2. The re-sized slice is a quarter to a third faster on the ripple. Its slowest
single change is slower, because the carry stage no longer stands on tS and the Sn and S wires are
longer, and its outline is the family width of 16 pitches (doc/sizing.rst).

FA_AMA2
-------

FA_AMA2 is the approximate mirror adder 2 (Exploring Techniques for Optimizing the Energy Efficiency of
Multiplier Circuits, section 4.1) with the adder's A, B and Cin on X, Y and CI, so CO = X and
S = CI AND (NOT X OR Y). Its ports are those of FA_MIRROR, and its A input is tied to VSS in the same
way. It runs through the walk deck of FA_MIRROR, and its outputs are checked after every step against
the function of AMA2. It has two references in the same decks. The kit adder gives the ratios that its
rows judge, and FA_MIRROR shows what the approximation saves against the exact slice of the same
family. FA_MIRROR is extracted by ``signoff extract`` as the kit cells are, or its netlist is given with
``--mirror``, and its area is read from ``lef/FA_MIRROR.lef`` (``--mirror-lef``). Its walk is checked
against the exact function.

The four-bit ripple does not apply to FA_AMA2, because its CO does not depend on CI. A chain of
FA_AMA2 in the propagate state does not pass CI0 on to CO3, so ``slicechar compare`` writes no ripple
decks for it and prints no ripple figures.

.. list-table:: Figures of FA_AMA2
   :header-rows: 1

   * - Figure
     - Against the kit adder
     - Against FA_MIRROR
   * - Slowest of the 24 single-input changes
     - ``slowest_ratio``
     - ``slowest_mirror_ratio``
   * - Mean of the output changes
     - ``mean_ratio``
     - ``mean_mirror_ratio``
   * - Energy per input change, supply and input pins
     - ``energy_ratio``
     - ``energy_mirror_ratio``
   * - Slowest change times energy per change
     - ``delay_energy_ratio``
     - ``delay_energy_mirror_ratio``
   * - Outline area
     - ``area_ratio``
     - ``area_mirror_ratio``

The values behind each ratio are printed too, as ``slice_*``, ``kit_*`` and ``mirror_*`` (for example
``mirror_slowest_ps``). The rows are FA_AMA2_slowest_vs_kit (at most 1.0), FA_AMA2_energy_vs_kit (at
most 0.8) and FA_AMA2_area_vs_kit (at most 1.0, the kit adder's 50.80 um2), and the stretch rows
FA_AMA2_slowest_vs_kit_goal (at most 0.6) and FA_AMA2_delay_energy_vs_kit_goal (at most 0.45).

Figures of the bench kit_comparison_FA_AMA2 in the sign-off run of ``make test`` on commit d5e6d5a
(the same figures came from ``signoff sim signoff/tunedslice.toml kit_comparison_FA_AMA2`` on
commit 3c33805, which has the same FA_AMA2):

.. list-table:: FA_AMA2 against the kit adder and FA_MIRROR
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C: FA_AMA2 / kit / FA_MIRROR
     - slow_1p08V_125C: FA_AMA2 / kit / FA_MIRROR
   * - Slowest change
     - 186.0 / 232.7 / 362.2 ps
     - 295.8 / 366.7 / 587.2 ps
   * - Mean change
     - 104.4 / 143.2 / 210.6 ps
     - 164.6 / 225.2 / 340.5 ps
   * - Energy per input change (supply + pins)
     - 10.85 / 30.24 / 24.77 fJ
     - 8.77 / 24.29 / 19.91 fJ
   * - of which supply
     - 7.96 / 24.91 / 17.82 fJ
     - 6.48 / 20.13 / 14.44 fJ
   * - Outline area
     - 58.06 / 50.80 / 58.06 um2
     - same
   * - Ratios to the kit: slowest, energy, delay-energy, area
     - 0.80, 0.36, 0.29, 1.14
     - 0.81, 0.36, 0.29, 1.14
   * - Ratios to FA_MIRROR: slowest, energy, delay-energy, area
     - 0.51, 0.44, 0.23, 1.00
     - 0.50, 0.44, 0.22, 1.00

FA_AMA2_slowest_vs_kit and FA_AMA2_energy_vs_kit are met at both corners, and so is the stretch row
FA_AMA2_delay_energy_vs_kit_goal. FA_AMA2_area_vs_kit is missed (1.14), because FA_AMA2 keeps the
family width of 16 pitches, and FA_AMA2_slowest_vs_kit_goal is missed (0.80 and 0.81). Both are listed
in ``signoff/pending``. Its slowest change is X rising with Y = 0 and CI = 1, which lowers S through the
X inverter, the sum stage and the S inverter; CO follows X through two inverters.

Partial-product cells
---------------------

PP_AND_FA and PP_NAND_FA add a partial product P of A and B to SI and CI: (CO, SO) is the full adder
of P, SI and CI, with P = A AND B or P = NAND(A, B). Their SD port is a through wire that joins no
device, and it is tied to VSS. The reference is ``bench/kit_comparison/kit_pp_adder.spice``, which
places one sg13g2_and2_1 (``kit_and_adder``) or one sg13g2_nand2_1 (``kit_nand_adder``) before the kit
adder, with P on X and SI on Y. Its six instances are joined by ideal nodes, as in the kit adder.

The walk is an Euler tour of the 4-cube of A, B, SI and CI: 64 steps of 2 ns from A = B = SI = CI = 0
back to it, which hold every single-input change of the four inputs once in each direction. Each input
rises 8 times. Loads, ramps, the level check after every step, the charge meters of the input pins and
the supply energy are those of the three-input walk, and the energy per input change is divided by 64.
There is no ripple, because the carry of a partial-product cell goes down to the next row, not along it.

.. list-table:: Figures of PP_AND_FA and PP_NAND_FA
   :header-rows: 1

   * - Figure
     - Ratio to the kit reference
   * - Slowest of the 64 single-input changes
     - ``slowest_ratio``
   * - Mean of the output changes
     - ``mean_ratio``
   * - Energy per input change, supply and input pins
     - ``energy_ratio``
   * - Slowest change times energy per change
     - ``delay_energy_ratio``
   * - Outline area
     - ``area_ratio``

The rows of each cell are CELL_slowest_vs_kit (at most 1.0), CELL_energy_vs_kit (at most 0.8) and
CELL_area_vs_kit (at most 1.0, 59.88 um2 for PP_AND_FA and 58.06 um2 for PP_NAND_FA), and the stretch
rows CELL_slowest_vs_kit_goal (at most 0.6) and CELL_delay_energy_vs_kit_goal (at most 0.45). Note that
58.06 um2 is also the outline of 16 pitches by two rows, so a PP_NAND_FA of that outline stands exactly
at its area limit.

Figures of the benches kit_comparison_PP_AND_FA and kit_comparison_PP_NAND_FA in the sign-off run of
``make test`` on commit 1067631, with the partial-product gates of the sweep in doc/sizing.rst
(section Partial-product gate sizing):

.. list-table:: The partial-product cells against their kit references
   :header-rows: 1

   * - Figure
     - PP_AND_FA / kit, typ_1p20V_25C
     - PP_AND_FA / kit, slow_1p08V_125C
     - PP_NAND_FA / kit, typ_1p20V_25C
     - PP_NAND_FA / kit, slow_1p08V_125C
   * - Slowest change
     - 474.2 / 325.5 ps
     - 774.6 / 517.4 ps
     - 444.3 / 282.9 ps
     - 723.9 / 449.4 ps
   * - Mean change
     - 282.0 / 176.9 ps
     - 457.3 / 279.2 ps
     - 269.6 / 158.9 ps
     - 437.0 / 250.6 ps
   * - Energy per input change (supply + pins)
     - 20.71 / 24.81 fJ
     - 16.66 / 19.92 fJ
     - 19.45 / 24.60 fJ
     - 15.65 / 19.75 fJ
   * - of which supply
     - 16.55 / 21.36 fJ
     - 13.36 / 17.22 fJ
     - 15.14 / 20.94 fJ
     - 12.23 / 16.89 fJ
   * - Outline area
     - 58.06 / 59.88 um2
     - same
     - 58.06 / 58.06 um2
     - same
   * - Ratios: slowest, energy, delay-energy, area
     - 1.46, 0.83, 1.22, 0.97
     - 1.50, 0.84, 1.25, 0.97
     - 1.57, 0.79, 1.24, 1.00
     - 1.61, 0.79, 1.28, 1.00

The slowest change of PP_AND_FA is B rising with A = 1, SI = 0 and CI = 1, which raises P and then
lowers SO through the adder's X input. That of PP_NAND_FA is a B edge with A = 1, SI = 0 and CI = 1
too (B falling at the typical corner, rising at the slow one). The slowest change of each kit
reference is a B edge with A = 1 as well, in another state of SI and CI. Both area rows are met
(PP_NAND_FA exactly at its limit), and so is PP_NAND_FA_energy_vs_kit (0.79). The slowest rows of both
cells, PP_AND_FA_energy_vs_kit (0.83 and 0.84) and every stretch row are missed and listed in
``signoff/pending``. Before the sweep (commit d5e6d5a) PP_AND_FA gave 501.5 ps and 0.83, and
PP_NAND_FA 444.8 ps and 0.80, at the typical corner.

The benches of both kinds were run once outside CI on stand-ins, with ``slicechar compare`` built from
commit edd15e9, at both corners and with the headers of ``make kit-comparison``. The stand-ins are
``tests/cases/slicechar/standin_pp_and_fa.spice`` and ``standin_pp_nand_fa.spice``, which place the kit
reference itself behind the slice's ports, and ``standin_fa_ama2.spice``, which builds the function of
AMA2 from sg13g2_inv_1, sg13g2_nand2_1, sg13g2_and2_1 and sg13g2_buf_1. Each was run with the extracted
kit cells and, for the first two, ``kit_pp_adder.spice`` put before it. The kit cells, and FA_MIRROR for
FA_AMA2, were extracted by ``slicechar`` itself. Every ratio of the two partial-product stand-ins came
out at 1.0000, so the slice and kit sides of the 64-step walk are written and read alike. The slowest
change of the AND reference was 325.5 ps (typical) and 517.4 ps (slow), B rising into SO, and that of the
NAND reference 282.9 ps and 449.4 ps. The FA_MIRROR walk inside the FA_AMA2 run gave 362.2 ps slowest,
17.82 fJ from the supply and 6.94 fJ into the pins at the typical corner, the figures of its own bench.
The stand-ins' own figures say nothing of the drawn slices.

Accuracy
--------

The decks leave ngspice's time step free between edges: the largest step is one deck step, and the
corners of the input ramps are breakpoints. With ngspice's default tolerances the output crossings
came out up to 12.5 % late against the same decks with the step capped at 1 ps. With ``reltol=1e-4``
and ``trtol=1`` every delay of both adders at both corners lay within 0.5 % of the capped runs and
every supply energy within 0.2 % (``slicechar timestep`` on commit 211852b, run once outside CI). On
the re-sized slice of commit 9ab7ba3 the same comparison gave at most 0.42 % on the 76 delays at the typical corner and 0.38 % at
the slow corner, and at most 0.19 % on the energies; the four free decks of a corner took 5.7 s and
5.8 s of wall time, and the capped ones 107 s and 111 s (``slicechar timestep`` with ``--jobs 2`` on
the netlist and header of ``make kit-comparison``, run once outside CI). On commit e4382ce the input
energies of the free and capped runs agreed exactly at the typical corner, and the totals within
0.14 %.

The 64-step walk was checked in the same way on the stand-in of PP_AND_FA at the typical corner
(``slicechar timestep`` built from commit edd15e9, ``--jobs 2``, run once outside CI). Its 72 delays lay
within 0.42 % of the capped run, the supply energy within 0.17 %, and the input energy agreed exactly.
The free walk deck took 3.1 to 3.4 s and the capped one 64 s.

The measurement code is compared with figures worked out from first principles in ``cargo test -p
slicechar``. A stub adder of ideal switches and known capacitors runs through the same walk and ripple
code. Its energy per change must equal C V^2 times the number of charging events over 24, and its delays
must equal ln 2 times the RC of each direction, with the rise twice the fall so that a swapped edge would
show. Both hold within 2 %. A second stub gives its inputs 3, 4 and 6 fF, and its input energy per
change must equal the rises of each input times its capacitance times V^2 over 24, with the supply part
unchanged; the ripple's CI0 term must equal 6 fF times V^2 over 2. The free-step walk of the stub agrees
with the capped one within 2 %. A stub whose carry is wrong fails at the step that shows it, and a stub
whose input pin gives charge back on a rising step fails in both decks.

Two stub partial-product cells of the same make, with 10, 20, 30 and 40 fF behind A, B, SI and CI and
pins of 3, 4, 5 and 6 fF, run through the 64-step walk. The AND stub's supply energy per change must
equal (8 x 100 fF + 24 x 10 fF + 12 x 10 fF) V^2 / 64, from the 8 rises of each input and the 24 rises
of SO and 12 of CO, and its input energy 8 x 18 fF x V^2 / 64. Both hold within 2 %, and every one of the
72 output changes of each stub lies within 2 % of its RC delay. The level check is tried both ways on
each kind: a stub of AMA2 passes as AMA2 and fails as the exact adder at X = 0, Y = 1, CI = 0, the exact
stub fails as AMA2 there, and each partial-product stub passes with its own gate and fails with the
other before the first step, where SO must be 0 with AND and 1 with NAND.

Not included
------------

* Wire resistance. Slices and kit cells are extracted with capacitance only.
* Wiring between the kit cells. A placed reference adder would add capacitance on X ^ Y, on the
  two NAND outputs and on CO, and the partial-product reference on P too, so the kit's figures are a
  lower bound. In the review of this step, 1 fF
  and 2 fF added on each of the three inner nets moved the kit's ripple rise from 392.2 ps to 421.7 and
  450.3 ps, which would bring the slice's ratio from 1.50 to 1.39 and 1.30 (doc/design_review.rst,
  W5).
* Charge into inputs that are held high while another input changes (0.04 fJ per change on FA_MIRROR,
  measured once outside CI), and the fixed X source of the ripple.
* The 0.60 V supply. The comparison runs at the two corners of the specification only.
* The error of FA_AMA2. The walk checks that FA_AMA2 computes the function of AMA2, not how far that
  function lies from the sum; the tiles' error distance is bwmodel's.
* A chain of partial-product cells down a column, and the timing of P with A and B arriving at
  different times. The walk changes one input at a time.
* The slowest side state of each edge for the Liberty tables. The walk enters each input vector from
  every neighbour once, so it holds the slowest single change, but not every arc at every load. The
  characterisation takes those states (doc/manual.rst, section Characterisation).
