Design review
=============

The plan was reviewed before design work began, for ordinary operation, for limits and errors, and for
budgets. The table gives each finding with its failing case, the fix taken, and the test or run that
covers it. Where that test is not built yet, the row names its line in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 22 22

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Approximate tiles have constant product bits
     - serious
     - AMA2 gives Cout = A and a sum of 1 only for 001, 011 and 111. With CI and SI tied to 0 at the top
       edge and the partial product on Cin, the corner slice's sum is 0 for all 256 operand pairs, and
       the logic check fails an output that never moves.
     - bwmodel chooses the input order of each approximate slice over all six orders (no constant bit,
       least error distance), and spec/tiles.toml states it.
     - A bwmodel test that fails when a product bit of a tile is constant. Not built:
       ``library:crate:bwmodel``.
   * - 2
     - Ripple slices do not abut the partial-product row or each other
     - serious
     - With top pins on tC and tS only and one bottom pin, 4 pins per tile and 12 per ripple array had
       no partner, so array.drc failed on a clean tree.
     - Every track used on one edge is used on the opposite edge. FA_MIRROR carries A (tA) and X (tC)
       through, takes Y on tS at the top and gives S on tS at the bottom, and takes CI and gives CO on yC.
     - signoff's lvs of the four arrays (ARR4X4_FA_MIRROR, ARR4X4_FA_AMA2, ARR4X4_PP_AND_FA and
       ARR4X4_PP_NAND_FA), which passes in every ``signoff run``: each compares the flattened array
       with a CDL of 16 slice instances written from the port plan, so a pin without its partner
       across an abutment leaves two nets where the CDL has one. The fault ``endcap_track_open`` opens
       the abutments between the last column and the end cap by one grid step, and the array's lvs
       fails on it. slicegen also refuses an array whose end cap carries a track that meets no slice
       pin of the same name (the fault ``inputs_swapped_array``) or whose inner-edge pins do not meet.
       ``make array-qa`` runs ``decks/array.drc`` on the four arrays, whose rule ``inner_pins`` fails an
       inner edge where the pins of one layer cover other spans on its two sides, and ``make slice-qa``
       runs ``decks/slice_qa.drc``, whose rule ``pins`` fails a slice off its family's port plan in
       ``spec/template.toml``. The tiles are not built yet.
   * - 3
     - The restoring rule rejects a correct XNOR
     - serious
     - The 4-transistor XNOR has two series PMOS from VDD and two NMOS passing A and B; the first rule
       called all four pass devices and fired on an intact FA_AXA2.
     - A series-parallel chain of one device type from a supply is a pull branch whose inner nodes are
       not judged.
     - restoring.lvs cases: the 4-transistor XNOR passes, two series pass devices fail. Not built:
       ``library:deck:restoring.lvs``.
   * - 4
     - The restoring rule misses pass nets that drive pass gates
     - serious
     - An XNOR output driving the gates of a carry multiplexer gives CO = 0 for A = B = 1 at 1.2 V and at
       the slow corner, yet passed both first rules.
     - Rule R3: an unrestored net may reach only gates of stage devices.
     - restoring.lvs case: the XNOR driving multiplexer gates fails. Not built:
       ``library:deck:restoring.lvs``.
   * - 5
     - The reduced supply as a corner fails logic
     - serious
     - At 0.60 V a mirror-adder stage takes about 1.8 ns, so arrays and tiles do not settle in signoff's
       logic steps, and FA_AXA2's pass node reaches only 0.29 V. Both figures are taken from the plan's
       design review, finding 5, and no project run made them.
     - Two corners only; 0.60 V applies as ``at`` on the Monte Carlo rows; arrays and tiles state
       ``vectors`` and ``step_ns``.
     - ``signoff run`` in CI: FA_MIRROR's logic passes at both corners. The 0.60 V rows wait for the
       Monte Carlo benches (``library:bench:monte_carlo``).
   * - 6
     - CI budgets were not built from run counts
     - serious
     - One process per side state and edge needs about 19,800 ngspice runs, a count taken from the
       plan's design review, finding 6, and not made by a project run. ngspice runs two threads per
       process by default, and sign-off ran twice.
     - One process per arc looping over points, ``set num_threads=1`` in every run folder, one
       ``signoff run``, a core-minute budget.
     - doc/budget.rst, with the seconds measured on FA_MIRROR and the CI wall time of each landing.
       Characterisation runs 82 processes for the four slices at both corners (finding C1 below).
   * - 7
     - The rail-gap fault was caught by the wrong deck
     - minor
     - A rail pulled back at a slice edge fails slice_qa, so array.drc's rail rule was never shown to
       work.
     - The fault moves one slice instance of an array by one grid step, and its command runs array.drc
       alone.
     - The [[fault]] ``rail_gap``: the slice at row 1, column 1 of every array stands one grid step
       right, and ``decks/array.drc`` run alone on ARR4X4_FA_MIRROR fails its rails rule, while
       ``decks/slice_qa.drc`` passes every slice. In a 4 x 4 array the move opens the VDD rail and the
       NWell but not the VSS rails, because the slices above and below draw the same VSS rails there.
   * - 8
     - A garbled match line skips the matched check
     - minor
     - ``*.MACTH MP1 MP2`` made a slice look as if it had no pairs, and the deck exited 0.
     - matched.lvs runs on every slice, and an unparsed match line or an unknown device name fails.
     - matched.lvs cases. Not built: ``library:deck:matched.lvs``.
   * - 9
     - The kit reference area was wrong
     - minor
     - sg13g2_nand2_1 is 1.92 um wide, so two xor2_1 and three nand2_1 cover 50.80 um2, not 45.36.
     - The area is computed from the kit LEF's SIZE lines in code.
     - A slicechar test that compares the computed area with 50.80 um2. Not built:
       ``library:study:kit_comparison``.

Second review of the plan
-------------------------

Three cases came from a second reading of the plan. Each was simulated on the extracted FA_MIRROR, or on
a small schematic where the slice does not hold the circuit, by ``bash bench/review/run.sh`` on commit
e42587d (typical models at 25 C unless the row says otherwise; inputs are 50 ps ramps and outputs carry
5 fF). The benches cap ngspice's time step, because with the step left free the slowest crossings
were read up to 8 % late. That comparison was run once, outside the committed benches, on the same extraction: each case
with its step left free, against the same case with a cap ten times smaller than the one it keeps.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 20 20

   * - #
     - Finding
     - Severity
     - Failing case, as simulated
     - Fix
     - Covered by
   * - R1
     - The Monte Carlo bench enters each input vector from one previous state
     - serious
     - Holds in part. At 1.20 V the counting order's slowest change is S rising at 011 to 100
       (344.4 ps), while a walk through all 24 single-input changes finds S rising at 101 to 001
       (357.1 ps), so the counting order states the slowest change 3.53 % short of the walk. At
       0.60 V both find the same slowest change (S falling at 100 to 101, 4.36 ns), but the counting
       order states the slowest S rise 2.84 % short and the slowest CO fall 4.59 % short. No output
       settled to a wrong level. The pass-device half needs FA_AXA2.
     - Each mc_CELL bench applies a fixed sequence that holds every single-input change in both
       directions (24 steps for three inputs) and checks every output after each step. The Monte
       Carlo budget is recomputed for that length.
     - Not built: ``library:bench:monte_carlo``.
   * - R2
     - Liberty keeps one side-input state per sense
     - serious
     - Holds in part. For X to CO at 1.20 V the slowest rise and fall both come at Y,CI = 01
       (175.0 ps and 227.5 ps). For X to S positive-unate the slowest fall is at 00 and the slowest
       rise at 11, so a table kept at 00 states 191.4 ps against 193.4 ps. At 0.60 V, with X
       toggled from a settled side state (case 2), no arc splits: X to CO is slowest at 01 on both
       edges (2366.8 ps and 2482.9 ps, the rise 64.5 ps above the rise at 10), and X to S is slowest
       at 11 when positive-unate and at 01 when negative-unate. In the 24-step walk of case 1, where
       each X edge follows another input change, the X to CO rise at 10 is the slower one (2304.0 ps
       at vector 2 to 6 against 2277.0 ps at 1 to 5, lines ``change walk 600 mV`` of
       ``build/review/case1/log``). The split of 25.9 ps first given here was read from that log, and
       no bench printed it. The slowest side state at 0.60 V therefore depends on the previous
       vector. The untimed ``when`` half needs a Liberty writer.
     - Characterisation takes the slowest state separately for each output edge and sense, and
       writes the worst tables as default arcs without ``when`` beside the conditional ones. It takes
       that state at every table point, not only at the centre (section "Review of the
       characterisation").
     - ``cargo test -p slicechar``, ``each_output_edge_takes_its_own_slowest_state_at_every_point``, on
       a stub whose two edges of one arc are slowest in different states; signoff's arcs check, which
       passes 467 items at both corners in every ``signoff run``.
   * - R3
     - FA_AXA2's single-device pass nodes cannot meet its 0.60 V yield row
     - serious
     - Holds. Through an sg13_lv_nmos pass device (0.3 um) at 0.60 V the node reaches 0.225 V after
       1 ns and 0.301 V after 10 ns, against a restoring inverter that switches at 0.296 V. Of 50
       mismatch samples, 50 outputs are wrong at 10 ns and 21 at 100 ns. A transmission gate brings
       the node to 0.593 V in 1 ns. At 1.20 V, and at the slow corner (1.08 V, 125 C), the node is
       0.17 V and 0.10 V above the switching point after 1 ns.
     - FA_AXA2 is to be drawn with complementary transmission gates driven by restored true and
       complement signals, with restoring output stages.
     - Not built: ``library:cell:FA_AXA2``, ``tunedslice:spec:FA_AXA2_yield_0p60V``.

Review of the first slice's changes to the plan
-----------------------------------------------

FA_MIRROR changed the plan in four places: inner wiring also uses short Metal3 jogs, the substrate ties
and VSS rails are drawn as described in doc/manual.rst, and the template gives tracks as positions.
The changes were reviewed against the requirements and the plan. The table gives the findings and what
the slice does now.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 20 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - VSS rails split in a slice look joined to every extraction
     - serious
     - Magic and the kit's LVS join the two VSS rails of a slice through their label or the
       substrate, so every extracted netlist treats them as one net, while a block must reach each
       rail. A missed rail would return the sum stage's current through the substrate.
     - Each slice joins its VSS rails with a Metal2 strap on Via1 and Metal1 tabs (FA_MIRROR on
       the free pitch column nearest its right edge), and the configuration no longer declares VSS
       joined.
     - ``make metal-joined``: FA_MIRROR passes the metal-join deck, and ``make metal-joined-test``
       fails the case with the strap removed. The [[fault]] ``vss_strap_removed`` plants that case in
       ``signoff run``. signoff's lvs passes it, because Magic joins the rails through the substrate,
       so the project row ``library:tool:lvs_substrate_join`` carries a ``tool:`` reason (M1 below).
   * - C2
     - Substrate-tie islands placed by each slice break rules that only a neighbour shows
     - serious
     - Islands of different slices 0.18 um apart across a shared rail, or 0.20 um apart side by side,
       fail pSD.b in the kit's maximal deck, and an island 0.10 um from a side edge fails pSD.d against
       the neighbour's NMOS.
     - The substrate tie is a full-width band centred on each VSS edge, drawn as the kit's cells draw
       theirs (Activ 0.15 um and pSD 0.18 um each side of the edge, pSD 0.07 um past the sides).
     - ``make abutment``: FA_MIRROR three by two with kit rows above and beside is clean in the kit's
       main and maximal decks, and fails once the kit rows stand one grid step off.
   * - C3
     - A kit standard-cell row cannot touch a tile edge
     - serious
     - Kit cells draw pSD 0.18 um past their outline, which lies 0.24 um from NMOS gates that start
       0.42 um from the edge, under pSD.j (0.30 um).
     - NMOS Activ starts 0.48 um from the VSS edges.
     - As C2.
   * - C4
     - Islands cost NMOS row width that the partial-product slices need
     - minor
     - Each island took 0.98 um of an NMOS row, twice per slice.
     - As C2. The band costs 0.06 um of NMOS height instead.
     - PP_AND_FA drawn in the family width of 16 pitches that ``slicegen widths`` sets from its
       device strips. PP_AND_FA and PP_NAND_FA drawn at 16 pitches (commit f924179) pass signoff's drc, lvs, pex, lef, original and logic.
   * - C5
     - Metal3 jogs need obstructions and keep-outs at the edges
     - minor
     - An abstract without Metal3 obstructions lets a router cross a jog, and a jog 0.05 um from an
       edge would face a neighbour's at 0.10 um.
     - The LEF writer obstructs every drawn Metal1, Metal2 and Metal3 shape that is not a pin, so
       lef/FA_MIRROR.lef covers both jogs. Inner shapes keep at least half the least space from the
       edges.
     - signoff's lef check, and the rule ``keep_out`` of ``decks/slice_qa.drc``, with a case at half
       the least space and one a grid step nearer for each of Activ, GatPoly, Cont, Metal1 to Metal5
       and Via1 to Via4 (``make decks-test``).
   * - C6
     - Track positions in um need whole-nanometre arithmetic
     - minor
     - 4.32 / 0.48 gives 9.000000000000002 in floating point.
     - The template reader turns every length into whole nanometres and checks the grid and the
       pitch in integers.
     - slicegen test: tS = 4.32 is accepted and tS = 4.33 refused.
   * - C7
     - The flow's track file does not match the pins
     - minor
     - The flow's make_tracks.tcl for ihp-sg13g2 sets Metal2 on a 0.42 um pitch and Metal3 on
       0.48 um, against 0.48 um and 0.42 um in the technology LEF and the template, so Metal2 pins sit
       up to 0.36 um off the router's tracks.
     - The routed block uses a track file that matches the technology LEF.
     - Not built: ``library:study:routed_block``.

Repairs after the first slice
-----------------------------

A reading of the first landed slice found five ways in which a broken slice could pass or a figure
could stand without its run. Each was mended at its cause. The failing case is the one that passed
before the mend.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 20 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - A pending row under one of signoff's keys hid real LVS failures
     - serious
     - With the row ``tunedslice:lvs:FA_MIRROR``, signoff reported as open both a template with tC
       on the CI column (X and CI shorted) and the schematic's MN_CO at w=900n, and ``make test``
       passed.
     - The row moved to the project key ``library:tool:lvs_substrate_join``, which keeps its
       ``tool:`` reason and can turn no failure of signoff's lvs into an open item.
     - ``signoff run`` in CI judges FA_MIRROR's lvs. On a copy with MN_CO at w=900n, ``signoff run
       --only lvs`` ended in SIGNOFF FAIL (run once outside CI, on the working tree that became commit
       e42587d).
   * - M2
     - The metal-join check could not fail a port with one label
     - serious
     - With the VDD rail cut from x = 3.2 to 3.5 um, the Python check printed ``FA_MIRROR VDD: PASS
       (1 net)``, because it only asked whether a port's labels lay on more than one piece of metal,
       and the NWell tie joins a split VDD in extraction.
     - ``decks/metal_joined.lvs`` extracts every cell twice, once with the kit's ties, wells and
       diffusion and once with metals, vias and contacts alone, and fails every net of the first that
       holds metal of more than one net of the second.
     - ``make metal-joined`` and ``make metal-joined-test`` (the VDD cut, the strap deleted, the strap
       on the pin purpose alone, a missing via and the other cases listed in doc/manual.rst).
   * - M3
     - No planted fault proved the check that stands in for signoff's lvs
     - serious
     - Nothing in ``signoff run`` showed that a slice without its VSS strap fails.
     - The [[fault]] ``vss_strap_removed`` draws FA_MIRROR without its strap on a copy, and runs
       ``make metal-joined``, which must print ``metal_joined FA_MIRROR VSS: FAIL``. slicegen's own
       wiring check (M4) refuses that slice first, so the patch also removes the driver's call to it.
     - The faults item of ``signoff run`` in CI.
   * - M4
     - slicegen wrote a slice that a template had shorted
     - serious
     - With tC = 1.44 um, the X through wire lay on FA_MIRROR's fixed CI column, and slicegen wrote
       the slice with X and CI shorted.
     - The inner Metal2 columns are chosen from the strip placement and the free pitch columns, and
       slicegen records the net of every piece of metal and refuses a slice where two nets touch or
       come nearer than the least space, a net falls into pieces, a pin lies outside its net's metal,
       or two strips of a row come nearer than Act.b. The error names the template key.
     - ``cargo test``: the check one grid step past each space on each side; tC = 1.44 um refused by
       name; every position of tA, tC, tS and yC either drawn or refused naming that key; the slice
       without its strap refused. The eight positions drawn other than the committed ones (tA = 3.36,
       4.32 and 5.28 um, tC = 3.36 um, yC = 1.26, 1.68, 2.10 and 2.94 um) passed ``signoff run --only
       drc,lvs`` on copies, run once outside CI on commit e42587d.
   * - M5
     - Review figures without a run that makes them
     - minor
     - The R2 row's 0.60 V figure came from no committed run (case 2 fixed 1.20 V), the counting
       order's shortfalls were given as "about 5 %", and figures taken from the plan's review did not
       say so.
     - Case 2 runs at 1.20 V and 0.60 V, case 1 prints each shortfall, the rows cite the plan's review
       where its figures are used, and every bench runs at 25 C.
     - ``bash bench/review/run.sh``, whose figures the second table gives.

Review of the repairs
---------------------

The repairs above change the plan in three places: the metal-join check is a KLayout deck,
``decks/metal_joined.lvs``, where the plan names ``decks/metal_joined.py`` until ``lvs.lvs`` holds the
check; slicegen checks its own wiring and chooses FA_MIRROR's inner columns; and the strap fault also
removes slicegen's call to that check. A fresh reviewer read the requirements, the plan and the change,
and ran each case on copies of the tree. The table gives the findings and what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 20 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - The metal-join deck fails a correct array
     - serious
     - Two FA_MIRROR instances side by side as a top cell gave ``FAIL (4 of 21 nets split)`` on A, S,
       X and Y, because the labels of every instance reached the top and same-named labels were
       joined.
     - Only the labels of the cell itself are used.
     - ``make metal-joined-test``: arrays of 2 x 1 and 1 x 2 slices pass with and without labels of
       their own, and fail VSS without the strap.
   * - V2
     - Generator errors named tS and yC whatever the cause
     - minor
     - Every error that named no key got a suffix naming metal2.tS and metal3.yC, so the test over
       every track position could not fail for those two keys.
     - The suffix is gone. An error names the key of a track that a shape lies on, or the key from
       which a conflicting shape was placed (the carry stage's gates and drains, placed from tS).
     - ``cargo test``: every position must name the key that moved; the slice without its strap is
       refused without a key.
   * - V3
     - The wiring check ran only where a slice called it
     - minor
     - Only FA_MIRROR's own drawing called the check, and a metal path was never looked at.
     - The ``views`` driver checks every slice before writing it, and a path on a metal layer is
       refused.
     - ``cargo test``: a metal path is refused. The strap fault's patch removes the driver's call.
   * - V4
     - Pin shapes lay outside the generator's check
     - minor
     - With metal3.pin_depth = 1.44 um, the CO pin lay on CI's Metal3. slicegen wrote it, and only
       signoff's lef and drc checks failed it.
     - Every pin shape must lie inside a drawn shape of its own net, and the error names the pin keys.
     - ``cargo test``: a pin at its wire's end passes and one grid step past either end fails; a pin on
       another net's metal fails; metal3.pin_depth = 1.44 um is refused by name.
   * - V5
     - The metal pass took GatPoly as metal
     - minor
     - Two Metal1 pads labelled Q, joined only by a GatPoly line with contacts, passed.
     - The metal pass holds the metals, the vias and Cont alone.
     - ``make metal-joined-test``: the Q pads fail.
   * - V6
     - Some stops of the deck did not match its description
     - minor
     - A failing run left the previous passing report in place; a report in a missing folder ended in
       an exception; Via3 and the metals above were neither modelled nor refused.
     - The report is deleted before any input is checked, a report that cannot be written stops the
       run with status 2, and the whole metal stack of the kit is modelled.
     - ``make metal-joined-test``: a stale report, a report in a missing folder or on a folder, a
       strap on Metal4 and on TopMetal2, and a Metal4 strap with a Via3 missing.
   * - V7
     - The list of checked slices was a fixed list in the Makefile
     - minor
     - A slice added to slicegen and to the sign-off configuration but not to ``SLICES`` was never
       checked, and an environment variable could shorten the list.
     - ``make metal-joined`` runs on every ``[[cell]]`` of ``signoff/tunedslice.toml`` and stops on a
       layout in ``build/gds`` that is none of them.
     - The target itself. It was run once outside CI with an extra layout in ``build/gds``, and
       stopped.
   * - V8
     - The deck's cases doubled the CI time
     - minor
     - 18 KLayout runs in series took 79 s, most of it KLayout's start-up of about 4.4 s a run.
     - The runs of the cases go in parallel, one for each processor.
     - doc/budget.rst.

A probe of the repaired deck found one more way past it: a net that carries two label names is joined
by name through only the name that the extractor keeps, so a pad that bears the other name alone went
unjudged. The deck now stops on a net with two names, and a case in ``make metal-joined-test`` shows it.

Third review of the plan, and the first slice against the kit
-------------------------------------------------------------

The first FA_MIRROR was measured against a full adder of kit cells (finding 13), and a fresh reading of
the re-ordered plan gave five more findings (14 to 18). The table gives what the project did about each.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 20 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 13
     - The least Activ width as the sizing unit makes the slices slow
     - serious
     - FA_MIRROR with 0.15 um NMOS units took 1.53 times the kit reference's slowest single-input change
       and 2.0 and 2.2 times its four-bit ripple (rise, fall) at the typical corner, because the
       extracted wiring on CI (3.5 fF) and COn (2.8 fF) outweighs the gates it drives.
     - FA_MIRROR is re-sized against its extracted load (doc/sizing.rst), and ``slicechar compare``
       runs the kit comparison as the ``kit_comparison`` bench of ``signoff run`` at both corners.
     - The project's rows ``FA_MIRROR_*_vs_kit`` in ``signoff/tunedslice.toml`` and
       doc/kit_comparison.rst. On commit 9ab7ba3 the ripple takes 1.50 and 1.51 times the kit's and
       the slowest change 1.56 times, with 0.72 of its energy per change. The delay rows are missed and
       listed with their values in ``signoff/pending``.
   * - 14
     - Scaling every gate by one factor cannot make the carry chain faster
     - serious
     - Without wiring, a uniform scale leaves 133.9 ps rising and 165.0 ps falling per slice, over the
       kit's ripple whatever the unit.
     - The carry gate and the CO inverter are sized apart from the sum stage, over a sweep of drawn and
       extracted variants, and the misses are listed with their values.
     - The sweep table of doc/sizing.rst (``make sweep``) and the comparison rows of ``signoff run``.
   * - 15
     - FA_MIRROR would be sized inside a width that the partial-product cells then change
     - serious
     - PP_AND_FA needs more pitches than the 12 of the first FA_MIRROR, so a width set by FA_MIRROR
       alone would change once PP_AND_FA is drawn.
     - ``slicegen widths`` places PP_AND_FA's device strips at each candidate size and sets the family
       width (16 pitches); FA_MIRROR spends the spare pitches on its carry path.
     - ``cargo test`` of ``slicegen widths``; PP_AND_FA and PP_NAND_FA drawn at 16 pitches (commit f924179) pass signoff's drc, lvs, pex, lef, original and logic.
   * - 16
     - The Monte Carlo walks grow with the input count and pass the CI limit
     - serious
     - An Euler walk has n x 2^n steps, 520 per sample set over all cells rather than 240.
     - Each cell's budget is set by its input count after one sample of FA_MIRROR and PP_AND_FA is
       timed in each condition, with the time step left free between edges.
     - Not built: ``library:bench:monte_carlo``. The free step of ``slicechar`` holds every delay of
       the comparison within 0.5 % of a run capped at 1 ps (doc/kit_comparison.rst).
   * - 17
     - A wrapper cannot make the kit deck's tie connections soft
     - serious
     - The kit's LVS connects the ties hard and compares in one script, so FA_MIRROR without its VSS
       strap passes any wrapper just as it passes signoff's lvs.
     - The metal-join deck extracts its own metal-only pass (C1 and M2 above).
     - The [[fault]] ``vss_strap_removed`` on FA_MIRROR and its twin ``vss_strap_removed_array`` on
       ARR4X4_FA_MIRROR, whose five VSS rails become five pieces of metal.
   * - 18
     - One transient cannot give each edge its own slowest side state
     - serious
     - With X to CO slowest at 01 for the fall and at 10 for the rise, one transient in 01 states the
       rise 10 % fast against signoff's arcs check.
     - Characterisation measures each edge in its own slowest state, and a conditional ``when`` is the
       sense condition.
     - The stub test above, and the test of ``logic::when``, which holds every written condition to the
       states of its arc; signoff's arcs check in every ``signoff run``.

Review of the sizing step
-------------------------

The sizing step changed the plan in four places: the device widths come from ``spec/sizes.toml``, the
family width of 16 pitches comes from ``slicegen widths``, FA_MIRROR spends the spare pitches on two
fingers of its carry stage's CI stack, and the kit comparison is the project's own bench and rows. A
fresh reviewer read the requirements, the plan and the change at commit 9ab7ba3, and ran each case on
copies. The table gives the findings and what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 20 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - A clean clone failed ``make unit``
     - serious
     - A test of commit 9ab7ba3 compared a ``usize`` with a Coord and did not compile, so ``make test``
       stopped before sign-off. signoff's fault build runs ``make views`` only and did not show it.
     - The count is compared as a Coord (commit ceb34b6).
     - ``.ci/run`` on a clean clone, which runs ``make unit``.
   * - W2
     - The energy row passed because the input pins' charge was not counted
     - serious
     - The ideal input sources of the walk take back on a falling edge what they give on the rising
       one, so the charge that a driver pays into the pins was missing. FA_MIRROR's pins take 10.1, 9.5
       and 8.5 fF per rise on X, Y and CI against 7.2, 7.0 and 7.1 fF for the kit adder, and counted as
       V Q per rising edge they move the energy ratio from 0.72 to 0.82. In the ripple, where real gates
       drive the CI pins, the slice took 1.27 times the kit's energy, printed but judged by no row.
     - The walk and the ripple meter the charge that each input source gives over its rising steps and
       count it as VDD times that charge, beside the supply's part (commit e4382ce). The energy row now
       judges the total and misses at 0.82, listed in ``signoff/pending``. A stretch row judges the
       ripple's delay-energy product, which the sweep minimises (1.89 against at most 0.45).
     - ``cargo test -p slicechar``: a stub with 3, 4 and 6 fF input pins gives the input energy of a
       hand calculation within 2 %, and a pin that gives charge back on a rising step fails.
   * - W3
     - The family width held only for one CI finger
     - serious
     - ``slicegen widths`` swept the carry width and the CO fingers but not the CI-stack fingers that
       FA_MIRROR draws. With two CI fingers PP_AND_FA would need 18 pitches.
     - The partial-product cells keep one CI finger, because their carries pass down a column of the
       tile. ``slicegen widths`` reads ``spec/sizes.toml``, adds rows of two CI fingers, and measures
       FA_MIRROR's own strips, which pp_and_fa.rs no longer copies (commit 80a22a5).
     - ``cargo test``: PP_AND_FA with one CI finger needs exactly 16 pitches, and with two it needs 18;
       the strips measured are those drawn at five sizes. PP_AND_FA and PP_NAND_FA drawn at 16 pitches (commit f924179) pass signoff's drc, lvs, pex, lef, original and logic.
   * - W4
     - slicegen drew a template that fails the kit's DRC
     - minor
     - At tS = 4.32 um the top row's Y lane is a piece of Metal1 of 0.0735 um2, under M1.d (0.09 um2).
       ``check_wiring`` held no least-area rule, and the test of every track position runs slicegen's
       own check only.
     - ``check_wiring`` refuses a joined piece of one net under M1.d, M2.d or M3.d, two pieces of one
       net nearer than the metal spacing, and vias nearer than V1.b or Vn.b, by template key. The kit's
       main deck holds no least-area rule, so the 17 track positions that still draw at the committed
       sizes were run in the main and the maximal deck once outside CI, and all were clean.
     - ``cargo test``: a piece one grid step under each least area fails and one at it passes; tS =
       4.32 um is refused by key.
   * - W5
     - The kit reference is unrouted
     - minor
     - Its five cells are joined by ideal nodes. With 1 fF and 2 fF added on each of its three inner
       nets, its ripple rise went from 392.2 ps to 421.7 and 450.3 ps, so the slice's ratio would fall
       from 1.50 to 1.39 and 1.30.
     - The bias is stated in doc/kit_comparison.rst and in the pending rows of the delay ratios. No
       routed reference is built.
     - Not built. The ratios stay against the unrouted reference, which favours the kit.
   * - W6
     - Deliverables were missing at the reviewed commit
     - minor
     - doc/kit_comparison.rst and the sweep section of doc/sizing.rst did not exist, and README and the
       manual still gave 12 pitches, while the pending row of the comparison was already deleted.
     - Written in commit 6b3f4bf.
     - The documents themselves.

Review of the central cells and their arrays
--------------------------------------------

This step changed the plan in six places:

- FA_AMA2 is a restoring circuit of 12 transistors (14 as drawn, the X inverter in two fingers) built
  from the truth table of AMA2, where the plan's cell table counts the dissertation's 15. The adder's
  A, B and Cin are the slice's X, Y and CI, fixed in the drawing. With the same gate, PP_AND_AMA2 and
  PP_NAND_AMA2 would hold 18 and 16 transistors, where the plan counts 21 and 19.
- PP_AND_FA and PP_NAND_FA are one generator around FA_MIRROR's adder with one CI finger, with the
  partial product on the adder's X input and SI on Y.
- Each 4 x 4 array has a one-pitch end-cap column on its right that joins the rows' VDD rails with a
  Metal2 strap and carries the right-edge Metal3 tracks to the array edge. No input is tied, so the
  end caps of the plan that tie inputs are not drawn, and every open input is an array pin.
- The arrays' CDL and Verilog are written by slicegen from the port plans, and their vectors from a
  logic model of the slices. A settling bench per array holds each array's slowest settling to 4 ns,
  two thirds of its ``step_ns``.
- The kit comparison has kinds: FA_AMA2 against the kit adder and FA_MIRROR, and the partial-product
  cells against the kit adder with one sg13g2_and2_1 or sg13g2_nand2_1, each with an area row.
- The inputs-swapped fault is judged by signoff's lvs on the slices drawn alone (``make slices``),
  because slicegen's own array check refuses the swapped slice, and a second fault shows that refusal.

A fresh reviewer read the requirements, the plan and the change at commit 8029c38, ran each case on
copies, and found no serious fault. The table gives the findings and what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 22 22

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - A1
     - No fault shows an array's lvs failing on a broken abutment
     - minor
     - The only fault on an array's pins was stopped by slicegen's end-cap check before any array
       was written, and this table credited it to the inner-edge check. A cut through-wire and a
       pulled-back inner-edge wire, planted on copies, did fail the array's lvs.
     - The fault ``endcap_track_open`` stops the end cap's Metal3 tracks one grid step short of the
       slice, with slicegen's check of the slice and end cap as one piece of wiring removed, and
       signoff's lvs of ARR4X4_FA_MIRROR fails. The wording of finding 2 above is corrected.
     - ``signoff run``, faults.
   * - A2
     - Stale arrays are judged after ``make slices`` or a failed ``slicegen views``
     - minor
     - In the run of the fault inputs_swapped, ARR4X4_FA_AMA2 passed lvs on the GDS of the clean
       build, while FA_AMA2 failed in the same copy.
     - ``slicegen views`` removes the views of every array from its output folder before it writes
       any, so a run that draws no arrays, or stops on one, leaves none behind.
     - ``cargo test``: the views of every array are cleared and a slice's are kept.
   * - A3
     - The settling bench was less accurate than the manual said, and had no test
     - minor
     - With ngspice's default tolerances, the free step read 0.97 to 1.20 times a run capped at
       10 ps, step by step (the slowest 3.238 against 2.785 ns), and nothing tied ``step_ns`` to the
       4 ns row.
     - The bench sets the tolerances of slicechar's comparison decks (reltol 1e-4, trtol 1). On the slow deck of
       ARR4X4_FA_MIRROR every timed step then reads within 0.2 % of the same deck capped at 10 ps
       (2.788 against 2.785 ns slowest, the same step), in 1 min 43 s for both corners against
       7 min 40 s for one corner capped.
     - ``make unit``: ``bench/arrays/test_settle.py`` (the slowest step in both orders, a crossing
       just inside and just past four fifths of the window, outputs against the model, garbled and
       missing inputs); ``cargo test``: ``step_ns`` at least 1.5 times each array's settle row.
   * - A4
     - FA_AMA2's input order is fixed in the drawing, while the plan leaves it to bwmodel
     - minor
     - Reasoned: abutment feeds X from the CO and Y from the SD of the row above, and CI from the
       right, so another order needs another slice.
     - The manual states the fixed order and its consequence.
     - Not built: ``library:study:ama2_order``.
   * - A5
     - The LEF views carry no antenna data
     - minor
     - Reasoned: no ANTENNAGATEAREA or ANTENNADIFFAREA is written, and signoff runs no antenna rules.
     - None yet.
     - Not built: ``library:lef:antenna``.
   * - A6
     - Documents were stale
     - minor
     - Finding 17 still waited for ARR4X4_FA_MIRROR, README's ``make abutment`` named two slices, and
       doc/budget.rst had no CI time for this step.
     - Rewritten. The CI time is in doc/budget.rst.
     - The documents themselves.
   * - A7
     - doc/sizing.rst gave figures that no committed run makes
     - minor
     - The figures of FA_AMA2's first floorplan came from a script that was never committed.
     - The figures are removed.
     - The document itself.
   * - A8
     - The plan's transistor counts are out of date
     - minor
     - The plan counts 15 transistors for FA_AMA2 and 21 and 19 for PP_AND_AMA2 and PP_NAND_AMA2.
     - The counts of this step are recorded in the list above. The plan itself is outside the
       project and is not edited here.
     - This section.

The reviewer also noted that the vectors of ARR4X4_PP_AND_FA never moved A or B, so signoff's logic
check never drove its partial-product gates. The vector generator now counts the rise and fall of
every input that reaches a slice's logic as well as of every output, and a test fails the old list.
Partial-product slices placed over ripple slices and the reverse, and the arrays of the two families
side by side, were clean in the kit's main and maximal decks in the reviewer's runs (outside CI).
``make abutment`` now stacks the slices of the two families as a tile does, each family over the other
once (``tests/cases/abut_families.py``), and the same stack with two rows 5 nm apart must fail.

Review of the slice and array decks
-----------------------------------

This step changed the plan in four places:

- The port plan of each family (the port on each edge track) is written in ``spec/template.toml`` under
  ``[ports]``, beside the frame's numbers. slicegen reads and checks it, a test compares every drawn
  slice with it, and the slice check reads it, so the plan's port tables have one source.
- The deck cases are made from the drawn layouts by ``tests/cases/deck_cases.py`` with KLayout's
  database, where the plan names ``slicegen cases``. A case edits a drawn layout (moves or stretches
  shapes, explodes an array reference, groups rows into cells), which KLayout's database does directly,
  and the metal-join deck's cases are made the same way. ``make decks-test`` runs them, and ``make
  decks`` runs both decks on every cell and then the cases.
- The slice check refuses a slice two family widths wide, where finding 21 asks it to accept k family
  widths with the tracks repeated in each column. The ports of each column (A0 on the right column, A1
  on the left, for FA2_MIRROR) are not in the port plans yet, and the deck refuses what it cannot judge.
  The pending row ``library:deck:two_columns`` holds this until FA2_MIRROR brings its cases.
- The rail-gap fault opens the VDD rail and the NWell of a 4 x 4 array but not its VSS rails, which the
  slices above and below the moved one draw on the same lines.

A fresh reviewer read the requirements, the plan and the change at commit 9474d90, ran each case on
copies, and found four serious faults and four minor ones. Every case below was run again on the
mended decks. The cases named are in ``tests/cases/slice_qa.toml`` and ``tests/cases/array.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 22 22

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - The end caps were judged by no rule but rails, NWell and pins
     - serious
     - ENDCAP_FA inside ARR4X4_FA_MIRROR with its NWell 1 um past the array's right edge, with Metal2
       0.06 um past it, or with no Activ, passed array.drc and the kit's DRC. The pending row of the end
       caps said the kit's DRC judged them.
     - array.drc has the rules ``ties`` (Activ and pSD bands on every VSS line across the array) and
       ``crossing`` (nothing past the array's outline but the rails and ties). The pending row states
       what is still not judged: the end caps' inner keep-out, their wells inside the band and an NWell
       tie, which they lack.
     - ``endcap_without_tie``, ``endcap_nwell_past``, ``endcap_strap_past``, ``tie_short``,
       ``tie_psd_narrow``; the reviewer's three layouts now fail ``crossing`` or ``ties``.
   * - D2
     - Rows grouped into cells hid every inner abutment
     - serious
     - The case with every CI pin one step up, regrouped into four row cells with their own
       prBoundary, passed array.drc.
     - A slice is a cell with a prBoundary that places no such cell, found at any depth under the top
       cell.
     - ``rows_grouped`` (passes) and ``rows_grouped_pin_side_moved`` (fails ``inner_pins``).
   * - D3
     - A slice facing two neighbours along one edge failed
     - serious
     - A slice two family widths wide with one rail pin under two FA_MIRROR failed ``inner_pins``,
       because each pin needed one neighbour covering its whole span.
     - On each edge between slices the spans of each layer's pins are joined on each side and compared.
     - ``rail_pin_split`` (a rail pin of two pieces under one of one piece, passes); the reviewer's
       two-column layout now passes ``inner_pins``. A drawn two-column slice comes with FA2_MIRROR.
   * - D4
     - Array pins were not held to the metal and slice pins under them
     - minor
     - A labelled array pin with no metal under it, and an array pin one grid step wider than its slice
       pin, passed.
     - ``array_pins`` fails a pin that is not over drawn metal of its layer or not exactly the union of
       the slice pins of its layer under it.
     - ``array_pin_without_metal``, ``array_pin_wide``.
   * - D5
     - The keep-out used only the least spaces, up to Metal5
     - minor
     - Metal1 bars 0.35 um wide, 0.09 um inside each side edge, passed slice_qa.drc and stood 0.18 um
       apart when the slice abutted itself, against M1.e's 0.22 um. TopMetal1 at an edge passed.
     - ``keep_out`` holds lines wider than M1.e's and Mn.e's width to half of M1.e and Mn.e, found as the
       kit finds them, and holds TopVia1, TopMetal1, TopVia2 and TopMetal2 to half their spaces. The
       parallel-run condition of the wide spaces is not measured, so the rule can refuse a wide line that
       the kit accepts.
     - ``keep_out_wide_metal1``, ``_wide_metal2``, ``_wide_metal5``, ``_topvia1``, ``_topmetal1``,
       ``_topvia2`` and ``_topmetal2``, each at the limit and one grid step past it.
   * - D6
     - The grid step was written into the decks
     - minor
     - Reasoned: ``GRID = 5`` stood in ``decks/template.rb``, while the kit's rule values give ``grid``.
     - Both decks read the grid from the kit's rule values and check the template on it. The case runner
       keeps 5 nm written in as its check of the manifests' own lengths.
     - Input cases ``kit_rules_without_grid`` (both decks), ``kit_rules_grid_off_nanometre`` and
       ``template_off_a_coarser_grid``; ``test_the_grid_is_the_one_given`` in the reader's tests.
   * - D7
     - Some limits had a case on one side only
     - minor
     - Reasoned from the manifests: the outline moved left and down, VDD lowered, a rail short at the left,
       yC down, pSD past the right edge, the NWell tie's left end and height, the tie's pSD lower, a tie
       contact left and down, a strap with a one-step break; in arrays the outline wider and lower, the
       NWell band narrower, a pin one step narrower, and a pin on another layer.
     - Each is a case now.
     - The cases of those names in both manifests.
   * - D8
     - Finding 21's two-column slices are refused
     - minor
     - Reasoned: the outline rule wants exactly the family width.
     - Not mended in this step, as stated in the list above.
     - Not built: ``library:deck:two_columns``.

When the manifests were first run, seven cases gave other verdicts than their manifests stated. In each,
the deck gave what its rule says and the manifest had left out a consequence of the edit: a wire that
reaches the edge where a pin was narrowed, moved or deleted also breaks the keep-out, a rail moved or
widened leaves Metal1 near the side edges off the rails, the tie's pSD stretched upwards also grows its
overhang past the outline, and a slice without its outline leaves the array's rail pins reaching past
the outline where no judged slice pin does. The manifests were corrected. After the mending above, ten
array cases in the same way also failed ``array_pins`` or ``crossing``, and were corrected too.

Review of the characterisation
------------------------------

This step changed the plan in four places:

- Each arc deck measures every side state in which the arc holds at every one of the 25 table points,
  and each output edge takes its delay at each point from the state that is slowest there, where the
  plan measures each edge over the table in the state slowest at the centre. The centre's state is
  still found and reported. In ``make lib`` on commit 7f0fd38, another state was slowest at some
  points of 51 of the 148 output edges, by at most 2.76 % in delay, so the plan's method would have
  passed signoff's 5 % with less margin. The cost is 99 state transients per table point over the
  four cells, against at most 72 with the centre's states alone.
- Each transition table holds the greatest slew of the arc's states at each point, not the slew of
  the state of the greatest delay (finding C3).
- The decks' solver tolerances are reltol 1e-5 and trtol 0.3. The comparison benches' tolerances
  failed five slews of signoff's arcs check on the first Liberty (doc/manual.rst, section
  Characterisation).
- Leakage counts every source's power, and internal energy is shared equally among the outputs that
  move, as signoff's leakage and energy items count them.

A fresh reviewer read the requirements, the plan and the change at commit 7f0fd38, rebuilt both
libraries from the run logs of ``make lib`` in a copy, and read every state's figures from the logs.
Both rebuilt libraries equalled the committed ones.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 22 22

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - Every state at every point does not scale to the plan's 11 cells
     - serious
     - A sum arc of a five-input cell (FA2_MIRROR, CMP42) holds in 8 side states, not 2. Scaled by
       device count from the measured 0.12 s per transient of FA_AMA2 and 0.38 s of PP_AND_FA, the 11
       cells would take about 180 core-minutes at both corners, against the plan's 35, and the centre
       method about 76. With the plan's other work that is about 415 core-minutes, 52 minutes on 8
       cores with perfect packing.
     - Not mended in this step, whose four cells take about 24 core-minutes. Before a five-input cell
       is characterised, each arc measures every state at the table's four corners and centre, and at
       the other points only the states slowest at one of those five. On this step's logs that costs
       3,670 state transients instead of 4,950, and the 30 points whose slowest state falls outside the
       candidates lose at most 0.046 % of delay. The budget row is then set by input count.
     - ``library:budget:characterisation``.
   * - C2
     - The budget figures were not recorded
     - moderate
     - doc/budget.rst held no row for ``make lib`` and no CI wall time for this step.
     - The rows were added.
     - doc/budget.rst.
   * - C3
     - Slew tables held the slew of the state of the greatest delay
     - minor
     - PP_AND_FA, CI into CO, rising, slow corner, 0.8 ns and 1 fF: the table gave 79.9 ps from A=1
       B=0 SI=1 (468.0 ps), while A=1 B=1 SI=0 gives 89.6 ps (462.3 ps). At 142 of the 3,700 table
       points another state's slew was more than 5 % and 2 ps above the table. signoff passed them,
       since its slews need only lie within the range of the states, but a timer carries the lower slew.
     - Each transition table takes the greatest slew of the arc's states, and the arc without ``when``
       the greater of its two arcs. No run is added.
     - ``the_default_arc_takes_the_slower_arc_at_each_point_in_either_order``, whose rise takes its
       delay and its slew from different arcs; signoff's arcs check in every ``signoff run``.
   * - C4
     - The Liberty's header described leakage as the supply's alone
     - minor
     - FA_MIRROR with X, Y and CI high is written as 291.9 pW at the typical corner, where the supply
       alone gives 140.3 pW.
     - The header says that leakage is the power of every source.
     - ``lib/*/tunedslice.lib``.
   * - C5
     - The manual quoted figures that no run gave
     - minor
     - The reports hold 148 output edges, of which 51 have another slowest state at some points, not 150
       and 53. The manual's placeholders named no commit.
     - The figures were taken again from ``make lib`` and ``make step-study``.
     - doc/manual.rst, section Characterisation.
   * - C6
     - A unate arc averages states in which different outputs move
     - minor
     - FA_AMA2, X into CO, has no ``when`` and holds in four states. Where S falls too, the energy is
       halved (4.95 fJ at the centre), and where CO moves alone it is 1.50 to 3.75 fJ, so the centre's
       rise_power of 3.49 fJ is 2.3 times the state Y=CI=1. Rise and fall together agree within 1 %
       (13.98 against 14.05 fJ), which signoff's energy item compares.
     - Not mended for these cells. A cell with three outputs gets an ``internal_power`` group with a
       ``when`` for each set of moving outputs.
     - Reasoned from the run logs; no test. Named in the closing note of this step.
   * - C7
     - Shapes of the later cells do not fit
     - minor
     - The ``[[rebuilt]]`` globs ``cells/FA_*.v`` and ``cells/PP_*.v`` would miss FA2_MIRROR.v, HA.v and
       CMP42.v. slicechar's interface has exactly two outputs, and FA2_MIRROR and CMP42 have three.
     - One ``[[rebuilt]]`` entry compares every model of ``cells/`` with ``build/verilog``, where
       ``make lib`` puts the slices' models and the arrays', so a model that nothing rebuilds fails. The
       interface is to be widened with FA2_MIRROR.
     - signoff's rebuilt check; ``library:cell:FA2_MIRROR``.
   * - C8
     - A delay depends on the state before the side state
     - minor
     - PP_NAND_FA, SI into SO, positive, slow corner, 20 ps and 10 fF: the decks give 355.9 ps in
       A=B=1, CI=0, starting from its DC state, and 342.2 to 342.7 ps in the other three states, while
       signoff's item gives 342.7 to 343.2 ps over the states that the ``when`` allows. The table stands
       3.70 % above signoff's slowest, inside its 5 %. The cause is not established; charge left on a
       node of a series stack by signoff's earlier states is the likely one.
     - None in this step. The decks start every state from DC, which gave the slower delay here.
     - signoff's arcs check; ``bench/char/arc_errors.py`` prints the largest deviation after every
       sign-off run.
