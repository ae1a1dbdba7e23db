# Run from the project root. JOBS sets the machine-wide ngspice slots (default 2).

JOBS    ?= 2
FLAVOUR ?= all
BIN     := target/release/ledger-farad
LF      := $(BIN) --jobs $(JOBS)

.PHONY: all bin lib sample caps merge check-netlist check-methods calibrate test signoff clean

all: sample

bin:
	cargo build --release --locked

# Every built cell (cells.toml, built = true) of a flavour, or of all three; the records and
# every cell's Liberty, written from them by the merge, are then committed in lib/tt/cells/.
# The manifests stay in build/: they describe the files beside them there.
lib: bin
	$(LF) lib --flavour $(FLAVOUR)
	$(LF) merge
	mkdir -p lib/tt/cells
	for f in build/lib/tt/cells/*.lib build/lib/tt/cells/*.json; do \
	  case $$f in *.manifest.json) ;; *) cp $$f lib/tt/cells/ ;; esac; \
	done

# The CI sample: NAND2xp33 and INVx1 in every flavour, tables and pin capacitances, from an
# empty cache, then the merge (the other built cells' records come from lib/tt/cells/).
SAMPLE := NAND2xp33,INVx1
sample: bin
	rm -rf build/cache build/lib/tt/cells
	$(LF) lib --cells $(SAMPLE) --flavour all
	$(MAKE) merge

# The pin capacitances alone of CELLS in FLAVOUR, the tables kept from the committed record, then
# the merge: the build of the end-to-end doubled-L fault, which must not rebuild a whole cell.
caps: bin
	$(LF) lib --cells $(CELLS) --flavour $(FLAVOUR) --caps-only
	$(MAKE) merge

# Every cell's Liberty from its record through the writer, no simulation: the record in build/
# when its manifest matches the inputs now, else the committed one. Then the merged library of
# each flavour.
merge: bin
	$(LF) merge

# The rewrite check over every cell of cells.toml in every flavour.
check-netlist: bin
	$(LF) check-netlist

# Methods 1 and 2 against closed forms and fixtures, the junction form, method 1's frequency,
# method 2 against method 1 on NAND2xp33 and INVx1 in every flavour, BUFx8's Miller part, and
# every curve of method 1 in the committed records resolved.
check-methods: bin
	$(LF) check-methods

# Time step per slew; writes decks/steps.toml.
calibrate: bin
	$(LF) calibrate

test:
	cargo test --release --locked

signoff: bin
	signoff run signoff/ledger-farad.toml

clean:
	rm -rf build
