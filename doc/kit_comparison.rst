FA_MIRROR against the kit
=========================

FA_MIRROR is compared with a full adder built from the kit's standard cells: two sg13g2_xor2_1 and
three sg13g2_nand2_1, with S = (X ^ Y) ^ CI and CO = NAND(NAND(X, Y), NAND(X ^ Y, CI)). Both adders
are simulated on netlists extracted by ``signoff extract`` (Magic, capacitance only), in the same decks,
at both corners of the specification. The comparison is the ``kit_comparison`` bench of
``signoff/tunedslice.toml``, so every ``signoff run`` repeats it, and the project's rows
``FA_MIRROR_*_vs_kit`` judge its ratios.

Benches
-------

``slicechar compare`` writes two decks for each adder, runs the four decks of a corner in parallel,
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
supply from the rail that the full adder's truth table gives, or the bench stops with the step named.
The input drivers are ideal sources, which take back on a falling edge the charge that they give on a
rising one. A real driver draws the charge of a rising edge from its supply and dumps it into VSS on the
falling one, so the benches meter the charge that each source gives over each step in which its input
rises, and count it as VDD times that charge. The meter is a copy of the source's current that charges
a 1 fF capacitor, read at the start and end of the step, because the plain integral of the current with
the step left free read a 7.20 fC pin as 6.85 fC. The supply part is the integral of the adder's own
supply current. The walk starts and ends at X = Y = CI = 0, so its energy covers a closed cycle.

The outline areas come from the SIZE lines of the LEF views, FA_MIRROR's own and the kit's
``sg13g2_stdcell.lef`` for the five cells (2 x 3.84 x 3.78 + 3 x 1.92 x 3.78 = 50.80 um2).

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
   * - stretch rows ``*_goal``
     - the three delay ratios, delay_energy_ratio and ripple_delay_energy_ratio
     - at most 0.6, and at most 0.45
     - missed, listed

The first FA_MIRROR, drawn at the unit rule in 12 pitches (commit 4738452), gave in the same decks
(``slicechar compare`` on commit 211852b, outside CI) a ripple of 777.6 and 927.1 ps at the typical
corner (2.0 and 2.2 times the kit's), a slowest change of 354.8 ps (1.53 times), 16.73 fJ per change
from the supply (0.67 times; the input pins were not counted then) and 43.55 um2. The re-sized slice is a quarter to a third faster on the ripple. Its slowest
single change is slower, because the carry stage no longer stands on tS and the Sn and S wires are
longer, and its outline is the family width of 16 pitches (doc/sizing.rst).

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

The measurement code is compared with figures worked out from first principles in ``cargo test -p
slicechar``. A stub adder of ideal switches and known capacitors runs through the same walk and ripple
code. Its energy per change must equal C V^2 times the number of charging events over 24, and its delays
must equal ln 2 times the RC of each direction, with the rise twice the fall so that a swapped edge would
show. Both hold within 2 %. A second stub gives its inputs 3, 4 and 6 fF, and its input energy per
change must equal the rises of each input times its capacitance times V^2 over 24, with the supply part
unchanged; the ripple's CI0 term must equal 6 fF times V^2 over 2. The free-step walk of the stub agrees
with the capped one within 2 %. A stub whose carry is wrong fails at the step that shows it, and a stub
whose input pin gives charge back on a rising step fails in both decks.

Not included
------------

* Wire resistance. Both adders are extracted with capacitance only.
* Wiring between the five kit cells. A placed reference adder would add capacitance on X ^ Y, on the
  two NAND outputs and on CO, so the kit's figures are a lower bound. In the review of this step, 1 fF
  and 2 fF added on each of the three inner nets moved the kit's ripple rise from 392.2 ps to 421.7 and
  450.3 ps, which would bring the slice's ratio from 1.50 to 1.39 and 1.30 (doc/design_review.rst,
  W5).
* Charge into inputs that are held high while another input changes (0.04 fJ per change on FA_MIRROR,
  measured once outside CI), and the fixed X source of the ripple.
* The 0.60 V supply. The comparison runs at the two corners of the specification only.
* The slowest side state of each edge for the Liberty tables. The walk enters each input vector from
  every neighbour once, so it holds the slowest single change, but not every arc at every load.
