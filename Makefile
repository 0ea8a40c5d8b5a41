# leasizer: gm/ID tables, netlists and layouts of the readout channel in IHP SG13G2

export RUSTUP_HOME ?= /root/.rustup
export PDK_ROOT ?= /opt/pdk
# the machine's shell may name another kit in PDK; the ngspice start-up file reads it
export PDK := ihp-sg13g2
CARGO ?= $(shell command -v cargo 2>/dev/null || echo /root/.cargo/bin/cargo)
PYTHON ?= python3
DESIGN ?= design/channel.toml
LIMITS = signoff/channel.limits.toml
LEASIZER = target/release/leasizer

# the reduced sweep behind the unit tests' tables in tests/cases/tables
REDUCED = --corner tt --length 1 --length 1.5 --vds 0.1 --vds 0.8 --vsb 0 --vsb 1

.PHONY: all tables tables-reduced test-tables plots sketch size sizes-built reset-window reset-window-built views netlist decks gds test signoff noise-seeds noise-long clean

# tables, op-amp sizes (committed to design/), netlists (committed to cells/), the noise
# bench (committed to benches/) and layouts
all: tables size netlist decks gds

$(LEASIZER): Cargo.toml Cargo.lock $(shell find src -name '*.rs')
	$(CARGO) build --release --locked

# gm/ID tables of both hv devices at every corner of the specification
tables: $(LEASIZER)
	$(LEASIZER) tables --limits $(LIMITS) --out build/tables --runs build/tables/runs

# the reduced tables, built for the rebuilt check against the committed ones
tables-reduced: $(LEASIZER)
	$(LEASIZER) tables --limits $(LIMITS) $(REDUCED) --out build/tables_reduced --runs build/tables_reduced/runs

test-tables: tables-reduced
	cp build/tables_reduced/*.tbl build/tables_reduced/triode.txt tests/cases/tables/

# op-amp, switch and unit sizes from the design targets and the tables
size: tables
	$(LEASIZER) size --design $(DESIGN) --limits $(LIMITS) --tables build/tables --out design/sizes.toml

# the sizes built afresh, for the rebuilt check against the committed ones
sizes-built: tables
	$(LEASIZER) size --design $(DESIGN) --limits $(LIMITS) --tables build/tables --out build/sizes.toml

# the reset loop's phase margin and frozen noise against S1's resistance (docs/switches.md)
reset-window-built: $(LEASIZER)
	$(LEASIZER) reset-window --limits $(LIMITS) --opamp cells/opamp.spice --out build/reset_window/window.txt

reset-window: reset-window-built
	cp build/reset_window/window.txt docs/reset_window.txt

# gm/ID plots of docs/gmid.md, at tt
plots: tables
	[ -x build/venv/bin/python ] || $(PYTHON) -m venv build/venv
	build/venv/bin/python -c 'import matplotlib' 2>/dev/null || build/venv/bin/pip install -q matplotlib
	build/venv/bin/python docs/gmid/plot_gmid.py --tables build/tables --out docs/gmid

# floorplan sketch of docs/layout.md: the op-amp's row cells stacked in the floorplan's order
PYTHON_EXE ?= python3
sketch: views
	$(PYTHON_EXE) docs/layout/sketch.py --gds build/gds --floorplan design/opamp_floorplan.toml --out docs/layout/floorplan.png

# built views only, for the rebuilt check against the committed netlists and noise bench
views: $(LEASIZER)
	$(LEASIZER) netlist --design $(DESIGN) --sizes design/sizes.toml --out build/cells
	$(LEASIZER) tile --design $(DESIGN) --sizes design/sizes.toml --out build/gds
	mkdir -p build/benches
	benches/noise_slots.sh benches/channel_noise.in > build/benches/channel_noise.sp

netlist: views
	cp build/cells/*.spice cells/

decks: views
	cp build/benches/channel_noise.sp benches/

gds: views

# Rust tests (the switch tests read the full tables), then the own layout checks on the built GDS
test: views tables
	$(CARGO) test --release --locked
	$(LEASIZER) check --design $(DESIGN) --sizes design/sizes.toml --gds build/gds

signoff: views tables-reduced sizes-built reset-window-built
	signoff run signoff/channel.toml

# channel_noise outside sign-off (docs/noise.md): five seeds at the 0.5 pF setting at tt and
# ff_hot, four runs at a time, and one run of 256 cycles at tt
noise-seeds:
	mkdir -p build/noise
	for corner in tt ff_hot; do for seed in 1 2 3 4 5; do echo $$corner $$seed 32 0; done; done \
		| xargs -P 4 -n 4 benches/noise_by_hand.sh | sort > build/noise/seeds.txt
	cat build/noise/seeds.txt

noise-long:
	mkdir -p build/noise
	benches/noise_by_hand.sh tt 1 256 0 > build/noise/long.txt
	cat build/noise/long.txt

clean:
	rm -rf build target
