PYTHON ?= python3
JOBS ?= $(shell nproc)
BUILD := build
CONFIG := signoff/vco.toml

.PHONY: default all gds spice signoff test compare clean

default: signoff

all: gds spice

gds spice: $(BUILD)/gds/ind_diff.gds

$(BUILD)/gds/ind_diff.gds: becket_coil/inductor/*.py becket_coil/kit.py templates/spice/ind_diff.spice.j2
	$(PYTHON) -m becket_coil.inductor.generate --build $(BUILD)

signoff: all
	signoff run $(CONFIG) -j $(JOBS)

test: all
	$(PYTHON) -m becket_coil.checks.geometry $(BUILD)/gds/ind_diff.gds --expect $(BUILD)/gds/ind_diff.json
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG) -j $(JOBS)

compare:
	$(PYTHON) -m becket_coil.inductor.compare

clean:
	rm -rf $(BUILD)
