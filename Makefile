# leasizer: netlists and layouts of the readout channel in IHP SG13G2

export RUSTUP_HOME ?= /root/.rustup
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
CARGO ?= $(shell command -v cargo 2>/dev/null || echo /root/.cargo/bin/cargo)
DESIGN ?= design/channel.toml
LEASIZER = target/release/leasizer

.PHONY: all views netlist gds test signoff clean

# netlists (committed to cells/) and layouts of the default design
all: netlist gds

$(LEASIZER): Cargo.toml Cargo.lock $(shell find src -name '*.rs')
	$(CARGO) build --release --locked

# built views only, for the rebuilt check against the committed netlists
views: $(LEASIZER)
	$(LEASIZER) netlist --design $(DESIGN) --out build/cells
	$(LEASIZER) tile --design $(DESIGN) --out build/gds

netlist: views
	cp build/cells/*.spice cells/

gds: views

# Rust tests, then the own layout checks on the built GDS
test: views
	$(CARGO) test --release --locked
	$(LEASIZER) check --design $(DESIGN) --gds build/gds

signoff: views
	signoff run signoff/channel.toml

clean:
	rm -rf build target
