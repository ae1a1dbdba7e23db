# ledger-farad: build, characterise, merge, check (architecture, sections 3 and 7).
# Run from the project root. JOBS sets the machine-wide ngspice slots (default 2).

JOBS    ?= 2
FLAVOUR ?= all
BIN     := target/release/ledger-farad
LF      := $(BIN) --jobs $(JOBS)

.PHONY: all bin lib sample caps merge check-netlist calibrate test signoff clean

all: sample

bin:
	cargo build --release --locked

# Every built cell (cells.toml, built = true) of a flavour, or of all three; the per-cell Liberty
# and its record are then committed in lib/tt/cells/.
lib: bin
	$(LF) lib --flavour $(FLAVOUR)
	mkdir -p lib/tt/cells
	cp build/lib/tt/cells/*.lib build/lib/tt/cells/*.json lib/tt/cells/
	$(MAKE) merge

# The CI sample: NAND2xp33 and INVx1 in every flavour, tables and pin capacitances, from an
# empty cache, then the merge (the other built cells come from lib/tt/cells/, DR-1).
SAMPLE := NAND2xp33,INVx1
sample: bin
	rm -rf build/cache build/lib/tt/cells
	$(LF) lib --cells $(SAMPLE) --flavour all
	$(MAKE) merge

# The pin capacitances alone of CELLS in FLAVOUR, the tables kept from lib/tt/cells/, then the
# merge: the build of the end-to-end doubled-L fault, which must not rebuild a whole cell (DR-7).
caps: bin
	$(LF) lib --cells $(CELLS) --flavour $(FLAVOUR) --caps-only
	$(MAKE) merge

# Per cell, build/ if rebuilt, else lib/tt/cells/ (DR-1).
merge: bin
	$(LF) merge

# The rewrite check over every cell of cells.toml in every flavour (DR-12).
check-netlist: bin
	$(LF) check-netlist

# Time step per slew (DR-14); writes decks/steps.toml.
calibrate: bin
	$(LF) calibrate

test:
	cargo test --release --locked

signoff: bin
	signoff run signoff/ledger-farad.toml

clean:
	rm -rf build
