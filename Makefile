# tunedslice: `make` builds every view, `make test` runs the tests and one sign-off run.

CARGO ?= cargo
PYTHON ?= python3
SLICEGEN := target/release/slicegen
SOURCES := Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)
export PDK_ROOT ?= /opt/pdk

.PHONY: all views update-views test unit signoff clean

all: views

$(SLICEGEN): $(SOURCES)
	$(CARGO) build --release --locked

views: $(SLICEGEN) spec/template.toml
	$(SLICEGEN) views --template spec/template.toml --out build

# the committed LEF views, rebuilt; signoff's rebuilt check compares them in every run
update-views: views
	cp build/lef/*.lef lef/

test: unit signoff

unit:
	$(CARGO) test --release --locked

signoff: views
	signoff run signoff/tunedslice.toml; status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
