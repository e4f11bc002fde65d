PYTHON ?= python3
JOBS ?= $(shell nproc)
BUILD := build
CONFIG := signoff/vco.toml

# the models solve small matrices, where more BLAS threads only contend with the parallel runs
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: default all gds spice signoff test compare budget mc mc-osc mc-start start-margin loop-share leakage cell-caps tank-caps check-fixtures clean

default: signoff

all: gds spice

gds: $(BUILD)/gds/ind_diff.gds $(BUILD)/gds/nmos_xpair.gds $(BUILD)/gds/cap_bank.gds $(BUILD)/gds/varactor.gds \
	$(BUILD)/gds/guard_rings.gds

SCHEMATICS := $(BUILD)/spice/vco_core.spice $(BUILD)/spice/nmos_xpair.spice $(BUILD)/spice/cap_bank.spice \
	$(BUILD)/spice/varactor.spice

spice: $(BUILD)/gds/ind_diff.gds $(SCHEMATICS) $(BUILD)/spice/guard_rings.spice

$(SCHEMATICS) &: $(BUILD)/gds/ind_diff.gds becket_coil/cells/vco.py \
		becket_coil/cells/devices.py becket_coil/kit.py templates/spice/vco_core.spice.j2
	$(PYTHON) -m becket_coil.cells.vco --build $(BUILD)

$(BUILD)/gds/ind_diff.gds: becket_coil/inductor/*.py becket_coil/kit.py templates/spice/ind_diff.spice.j2
	$(PYTHON) -m becket_coil.inductor.generate --build $(BUILD)

# the layouts drawn in Magic
MAGIC_SOURCES := becket_coil/magic.py becket_coil/kit.py becket_coil/cells/layout.py becket_coil/cells/guard.py \
	templates/magic/layout.tcl.j2 templates/magic/probe.tcl.j2

$(BUILD)/gds/nmos_xpair.gds: $(MAGIC_SOURCES) becket_coil/cells/pair.py becket_coil/cells/vco.py \
		templates/magic/nmos_xpair.tcl.j2
	$(PYTHON) -m becket_coil.cells.pair --build $(BUILD)

$(BUILD)/gds/cap_bank.gds: $(MAGIC_SOURCES) becket_coil/cells/bank.py becket_coil/cells/vco.py \
		templates/magic/cap_bank.tcl.j2
	$(PYTHON) -m becket_coil.cells.bank --build $(BUILD)

$(BUILD)/gds/varactor.gds: $(MAGIC_SOURCES) becket_coil/cells/varactor.py becket_coil/cells/vco.py \
		templates/magic/varactor.tcl.j2
	$(PYTHON) -m becket_coil.cells.varactor --build $(BUILD)

$(BUILD)/gds/guard_rings.gds $(BUILD)/spice/guard_rings.spice &: $(MAGIC_SOURCES) becket_coil/cells/devices.py \
		templates/magic/guard_rings.tcl.j2
	$(PYTHON) -m becket_coil.cells.guard --build $(BUILD)

signoff: all
	signoff run $(CONFIG) -j $(JOBS)

test: all
	$(PYTHON) -m becket_coil.checks.geometry $(BUILD)/gds/ind_diff.gds --expect $(BUILD)/gds/ind_diff.json
	$(PYTHON) -m becket_coil.checks.ring $(BUILD)/gds/nmos_xpair.gds
	$(PYTHON) -m becket_coil.checks.ring $(BUILD)/gds/cap_bank.gds
	$(PYTHON) -m becket_coil.checks.ring $(BUILD)/gds/cap_bank.gds --kind n
	$(PYTHON) -m becket_coil.checks.ring $(BUILD)/gds/varactor.gds
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG) -j $(JOBS)

compare:
	$(PYTHON) -m becket_coil.inductor.compare

budget:
	$(PYTHON) -m becket_coil.inductor.budget

# the long Monte Carlo runs of the osc_mc and start benches, outside CI
MC_SAMPLES ?= 300
mc: mc-osc mc-start

mc-osc: spice
	signoff sim $(CONFIG) osc_mc --schematic --samples $(MC_SAMPLES) -j $(JOBS) --out $(BUILD)/signoff/mc
	$(PYTHON) -m benches.mc_summary $(BUILD)/signoff/mc/spec/values.csv

# where the start-up acts, as a share of the reference's current, from the loop decks of the last
# signoff run or of RUNS
RUNS ?= $(BUILD)/signoff/vco
start-margin:
	SPICE_USERINIT_DIR=$(abspath $(RUNS)/spice) $(PYTHON) -m benches.start_margin $(RUNS)/spec/start -j $(JOBS)

mc-start: spice
	signoff sim $(CONFIG) start --schematic --samples $(MC_SAMPLES) -j $(JOBS) --out $(BUILD)/signoff/mc_start
	$(PYTHON) -m benches.mc_summary $(BUILD)/signoff/mc_start/spec/values.csv

# the amplitude loop's share of the tail reference at every corner, rerun from the last signoff run
loop-share:
	SPICE_USERINIT_DIR=$(abspath $(BUILD)/signoff/vco/spice) $(PYTHON) -m benches.loop_share $(BUILD)/signoff/vco/spec/osc -j $(JOBS)

# the sleep current of every device at one corner, on the schematic
CORNER ?= fs_1v9_125
leakage: spice
	signoff sim $(CONFIG) sleep --schematic --corner $(CORNER) --out $(BUILD)/signoff/leakage
	SPICE_USERINIT_DIR=$(abspath $(BUILD)/signoff/leakage/spice) $(PYTHON) -m benches.leakage \
		$(BUILD)/signoff/leakage/spec/sleep/$(CORNER) --out $(BUILD)/leakage/$(CORNER)

# the pair's wiring capacitance on the tank nodes, extracted and estimated from the drawn metal
# signoff extract writes into build/extracted whatever BUILD is, as vco.toml names build/ itself
cell-caps: $(BUILD)/gds/nmos_xpair.gds $(BUILD)/spice/nmos_xpair.spice
	signoff extract $(CONFIG) nmos_xpair
	$(PYTHON) -m benches.cell_caps nmos_xpair --extracted build/extracted/nmos_xpair.spice \
		--gds $(BUILD)/gds/nmos_xpair.gds

# the tank capacitance of the bank and the varactors at both ends of the range, extracted against
# the schematic, at tt
tank-caps: $(BUILD)/gds/cap_bank.gds $(BUILD)/gds/varactor.gds $(SCHEMATICS)
	signoff extract $(CONFIG) cap_bank varactor
	$(PYTHON) -m benches.tank_caps cap_bank varactor --extracted build/extracted --schematic $(BUILD)/spice \
		--gds $(BUILD)/gds --work $(BUILD)/tank_caps

# the reference text lies outside the repository, so this runs by hand with REFERENCES=folder
check-fixtures:
	@test -n "$(REFERENCES)" || { echo "check-fixtures: set REFERENCES to the folder of the reference text" >&2; exit 1; }
	rm -rf $(BUILD)/fixtures
	$(PYTHON) tests/fixtures/make_document_tables.py $(REFERENCES) --out $(BUILD)/fixtures
	cmp $(BUILD)/fixtures/yang_tables.csv tests/fixtures/yang_tables.csv
	cmp $(BUILD)/fixtures/xue_tables.csv tests/fixtures/xue_tables.csv

clean:
	rm -rf $(BUILD)
