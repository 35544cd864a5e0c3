#-------------------------------------------------------------------------------
# Makefile  ibapixelsizer flow, tests and sign-off
#-------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CARGO    ?= cargo
BIN      := target/debug/ibapixelsizer
JOBS     ?= $(shell nproc)

# Another spec is sized into build/spec so that cells/ and the signed-off views in
# build/ stay those of the embedded default.
SPEC ?=
ifeq ($(strip $(SPEC)),)
SPEC_ARG  :=
BUILD_DIR := build
CELLS_DIR := cells
BENCH_DIR := benches
else
SPEC_ARG  := --spec $(SPEC)
BUILD_DIR := build/spec
CELLS_DIR := build/spec/cells
BENCH_DIR := build/spec/benches
endif
CELLS     := integrator sampler servo pixel biasgen

.PHONY: all bin tables pelgrom plots picture layers views size netlists layout check-trace check-sizes check-layout-rules test signoff clean

all: views

bin:
	$(CARGO) build --locked

#---- committed fixtures -------------------------------------------------------

# Not part of `make` or CI, which regenerates one table in its tests.
tables: bin
	$(BIN) characterise -j $(JOBS) --out data/gmid

pelgrom: bin
	$(BIN) fit-pelgrom -j $(JOBS) --samples 200 --out data

plots: bin
	$(BIN) plot-tables --tables data/gmid --out doc/plots

# the pixel's layout in the kit's colours, for the documents
picture: layout
	$(or $(PYTHON_EXE),python3) doc/scripts/render_layout.py $(BUILD_DIR)/gds/pixel.gds pixel doc/pictures/pixel_layout.png 400

#---- views --------------------------------------------------------------------

size: bin
	mkdir -p $(BUILD_DIR)
	$(BIN) size $(SPEC_ARG) --tables data/gmid --pelgrom data/pelgrom.toml --out $(BUILD_DIR)/sizes.toml

netlists: size
	$(BIN) emit-netlists --sizes $(BUILD_DIR)/sizes.toml --out $(CELLS_DIR) --benches $(BENCH_DIR)

layout: size
	$(BIN) emit-layout --sizes $(BUILD_DIR)/sizes.toml --build $(BUILD_DIR)

views: netlists layout

#---- checks -------------------------------------------------------------------

check-trace: netlists
	$(BIN) check-trace --sizes $(BUILD_DIR)/sizes.toml $(foreach c,$(CELLS),--netlist $(CELLS_DIR)/$(c).spice)

check-sizes: size
	$(BIN) check-sizes --sizes $(BUILD_DIR)/sizes.toml --runs $(BUILD_DIR)/runs/check-sizes -j 2

# the rule script's layer table, from src/tech.rs
layers: bin
	$(BIN) emit-layers --out rules/sg13g2_layers.csv

# The table is rewritten first, so that the script reads the layers of the tool
# that drew the layout; tests/rules.rs fails on a stale committed table.
check-layout-rules: layout layers
	$(or $(PYTHON_EXE),python3) rules/pixel_rules.py $(BUILD_DIR)/gds/pixel.gds pixel

test: bin
	$(CARGO) test --locked -- --test-threads=2
	$(MAKE) check-trace check-sizes

signoff: views
	signoff run signoff/pixel.toml

clean:
	rm -rf build
