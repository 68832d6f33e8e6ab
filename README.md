# tunedslice

tunedslice is a library of pitch-matched arithmetic slices for IHP SG13G2, drawn by a Rust generator.
A slice is a rectangle a whole number of 0.48 um pitches wide and two kit rows (7.56 um) high, with VSS
rails on its top and bottom edges, VDD on its middle line, its wells tied inside, and its signal pins on
fixed Metal2 tracks (top and bottom edges) and Metal3 tracks (left and right edges). Slices of one family
abut on all four sides without spacing, so a multiplier array is a grid of slices with no routing.

The slices are full custom, built from the kit's `sg13_lv_nmos` and `sg13_lv_pmos` at 1.2 V. No kit cell
is copied, renamed or placed in a slice.

| Cell | Circuit | Family | Width | State |
|---|---|---|---|---|
| FA_MIRROR | 28-transistor mirror adder, carry stage re-sized against its extracted load | ripple carry | 16 pitches | drawn and characterised; passes signoff's drc, lvs, pex, lef, original, logic, liberty and arcs checks, the metal-join deck and the slice deck; against the kit's full adder it takes 0.82 of the energy per input change but 1.5 times the four-bit ripple delay (doc/kit_comparison.rst) |
| FA_AMA2 | approximate mirror adder 2 (CO = X, S = CI AND (NOT X OR Y)), 14 transistors as drawn | ripple carry | 16 pitches | drawn; passes the same checks; 0.81 of the kit adder's slowest delay and 0.36 of its energy |
| PP_AND_FA | AND partial product (NAND2 and inverter) and FA_MIRROR's mirror adder with one finger, 34 transistors | partial product | 16 pitches | drawn; passes the same checks; 1.5 times the slowest delay and 0.83 of the energy of the kit adder with sg13g2_and2_1 |
| PP_NAND_FA | NAND partial product and FA_MIRROR's mirror adder with one finger, 32 transistors | partial product | 16 pitches | drawn; passes the same checks; 1.6 times the slowest delay and 0.79 of the energy of the kit adder with sg13g2_nand2_1 |
| ARR4X4_FA_MIRROR, ARR4X4_FA_AMA2, ARR4X4_PP_AND_FA, ARR4X4_PP_NAND_FA | 4 x 4 of one slice with a one-pitch end-cap column that joins the VDD rails | array | 65 pitches | drawn; pass the same checks and the array deck; their LVS shows that every pin meets its partner across each abutment (doc/manual.rst, section Arrays) |

Everything the plan holds that is not built or not met yet is listed in `signoff/pending`.

## Building and testing

On a fresh clone:

    make
    make test

`make` builds the generator and every view under `build/` (GDS, LEF, and the Liberty of both corners with
the Verilog models' specify blocks). `make test` runs the unit tests,
the project's own layout checks (the metal-join deck, the slice and array decks with their cases, the
abutment and flattening tests) and one sign-off run, which also runs the kit comparison at both corners
and the planted faults, then prints `signoff/pending`.

| Target | What it does |
|---|---|
| `make unit` | Rust tests (template, sizes, GDS read-back, LEF, device placement, the family width, the generator's wiring check and every track position of the template; the arrays' netlists, logic model, vectors, placement, pins and views; slicechar's runner, decks and measurements, its arcs, conditions, Liberty reader and writer, specify writer, and the characterisation of a stub adder with ngspice), the tests of `bench/sizing` and `bench/char`, the decks' template reader and shared rule code (`tests/cases/test_template_reader.rb`, `test_deck_rules.rb`) and the deck case runner (`tests/cases/test_deck_cases.py`) |
| `make metal-joined` | `decks/metal_joined.lvs` on every `[[cell]]` of `signoff/tunedslice.toml`: each net that the kit's LVS joins through diffusion, wells, ties or labels is one piece of metal |
| `make metal-joined-test` | the cases of the metal-join deck, made from the drawn FA_MIRROR |
| `make decks` | `make slice-qa`, `make array-qa` and `make decks-test` |
| `make slice-qa` | `decks/slice_qa.drc` on every slice of the template's port plans: outline, rails, pins on their tracks, nothing past the outline, the edge keep-out, wells, ties and the VSS strap, each read from `spec/template.toml` |
| `make array-qa` | `decks/array.drc` on every other `[[cell]]`: slices on the pitch and row grid, tiling, continuous rails and NWell, pins met across every inner edge, the array's pins on its outline |
| `make decks-test` | both decks on the cases of `tests/cases/slice_qa.toml` and `tests/cases/array.toml`, made from the drawn layouts; fails on any unexpected verdict |
| `make abutment` | each slice tiled with itself and with kit rows, and the two families stacked as in a tile, clean in the kit's main and maximal DRC decks |
| `make flattening` | the array as geom flattens it against KLayout's flattening of the written GDS, and the cases of that comparison |
| `make signoff` | one `signoff run`, then the pending list |
| `make sizing` | the ngspice figures of the unit rule in `doc/sizing.rst` (not part of `make test`) |
| `make sweep` | FA_MIRROR's sizing variants drawn, extracted and compared with the kit's full adder, in `build/sweep/report.txt` (not part of `make test`) |
| `make sweep-ama2` | FA_AMA2's sizing variants drawn, extracted and timed on its carry-to-sum path, in `build/ama2_sweep` (not part of `make test`) |
| `make sweep-pp` | the partial-product gate variants of PP_AND_FA and PP_NAND_FA drawn, extracted and compared with the kit references, in `build/pp_sweep/report.txt` (not part of `make test`) |
| `make kit-comparison` | the four kit comparison benches alone, at both corners (`signoff sim`; `make signoff` runs them too) |
| `make lib` | the four slices characterised at both corners on the netlists of `signoff extract`, into `build/lib/CORNER/tunedslice.lib` with a report of every arc, and the slices' Verilog models with their specify blocks from the committed typical Liberty, into `build/verilog` (part of `make`; about 3.5 minutes on 8 cores) |
| `make update-lib` | copies the Liberty just built into `lib/`, and writes the slices' specify blocks again from it into `cells/` |
| `make step-study` | the solver study behind the characterisation's tolerances, on one arc deck of `make lib` (not part of `make test`) |
| `make slices` | the slices alone, without their arrays |
| `make update-views` | copies the rebuilt LEF views into `lef/`, and the arrays' CDL and Verilog into `cells/` |

## Tools

The project needs these tools on the path: `signoff`, cargo with a Rust toolchain, make, python3,
ngspice, KLayout, Magic and Netgen, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
`.ci/run` installs the Debian packages it uses and fetches the Rust crates named in `Cargo.lock`.

`signoff` is the project's sign-off: it extracts each layout, runs the kit's DRC, compares layout and
schematic, checks the LEF abstracts and the Liberty, and simulates the extracted netlists at both corners of
`signoff/tunedslice.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
While `signoff/pending` holds rows, a clean run ends in `SIGNOFF OPEN`, and `make test` fails on
`SIGNOFF FAIL` or `SIGNOFF ERROR`. `signoff/tunedslice.limits.toml` is a copy of the locked
specification and is never edited here.

## Repository

| Path | Contents |
|---|---|
| crates/geom | rectangles, paths, labels, instances and arrays; the GDS stream writer and the LEF writer |
| crates/slicegen | SG13G2 layers and rule values, the template and sizes readers, device strips, one module per slice, the 4 x 4 arrays with their netlists, logic model and vectors, the family width from PP_AND_FA's device placement (binary `slicegen`: `views`, `widths`, `vectors`, `steps`, `flat`) |
| crates/slicechar | the ngspice runner, the kit comparison, characterisation and the Liberty writer, and the Verilog specify writer (binary `slicechar`: `compare`, `timestep`, `liberty`, `verilog`) |
| spec/template.toml | every number of the slice frame, and the port plan of each family |
| spec/sizes.toml | the transistor widths and fingers of FA_MIRROR and FA_AMA2, and the partial-product gates' widths |
| cells/ | CDL written from each circuit, and Verilog models; the slices' specify blocks are written by `slicechar verilog` from the typical Liberty, and the arrays' CDL and Verilog by slicegen from the port plans, each marked as generated |
| lef/ | committed LEF abstracts, rebuilt by `make update-views` and compared in every sign-off run |
| lib/ | the committed Liberty of each corner (`lib/CORNER/tunedslice.lib`), written by `slicechar liberty`, copied by `make update-lib` and compared in every sign-off run |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| decks/ | the project's own layout checks: `slice_qa.drc`, `array.drc` and `metal_joined.lvs`, with the template reader and the report helpers they share |
| bench/ | ngspice benches: sizing and its sweeps, the kit references, the arrays' settling bench, the review cases, the budget figures |
| tests/cases/ | the decks' case manifests and their runner, and the scripts that make test layouts from the drawn slices at test time |
| doc/ | the reference manual, sizing, the kit comparison, the design review table, the budget |

The GDS writer is tested by reading its streams back with the gds21 crate and comparing every cell,
shape, label, instance and array (`cargo test -p geom`). gds21 reads every element kind that the writer
makes, so no second reader is used.
