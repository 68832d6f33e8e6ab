CI budget
=========

The CI budget is set in counts: samples, table points, vectors and processes. The seconds below are
measured on the extracted FA_MIRROR and turn those counts into core-minutes. They replace the
estimates of the plan's first budget table, which assumed 2 to 6 s for one ngspice run of a
28-transistor adder.

Measured figures
----------------

The figures are whole-process times on the development machine (``nproc`` reports 8). The first four
rows were taken on commit 7d766c5 as the median of several runs after one run that was not counted,
with the least and greatest run in brackets. ``bash bench/budget/run.sh`` extracts FA_MIRROR and times
one run of each deck in its own folder with ``/usr/bin/time``. The other rows are single runs on the
commit that they name.

.. list-table::
   :header-rows: 1

   * - Work
     - Command
     - Runs
     - Wall time
   * - One ngspice process that loads the typical models and the extracted FA_MIRROR, and stops
     - ``ngspice -b load_models.sp`` in ``build/budget/load_models``
     - 7
     - 0.25 s (0.21 to 0.26 s)
   * - One transient of 8 input vectors, 1 ns each, 5 ps step, typical corner
     - ``ngspice -b tran8.sp`` in ``build/budget/tran8``
     - 7
     - 1.16 s (0.77 to 1.20 s)
   * - The whole sign-off run of FA_MIRROR, with the 33 spec rows open
     - ``signoff run signoff/tunedslice.toml``
     - 3
     - 18.8 s (18.6 to 19.6 s), 54 s of processor time
   * - ``make sizing``
     - ``make sizing``
     - 2
     - 45 s and 53 s
   * - The three cases of the second review, at 25 C with the step capped (commit e42587d)
     - ``/usr/bin/time -f "%e s" bash bench/review/run.sh``
     - 1
     - 65.3 s
   * - The 31 cases of the metal-join deck, their KLayout runs in parallel on 8 workers (commit
       e42587d)
     - ``/usr/bin/time -f "%e s %U user" make metal-joined-test``
     - 1
     - 25.0 s, 160 s of user time. The 18 cases of the first version of the deck, run in series, took 81.3 s and 74 s
       of user time (one run on the tree before this change).
   * - The whole sign-off run of FA_MIRROR with the strap fault, in a clone outside the shared folder,
       where the lock check does not apply (commit e42587d)
     - ``/usr/bin/time -f "%e s %U user" signoff run signoff/tunedslice.toml``
     - 1
     - 53.0 s, 125 s of user time
   * - The kit comparison at one corner: kit cells extracted, four decks in parallel with the time step
       left free, typical corner (commit ceb34b6)
     - ``farm-bench -n 5 -- target/release/slicechar compare ...`` on the netlist and header of
       ``make kit-comparison``
     - 5
     - 4.3 s (4.0 to 4.6 s), 12.0 s of processor time
   * - The same four decks with the step capped at 1 ps, each corner, ``--jobs 2`` (commit 9ab7ba3)
     - ``slicechar timestep``
     - 1
     - 107 s and 111 s
   * - The kit comparison of a partial-product cell at one corner: kit cells extracted, the two
       64-step walks with ``--jobs 2``, typical corner, on the stand-in of PP_AND_FA (slicechar built
       from commit edd15e9)
     - ``farm-bench -n 5 -- target/release/slicechar compare --cell PP_AND_FA ... --jobs 2``
     - 5
     - 4.8 s (4.1 to 5.7 s), 8.2 s of processor time
   * - The kit comparison of FA_AMA2 at one corner: kit cells and FA_MIRROR extracted, the three
       walks with ``--jobs 2``, typical corner, on the stand-in of FA_AMA2 (the same build)
     - ``farm-bench -n 5 -- target/release/slicechar compare --cell FA_AMA2 ... --jobs 2``
     - 5
     - 5.0 s (4.1 to 5.9 s), 7.9 s of processor time
   * - The two 64-step walks of the PP_AND_FA stand-in with the step capped at 1 ps, typical corner,
       ``--jobs 2`` (the same build)
     - ``slicechar timestep``
     - 1
     - 64 s; the free walks took 3.1 and 3.4 s

   * - The settling bench of ARR4X4_PP_AND_FA at both corners, extraction included, with the
       tolerances of slicechar's comparison decks and the step left free (commit 25fb89f)
     - ``farm-bench -n 3 --warmup 0 -- signoff sim signoff/tunedslice.toml settle_ARR4X4_PP_AND_FA``
     - 3
     - 153 s (143 to 164 s), 291 s of processor time
   * - The same slow-corner deck of ARR4X4_FA_MIRROR with the step capped at 10 ps (commit d88c160)
     - ``ngspice -b deck.sp`` with the print step set to 10 ps
     - 1
     - 7 min 40 s, against 1 min 43 s for both corners left free
   * - ``make test`` with the four slices and four arrays: unit tests, metal-join, abutment,
       flattening and one sign-off run with five faults (commit 1067631)
     - ``time make test``
     - 1
     - 6 min 49 s, 25 min 41 s of user time; in the sign-off run, logic took 165 s, the spec rows
       (eight kit comparisons and settling runs) 235 s and the faults 57 s

   * - ``decks/array.drc`` on ARR4X4_PP_AND_FA and on ARR4X4_FA_MIRROR, nine rules (commit d7eea1b)
     - ``farm-bench -n 5 -- klayout -b -r decks/array.drc -rd input=build/gds/ARR4X4_PP_AND_FA.gds
       -rd cell=ARR4X4_PP_AND_FA``, and the same for ARR4X4_FA_MIRROR
     - 5 each
     - 3.46 s (2.43 to 3.53 s) and 2.58 s (2.37 to 3.17 s); KLayout started on an empty script took
       2.20 s (1.80 to 2.54 s) in the same way, so the rules take about a second
   * - ``decks/slice_qa.drc`` on PP_AND_FA, eight rules (commit d7eea1b)
     - ``farm-bench -n 5 -- klayout -b -r decks/slice_qa.drc ...``
     - 5
     - 2.68 s (2.22 to 2.95 s)
   * - Both decks on the four slices and four arrays, one after another (commit d7eea1b)
     - ``farm-bench -n 3 -- make slice-qa array-qa``
     - 3
     - 17.4 s (17.3 to 19.1 s)
   * - The 160 layout cases and 34 input cases of both decks, made and run on 8 workers (commit
       d7eea1b)
     - ``farm-bench -n 3 -- make decks-test``
     - 3
     - 63.2 s (63.1 to 64.8 s), 488 s of processor time
   * - Characterisation of the four slices at both corners: 82 ngspice processes (one for each of the
       37 arcs and one for the static figures of each slice, at each corner), 4,950 state transients
       over the table points (commit 7f0fd38, in ``make`` of ``.ci/run``)
     - ``slicechar liberty FA_MIRROR FA_AMA2 PP_AND_FA PP_NAND_FA`` in ``make lib``, 8 workers
     - 1
     - 183.8 s, 23.9 core-minutes of ngspice processes. Two runs that shared the cores with a sign-off
       run or with CI took 214 s (28.1 core-minutes) and 229 s (29.6 core-minutes)
   * - The same with the comparison benches' tolerances (reltol 1e-4, trtol 1), before they were
       changed
     - the same command
     - 1
     - 99.9 s, 12.9 core-minutes of ngspice processes
   * - signoff's liberty and arcs checks alone on the four slices at both corners (467 items), on the
       Liberty of commit 7f0fd38
     - ``signoff run signoff/tunedslice.toml --only liberty,arcs``
     - 1
     - 28.3 s, 168 s of user time; in a whole sign-off run, where other checks share the cores, arcs took
       266 s

The model load is a small part of a run, so grouping the points of an arc into one process saves
little time per point; it still bounds the process count.

Characterisation measures every side state at every table point, 99 state transients per point over
the four slices. The tighter tolerances cost about 1.8 to 2.3 times the run time of the comparison
benches' (doc/manual.rst, section Characterisation). Each window after an input edge lasts 5 ns and
twice the ramp, while the slowest delay in the tables is 1.48 ns, so the window is a lever too. The
plan's 11 cells would take about 180 core-minutes in this way, which is why candidate states are to
be chosen before a five-input cell is characterised (doc/design_review.rst, finding C1, and the
pending row ``library:budget:characterisation``).

CI wall time
------------

.. list-table::
   :header-rows: 1

   * - Landing
     - ``.ci/run`` on a clean clone, empty HOME
   * - FA_MIRROR with its views and sign-off (commit f167235)
     - 50 s
   * - FA_MIRROR with the substrate band, the VSS strap, ``make metal-joined`` and ``make abutment``
       (commit 7d766c5)
     - 83 s (200 s of processor time)
   * - The metal-join deck with its cases, slicegen's wiring check and the strap fault (commit
       e42587d)
     - 217 s (585 s of user time)
   * - The kit comparison at both corners in the sign-off run, slicechar's tests with ngspice, the
       re-sized FA_MIRROR in 16 pitches (commit 7b060f0)
     - 211 s (622 s of user time)
   * - FA_AMA2, PP_AND_FA, PP_NAND_FA and the four arrays with their kit comparisons, settling
       benches, five faults and the abutment stacks (commit be3c667)
     - 326 s (1,289 s of user time)
   * - ``decks/slice_qa.drc`` and ``decks/array.drc`` on every slice and array, their 194 cases, and
       the faults pin_off_pitch and rail_gap (commit b93128c)
     - 601 s (2,401 s of user time). The decks and their cases take about 85 s of it (the rows above),
       and the faults 80 s against 57 s before, because each new fault rebuilds the views of a copy.
       In this run signoff's logic check took 166 s and its spec rows 195 s; the logic check took
       144 s at be3c667. The spread of those two from run to run has not been measured.
   * - The characterisation of the four slices in ``make``, signoff's liberty and arcs checks on their
       Liberty at both corners, and the specify blocks (commit 7f0fd38)
     - 1,025 s. Characterisation took 184 s of it, and in the sign-off run arcs took 144 s, logic
       211 s, the spec rows 269 s and the faults 74 s, checks that run side by side.
   * - The slew tables at the greatest slew of each arc's states, and every Verilog model rebuilt
       (commit f97b089)
     - 904 s. Characterisation took 220.5 s of it (28.9 core-minutes), and in the sign-off run arcs
       took 180 s, logic 221 s, the spec rows 301 s and the faults 81 s.

Core-minutes of the planned work
--------------------------------

These are computed from the counts of the plan and the seconds above. None of this work is built yet,
so none of it is measured.

.. list-table::
   :header-rows: 1

   * - Work
     - Count
     - Seconds each, from the figures above
     - Core-minutes
   * - Monte Carlo at 1.20 V and 1.08 V
     - 10 cells, 150 samples, 24 vectors each
     - about 3.5 (three 8-vector transients)
     - about 90
   * - Monte Carlo at 0.60 V
     - 10 cells, 50 samples, 24 vectors each
     - about 35, if a 20 ns step at 0.60 V costs ten times a 2 ns step at 1.20 V (not measured)
     - about 290
   * - Sign-off of one more slice
     - 1 run
     - about 19, most of it drc and logic
     - under 1

The 0.60 V rows dominate. Their sequence length and step are the lever, and the Monte Carlo benches
are to be timed on FA_MIRROR before the other slices get theirs (``library:bench:monte_carlo``).

The walk of the kit comparison has the length of one Monte Carlo sample of an adder (24 single-input
changes, 2 ns each). With the time step left free it took 2.3 s at the typical corner and 1.9 s at the
slow corner on the re-sized FA_MIRROR, model load included (the walk deck's own time in ``slicechar
timestep`` on commit 9ab7ba3). That is below the 3.5 s assumed above for 1.20 V and 1.08 V. The 0.60 V
step has not been timed.

A cell with four inputs, such as the partial-product cells, needs a walk of 64 single-input changes.
The free 64-step walk of the PP_AND_FA stand-in took 3.1 to 3.4 s at the typical corner (the
``slicechar timestep`` row above), so the Monte Carlo rows above, which count 24 vectors for every
cell, are low for the partial-product cells.

The kit comparisons of FA_AMA2, PP_AND_FA and PP_NAND_FA add three benches of two corners each to the
sign-off run, about 5 s of wall time each with two workers by the stand-in rows above, and the four
arrays add a settling bench each, about 150 s of wall time and 290 s of processor time by the row
above. In the sign-off run of ``make test`` on commit 1067631 the eight benches of the spec rows took
235 s of wall time together. The comparison of FA_MIRROR writes the same decks as before the kinds
were added (``make kit-comparison`` on commit edd15e9), so its times above still hold.
