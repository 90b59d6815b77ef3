KIT ?= sky130
PYTHON ?= python3
BUILD := build/$(KIT)
BLOCK := blocks/rx/$(KIT)
CELLS := rx_frontend rx_channel
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: rx check schematics netlists layout benches tables size emit verify verify-quick signoff results crossings offsets samples met bench-tables test clean

# MAIN JOB
rx: signoff

# SCHEMATICS AND NETLISTS
schematics:
	$(PYTHON) -m lacrxsizer.schematic $(BLOCK)/sizes.json $(BLOCK)

netlists: schematics
	mkdir -p $(BUILD)/netlist $(HOME)/.xschem
	for cell in $(CELLS); do \
	  xschem -n -s -q -x --rcfile $(BLOCK)/xschemrc --preinit 'set top_is_subckt 1' \
	    --tcl 'set undo_type memory' -o $(BUILD)/netlist -N $$cell.spice $(BLOCK)/$$cell.sch || exit 1; \
	  grep -q "^\.subckt $$cell " $(BUILD)/netlist/$$cell.spice || { echo "$$cell.spice has no .subckt $$cell"; exit 1; }; \
	done

# LAYOUT
layout:
	SIZES=$(BLOCK)/sizes.json OUT=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) blocks/rx/layout/build.tcl

# BENCHES
benches:
	$(PYTHON) -m lacrxsizer.benches benches

# GM/ID TABLES
# Both kits' tables, whatever KIT is, under build/tables/KIT.
LACRXSIZER ?= lacrxsizer
TABLE_KITS := sky130A ihp-sg13g2

tables:
	for kit in $(TABLE_KITS); do $(LACRXSIZER) tables --kit $$kit || exit 1; done

# SIZED CHANNEL
# The package runs as python -m from the project's root, so that a copy of the
# project (a planted fault) runs its own code. size goes on past a missed
# requirement and lists it in the files; verify then passes only while its
# misses are exactly the miss:verify: rows of signoff/pending.
SIZE_KIT ?= sky130A
SIZED = build/size/rx16-$(SIZE_KIT)
EMITTED = build/rx-$(SIZE_KIT)
MC ?= 40

size:
	$(PYTHON) -m lacrxsizer size examples/rx16.yaml --kit $(SIZE_KIT) --keep-unmet

emit:
	$(PYTHON) -m lacrxsizer emit --xschem $(EMITTED) --kit $(SIZE_KIT) --sizes $(SIZED)

verify: emit
	$(PYTHON) -m lacrxsizer verify $(EMITTED) --mc $(MC) --listed signoff/pending

verify-quick: emit
	$(PYTHON) -m lacrxsizer verify $(EMITTED) --quick --mc 0 --listed signoff/pending

# SIGN-OFF
signoff: netlists layout
	signoff run signoff/$(KIT).toml

# RESULTS TABLE
# HEAD and the tree are noted before signoff starts, because an edit made during
# the five-minute run must not be credited to the commit. A failed run stops the
# recipe, so the results file keeps its last good table.
SIGNOFF_RUN = signoff run signoff/$(KIT).toml

results: netlists layout
	commit=$$(git rev-parse HEAD) && status=$$(git status --porcelain) && \
	$(SIGNOFF_RUN) && \
	$(PYTHON) -m lacrxsizer.results $(KIT) --commit "$$commit" --status "$$status" --command "$(SIGNOFF_RUN)"

# The passives against the transistors need corners of their own, which the
# locked rows must not see, so this run uses a study configuration.
crossings: netlists layout
	signoff sim doc/runs/crossings.toml prbs thresh supply_dc --corner tt,ss,ff,sf,fs,ss_rlow,ff_rhigh \
	  --at temp=-40,85 --at vdd=1.62,1.8,1.98 --samples 0

# MISMATCH STUDY
offsets: netlists layout
	signoff extract signoff/$(KIT).toml rx_channel
	$(PYTHON) -m lacrxsizer.offsets --kit $(KIT) --netlist build/extracted/rx_channel.spice \
	  --out doc/offsets_$(KIT).md --json build/offsets_$(KIT).json

samples:
	$(PYTHON) -m lacrxsizer.samples collect build/signoff/$(KIT)/spec --out build/samples_$(KIT).csv

met:
	$(PYTHON) -m lacrxsizer.met signoff/met

# TABLES BENCHMARK
# The tables command takes the kit by its typed name, not by the short name in KIT.
JOBS ?= 1
TABLES_KIT_sky130 := sky130A
TABLES_KIT_sg13g2 := ihp-sg13g2
TABLES_KIT = $(TABLES_KIT_$(KIT))

bench-tables:
	@test -n "$(TABLES_KIT)" || { echo "bench-tables: no tables kit for KIT=$(KIT)"; exit 1; }
	PYTHONPATH=$(CURDIR) $(PYTHON) tools/bench_tables.py --kit $(TABLES_KIT) --jobs $(JOBS)

test: netlists layout tables
	$(PYTHON) -m pytest -q tests

check:
	KIT=$(KIT) PYTHON=$(PYTHON) tools/check.sh

clean:
	rm -rf build
