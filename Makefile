# tunedslice: `make` builds every view, `make test` runs the tests and one sign-off run.

CARGO ?= cargo
PYTHON ?= python3
KLAYOUT_PYTHON ?= /opt/eda/bin/python3
SLICEGEN := target/release/slicegen
SOURCES := Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)
export PDK_ROOT ?= /opt/pdk

.PHONY: all views update-views test unit metal-joined abutment sizing signoff clean

all: views

$(SLICEGEN): $(SOURCES)
	$(CARGO) build --release --locked

views: $(SLICEGEN) spec/template.toml
	$(SLICEGEN) views --template spec/template.toml --out build

# the committed LEF views, rebuilt; signoff's rebuilt check compares them in every run
update-views: views
	cp build/lef/*.lef lef/

test: unit metal-joined abutment signoff

unit:
	$(CARGO) test --release --locked
	$(PYTHON) -m unittest discover -s bench/sizing -p 'test_*.py'

# every port one net through metals and vias alone, which signoff's lvs does not judge, and the cases
# of that check
metal-joined: views
	$(KLAYOUT_PYTHON) decks/metal_joined.py build/gds/FA_MIRROR.gds FA_MIRROR
	$(KLAYOUT_PYTHON) tests/cases/test_metal_joined.py build/gds/FA_MIRROR.gds build/metal_joined

# FA_MIRROR tiled with itself and with kit rows must be clean in the kit's decks, and must fail
# once the kit rows stand one grid step off
abutment: views
	$(KLAYOUT_PYTHON) tests/cases/abut_kit_rows.py build/gds/FA_MIRROR.gds build/abutment
	$(KLAYOUT_PYTHON) tests/cases/abut_kit_rows.py build/gds/FA_MIRROR.gds build/abutment_gap --gap 5; test $$? -eq 3

# the figures behind doc/sizing.rst, measured with ngspice in build/sizing
sizing:
	$(PYTHON) bench/sizing/sizing.py
	@cat build/sizing/report.txt

signoff: views
	signoff run signoff/tunedslice.toml; status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
