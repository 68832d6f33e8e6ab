# tunedslice: `make` builds every view, `make test` runs the tests and one sign-off run.

CARGO ?= cargo
PYTHON ?= python3
KLAYOUT_PYTHON ?= /opt/eda/bin/python3
# every [[cell]] of the sign-off configuration; the project's decks run on each
CELLS := $(shell $(KLAYOUT_PYTHON) -c 'import tomllib; print(*(cell["name"] for cell in tomllib.load(open("signoff/tunedslice.toml", "rb"))["cell"]))')
# the slices of the template's port plans; every other [[cell]] is an array of slices
SLICES := $(shell $(KLAYOUT_PYTHON) -c 'import tomllib; print(*(cell for family in tomllib.load(open("spec/template.toml", "rb"))["ports"].values() for cell in family["cells"]))')
ARRAYS := $(filter-out $(SLICES),$(CELLS))
SLICEGEN := target/release/slicegen
SLICECHAR := target/release/slicechar
SOURCES := Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)
export PDK_ROOT ?= /opt/pdk

.PHONY: all views slices update-views lib update-lib step-study test unit metal-joined metal-joined-test decks slice-qa array-qa decks-test abutment flattening sizing sweep kit-comparison signoff clean

all: views lib

$(SLICEGEN): $(SOURCES)
	$(CARGO) build --release --locked

views: $(SLICEGEN) spec/template.toml spec/sizes.toml
	$(SLICEGEN) views --template spec/template.toml --sizes spec/sizes.toml --out build

# the slices alone, without the arrays that slicegen checks and writes from them
slices: $(SLICEGEN) spec/template.toml spec/sizes.toml
	$(SLICEGEN) views --no-arrays --template spec/template.toml --sizes spec/sizes.toml --out build

# the committed LEF views and the arrays' CDL and Verilog, rebuilt; signoff's rebuilt check compares
# them in every run
update-views: views
	cp build/lef/*.lef lef/
	cp build/cells/*.cdl build/cells/*.v cells/

# the slices characterised at both corners on the netlists that signoff extract writes, into
# build/lib/CORNER/tunedslice.lib with a report of each arc beside it, and the slices' Verilog models
# with their specify blocks from the committed typical Liberty, into build/verilog beside the arrays'
# models; signoff's rebuilt check compares both with the committed files, every model of cells/ included
lib: views
	signoff extract signoff/tunedslice.toml $(SLICES)
	$(SLICECHAR) liberty $(SLICES)
	$(SLICECHAR) verilog --lib lib/typ_1p20V_25C/tunedslice.lib $(SLICES)
	cp $(foreach cell,$(ARRAYS),build/cells/$(cell).v) build/verilog/

# the solver study behind the characterisation's tolerances, on one arc deck of make lib, in
# build/step_study/report.txt (not part of make test)
step-study:
	$(PYTHON) bench/char/step_study.py build/char/typ_1p20V_25C/FA_MIRROR/X_S_pos/deck.sp build/step_study

# the Liberty just built copied into lib/, and the Verilog models' specify blocks written again from it
update-lib: lib
	@for folder in build/lib/*/; do corner=$$(basename $$folder); mkdir -p lib/$$corner; \
	  cp $$folder/tunedslice.lib lib/$$corner/tunedslice.lib; done
	$(SLICECHAR) verilog --lib lib/typ_1p20V_25C/tunedslice.lib $(SLICES)
	cp $(foreach cell,$(SLICES),build/verilog/$(cell).v) cells/

test: unit metal-joined metal-joined-test decks abutment flattening signoff

unit:
	$(CARGO) test --release --locked
	$(PYTHON) -m unittest discover -s bench/sizing -p 'test_*.py'
	$(PYTHON) -m unittest discover -s bench/arrays -p 'test_*.py'
	$(PYTHON) -m unittest discover -s bench/char -p 'test_*.py'
	klayout -b -r tests/cases/test_template_reader.rb
	klayout -b -r tests/cases/test_deck_rules.rb
	$(KLAYOUT_PYTHON) -m unittest discover -s tests/cases -p 'test_deck_cases.py'

# every net that the kit's LVS joins through diffusion, wells, ties or labels must be one piece of
# metal, which signoff's lvs does not judge. Every cell runs before the status is given, and a
# layout that is no [[cell]] stops the target, because it would go unchecked.
metal-joined: views
	@test -n "$(strip $(CELLS))" || { echo "metal-joined: no [[cell]] read from signoff/tunedslice.toml" >&2; exit 2; }
	@for gds in build/gds/*.gds; do cell=$$(basename $$gds .gds); case " $(CELLS) " in *" $$cell "*) ;; \
	  *) echo "metal-joined: $$gds is no [[cell]] of signoff/tunedslice.toml" >&2; exit 2;; esac; done
	@status=0; for cell in $(CELLS); do \
	  mkdir -p build/decks/$$cell; \
	  klayout -b -r decks/metal_joined.lvs -rd input=build/gds/$$cell.gds -rd cell=$$cell \
	    -rd report=build/decks/$$cell/metal_joined.lyrdb || status=1; \
	done; exit $$status

metal-joined-test: views
	$(KLAYOUT_PYTHON) tests/cases/test_metal_joined.py build/gds/FA_MIRROR.gds build/metal_joined

# the project's layout decks: slice_qa.drc on every slice and array.drc on every array of
# signoff/tunedslice.toml, then each deck on its cases. Every cell runs before the status is given, and
# a slice of the template that is no [[cell]] stops the target, because it would go unchecked.
decks: slice-qa array-qa decks-test

slice-qa: views
	@test -n "$(strip $(SLICES))" || { echo "slice-qa: no slice read from spec/template.toml" >&2; exit 2; }
	@for cell in $(SLICES); do case " $(CELLS) " in *" $$cell "*) ;; \
	  *) echo "slice-qa: $$cell is no [[cell]] of signoff/tunedslice.toml" >&2; exit 2;; esac; done
	@status=0; for cell in $(SLICES); do \
	  mkdir -p build/decks/$$cell; \
	  klayout -b -r decks/slice_qa.drc -rd input=build/gds/$$cell.gds -rd cell=$$cell -rd cdl=cells/$$cell.cdl \
	    -rd report=build/decks/$$cell/slice_qa.lyrdb || status=1; \
	done; exit $$status

array-qa: views
	@test -n "$(strip $(ARRAYS))" || { echo "array-qa: no array among the [[cell]] entries" >&2; exit 2; }
	@status=0; for cell in $(ARRAYS); do \
	  mkdir -p build/decks/$$cell; \
	  klayout -b -r decks/array.drc -rd input=build/gds/$$cell.gds -rd cell=$$cell \
	    -rd report=build/decks/$$cell/array.lyrdb || status=1; \
	done; exit $$status

# the cases of tests/cases/slice_qa.toml and array.toml, made from the drawn layouts
decks-test: views
	$(KLAYOUT_PYTHON) tests/cases/deck_cases.py slice_qa tests/cases/slice_qa.toml build/gds build/cases/slice_qa
	$(KLAYOUT_PYTHON) tests/cases/deck_cases.py array tests/cases/array.toml build/gds build/cases/array

# every slice tiled with itself and with kit rows must be clean in the kit's decks, and so must the two
# families stacked as a tile stacks them; each must fail once two rows stand one grid step apart
RIPPLE_GDS := build/gds/FA_MIRROR.gds build/gds/FA_AMA2.gds
PRODUCT_GDS := build/gds/PP_AND_FA.gds build/gds/PP_NAND_FA.gds
abutment: views
	$(KLAYOUT_PYTHON) tests/cases/abut_kit_rows.py build/gds/FA_MIRROR.gds build/abutment
	$(KLAYOUT_PYTHON) tests/cases/abut_kit_rows.py build/gds/FA_MIRROR.gds build/abutment_gap --gap 5; test $$? -eq 3
	$(KLAYOUT_PYTHON) tests/cases/abut_kit_rows.py build/gds/FA_AMA2.gds build/abutment_fa_ama2
	$(KLAYOUT_PYTHON) tests/cases/abut_kit_rows.py build/gds/PP_AND_FA.gds build/abutment_pp_and_fa
	$(KLAYOUT_PYTHON) tests/cases/abut_kit_rows.py build/gds/PP_NAND_FA.gds build/abutment_pp_nand_fa
	$(KLAYOUT_PYTHON) tests/cases/abut_families.py build/abutment_families $(RIPPLE_GDS) --over $(PRODUCT_GDS)
	$(KLAYOUT_PYTHON) tests/cases/abut_families.py build/abutment_families_gap $(RIPPLE_GDS) --over $(PRODUCT_GDS) --gap 5; test $$? -eq 3
	$(KLAYOUT_PYTHON) tests/cases/test_abut_families.py build/gds/FA_MIRROR.gds build/gds/ARR4X4_FA_MIRROR.gds build/abutment_families_cases

# the array that geom places, flattened by geom, against KLayout's flattening of the written GDS
flattening: views
	$(SLICEGEN) flat ARR4X4_FA_MIRROR --out build/flat/ARR4X4_FA_MIRROR.txt
	$(KLAYOUT_PYTHON) tests/cases/compare_flat.py build/gds/ARR4X4_FA_MIRROR.gds ARR4X4_FA_MIRROR build/flat/ARR4X4_FA_MIRROR.txt
	$(KLAYOUT_PYTHON) tests/cases/test_compare_flat.py build/gds/ARR4X4_FA_MIRROR.gds ARR4X4_FA_MIRROR build/flat/ARR4X4_FA_MIRROR.txt build/flat/cases

# the figures behind doc/sizing.rst, measured with ngspice in build/sizing
sizing:
	$(PYTHON) bench/sizing/sizing.py
	@cat build/sizing/report.txt

# the kit comparison benches of the sign-off configuration at both corners, without a sign-off;
# every bench runs before the status is given
KIT_BENCHES := kit_comparison kit_comparison_FA_AMA2 kit_comparison_PP_AND_FA kit_comparison_PP_NAND_FA
kit-comparison: views
	@status=0; for bench in $(KIT_BENCHES); do signoff sim signoff/tunedslice.toml $$bench || status=1; done; exit $$status

signoff: views
	@test -f build/lib/typ_1p20V_25C/tunedslice.lib -a -f build/lib/slow_1p08V_125C/tunedslice.lib || \
	  { echo "signoff: no Liberty under build/lib to compare with lib/; make (or make lib) builds it" >&2; exit 2; }
	signoff run signoff/tunedslice.toml; status=$$?; \
	echo; echo "The Liberty's delays and slews against signoff's ngspice runs (bench/char/arc_errors.py):"; \
	$(PYTHON) bench/char/arc_errors.py build/signoff/tunedslice/report.json || status=1; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# FA_MIRROR's sizing variants drawn, extracted and compared with the kit's full adder in build/sweep;
# SWEEP_WIDTH sets the family width in um (default: the template's)
sweep: $(SLICEGEN)
	$(PYTHON) bench/sizing/sweep.py $(if $(SWEEP_WIDTH),--width $(SWEEP_WIDTH))

clean:
	rm -rf build

# FA_AMA2's sizing variants drawn, extracted and simulated on the carry-to-sum path in build/ama2_sweep
.PHONY: sweep-ama2
sweep-ama2: $(SLICEGEN)
	$(PYTHON) bench/sizing/ama2_sweep.py

# PP_AND_FA's and PP_NAND_FA's partial-product gate variants drawn, extracted and compared with the kit
# references in build/pp_sweep
.PHONY: sweep-pp
sweep-pp: $(SLICEGEN)
	$(PYTHON) bench/sizing/pp_sweep.py
