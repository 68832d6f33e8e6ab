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
     - LVS of ARR4X4_FA_MIRROR and ARR4X4_FA_AMA2, and array.drc on them and on the tiles. Not built:
       ``library:array:ARR4X4_FA_MIRROR``, ``library:deck:array.drc``.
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
       logic steps, and FA_AXA2's pass node reaches only 0.29 V.
     - Two corners only; 0.60 V applies as ``at`` on the Monte Carlo rows; arrays and tiles state
       ``vectors`` and ``step_ns``.
     - ``signoff run`` in CI: FA_MIRROR's logic passes at both corners. The 0.60 V rows wait for the
       Monte Carlo benches (``library:bench:monte_carlo``).
   * - 6
     - CI budgets were not built from run counts
     - serious
     - One process per side state and edge needs about 19,800 ngspice runs; ngspice runs two threads
       per process by default; sign-off ran twice.
     - One process per arc looping over points, ``set num_threads=1`` in every run folder, one
       ``signoff run``, a core-minute budget.
     - doc/budget.rst, with the seconds measured on FA_MIRROR and the CI wall time of each landing.
   * - 7
     - The rail-gap fault was caught by the wrong deck
     - minor
     - A rail pulled back at a slice edge fails slice_qa, so array.drc's rail rule was never shown to
       work.
     - The fault moves one slice instance of an array by one grid step, and its command runs array.drc
       alone.
     - The rail-gap [[fault]]. Not built: ``library:fault:rail_gap``.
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
a small schematic where the slice does not hold the circuit, by ``bench/review/run.sh`` on commit 7d766c5
(typical corner; inputs are 50 ps ramps and outputs carry 5 fF).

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
       (344.8 ps), while a walk through all 24 single-input changes finds S rising at 101 to 001
       (357.4 ps, 3.5 % more). At 0.60 V both find the same slowest change (S falling at 100 to 101,
       4.31 ns), but the counting order states the slowest S rise and CO fall about 5 % short. No
       output settled to a wrong level. The pass-device half needs FA_AXA2.
     - Each mc_CELL bench applies a fixed sequence that holds every single-input change in both
       directions (24 steps for three inputs) and checks every output after each step. The Monte
       Carlo budget is recomputed for that length.
     - Not built: ``library:bench:monte_carlo``.
   * - R2
     - Liberty keeps one side-input state per sense
     - serious
     - Holds in part. For X to CO at 1.20 V the slowest rise and fall both come at Y,CI = 01
       (175.2 ps and 227.8 ps). For X to S positive-unate the slowest fall is at 00 and the slowest
       rise at 11, so a table kept at 00 states 191.7 ps against 193.7 ps. At 0.60 V X to CO does
       split: the slowest rise comes at 10, 25.9 ps above the rise at 01. The untimed ``when`` half
       needs a Liberty writer.
     - Characterisation takes the slowest state separately for each output edge and sense, and
       writes the worst tables as default arcs without ``when`` beside the conditional ones.
     - Not built: ``library:liberty:side_states``.
   * - R3
     - FA_AXA2's single-device pass nodes cannot meet its 0.60 V yield row
     - serious
     - Holds. Through an sg13_lv_nmos pass device (0.3 um) at 0.60 V the node reaches 0.227 V after
       1 ns and 0.303 V after 10 ns, against a restoring inverter that switches at 0.296 V. Of 50
       mismatch samples, 50 outputs are wrong at 10 ns and 19 at 100 ns. A transmission gate brings
       the node to 0.593 V in 1 ns. At 1.20 V and at the slow corner the node is 0.17 V and 0.10 V
       above the switching point after 1 ns.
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
     - Each slice joins its VSS rails with a Metal2 strap on Via1 and Metal1 tabs (FA_MIRROR at
       x = 5.28 um), and the configuration no longer declares VSS joined.
     - ``make metal-joined``: FA_MIRROR's VSS labels are one net through metals and vias alone, and
       the case with the strap removed fails. signoff's lvs passes that case too, because Magic joins
       the rails through the substrate, so ``tunedslice:lvs:FA_MIRROR`` carries a ``tool:`` reason.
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
     - PP_AND_FA drawn at 12 pitches. Not built: ``library:cell:PP_AND_FA``.
   * - C5
     - Metal3 jogs need obstructions and keep-outs at the edges
     - minor
     - An abstract without Metal3 obstructions lets a router cross a jog, and a jog 0.05 um from an
       edge would face a neighbour's at 0.10 um.
     - The LEF writer obstructs every drawn Metal1, Metal2 and Metal3 shape that is not a pin, so
       lef/FA_MIRROR.lef covers both jogs. Inner shapes keep at least half the least space from the
       edges.
     - signoff's lef check. The edge keep-out waits for slice_qa.drc (``library:deck:slice_qa.drc``).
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
