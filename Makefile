# Run from the project root. JOBS sets the machine-wide ngspice slots (default 2).

JOBS    ?= 2
FLAVOUR ?= all
BIN     := target/release/ledger-farad
LF      := $(BIN) --jobs $(JOBS)

.PHONY: help bin lib sample caps merge check-netlist check-methods report calibrate test signoff clean

.DEFAULT_GOAL := help

# A target whose command takes no cell list or flavour refuses them, rather than run on all.
refuse_choice = $(if $(CELLS)$(filter-out file undefined,$(origin FLAVOUR)),$(error make $@ takes neither CELLS nor FLAVOUR; make lib and make caps take them))

help:
	@echo 'make bin            build target/release/ledger-farad'
	@echo 'make lib            characterise every built cell (or CELLS=INVx1,NAND2xp33) in FLAVOUR=all|R|L|SL, then merge and copy to lib/tt/cells/'
	@echo 'make sample         the CI sample: removes build/cache and build/lib/tt/cells, then characterises NAND2xp33 and INVx1 in every flavour'
	@echo 'make caps CELLS=..  the pin capacitances alone of CELLS in FLAVOUR, the tables kept from the committed records'
	@echo 'make merge          every cell'"'"'s Liberty from its record, then the merged library of each flavour'
	@echo 'make check-netlist  the rewrite check of every cell of cells.toml'
	@echo 'make check-methods  the checks of methods 1 and 2'
	@echo 'make report         reports/pin-capacitance-tt.md and its figures, from the committed records and the driver runs of its part 3'
	@echo 'make calibrate      the time step per slew; overwrites decks/steps.toml'
	@echo 'make test           cargo test --release --locked'
	@echo 'make signoff        signoff run signoff/ledger-farad.toml'
	@echo 'make clean          removes build/'

bin:
	cargo build --release --locked

# Every built cell (cells.toml, built = true) of a flavour, or of all three; the records and
# every cell's Liberty, written from them by the merge, are then committed in lib/tt/cells/.
# The manifests stay in build/: they describe the files beside them there.
lib: bin
	$(LF) lib $(if $(CELLS),--cells $(CELLS)) --flavour $(FLAVOUR)
	$(LF) merge
	mkdir -p lib/tt/cells
	for f in build/lib/tt/cells/*.lib build/lib/tt/cells/*.json; do \
	  case $$f in *.manifest.json) ;; *) cp $$f lib/tt/cells/ ;; esac; \
	done

# The CI sample: NAND2xp33 and INVx1 in every flavour, tables and pin capacitances, from an
# empty cache, then the merge (the other built cells' records come from lib/tt/cells/).
SAMPLE := NAND2xp33,INVx1
sample: bin
	$(refuse_choice)
	@echo 'make sample: removing build/cache (every cached deck result) and build/lib/tt/cells (the built records and Liberty)'
	rm -rf build/cache build/lib/tt/cells
	$(LF) lib --cells $(SAMPLE) --flavour all
	$(LF) merge

# The pin capacitances alone of CELLS in FLAVOUR, the tables kept from the committed record, then
# the merge: the build of the end-to-end doubled-L fault, which must not rebuild a whole cell.
caps: bin
	$(if $(CELLS),,$(error make caps needs CELLS, e.g. CELLS=AOI221xp5))
	$(LF) lib --cells $(CELLS) --flavour $(FLAVOUR) --caps-only
	$(LF) merge

# Every cell's Liberty from its record through the writer, no simulation: the record in build/
# when its manifest matches the inputs now, else the committed one. Then the merged library of
# each flavour.
merge: bin
	$(refuse_choice)
	$(LF) merge

# The rewrite check over every cell of cells.toml in every flavour.
check-netlist: bin
	$(refuse_choice)
	$(LF) check-netlist

# Methods 1 and 2 against closed forms and fixtures, the junction form, method 1's frequency,
# method 2 against method 1 on NAND2xp33 and INVx1 in every flavour, BUFx8's Miller part, and
# every curve of method 1 in the committed records resolved.
check-methods: bin
	$(refuse_choice)
	$(LF) check-methods

# The pin capacitance report from the committed records, the shipped Liberty and the driver runs
# of its part 3; CI writes it again and fails when it differs from the committed one.
report: bin
	$(refuse_choice)
	$(LF) report

# Time step per slew; overwrites decks/steps.toml and prints it.
calibrate: bin
	$(refuse_choice)
	$(LF) calibrate

test:
	$(refuse_choice)
	cargo test --release --locked

signoff: bin
	$(refuse_choice)
	signoff run signoff/ledger-farad.toml

clean:
	rm -rf build
