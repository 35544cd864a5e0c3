# ibapixelsizer: the flow. `make` runs the main job on the embedded default spec
# (specs/pixel.toml): size, netlists, layout. `make test` runs every test.
# `make signoff` judges the views with the machine's `signoff` command; `make tables`
# `make pelgrom` and `make plots` remake the committed tables, the Pelgrom fit and the plots.
# Every stage runs each time; each one takes seconds.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CARGO ?= cargo
BIN := target/debug/ibapixelsizer

.PHONY: all bin tables pelgrom plots views size netlists layout check-trace test signoff clean

all: views

bin:
	$(CARGO) build --locked

# The gm/ID tables are committed fixtures (data/gmid); `make tables` remakes all 20
# (not part of `make` or CI, which regenerates one in its tests). JOBS workers.
JOBS ?= $(shell nproc)
tables: bin
	$(BIN) characterise -j $(JOBS) --out data/gmid

# The Pelgrom fit (data/pelgrom.toml, data/pelgrom_samples.csv), a committed fixture.
pelgrom: bin
	$(BIN) fit-pelgrom -j $(JOBS) --samples 200 --out data

plots: bin
	$(BIN) plot-tables --tables data/gmid --out docs/plots

size: bin
	$(BIN) size --tables data/gmid --pelgrom data/pelgrom.toml --out build/sizes.toml

netlists: size
	$(BIN) emit-netlists --sizes build/sizes.toml --out cells

layout: size
	$(BIN) emit-layout --sizes build/sizes.toml --build build

views: netlists layout

# Every size in the emitted netlist has its trace entry (an own check; the fault
# trace_entry_dropped in signoff/pixel.toml is caught here).
check-trace: netlists
	$(BIN) check-trace --sizes build/sizes.toml --netlist cells/integrator.spice

test: bin
	$(CARGO) test --locked -- --test-threads=2
	$(MAKE) check-trace

signoff: views
	signoff run signoff/pixel.toml

clean:
	rm -rf build
