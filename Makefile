# Onepair: build every cell from source, test, and sign off.

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
SOURCES := $(shell find onepair -name '*.py')
CONFIGS := prims_sky130 prims_sg13g2 bias_sky130 bias_sg13g2 opamp_sky130 opamp_sg13g2
# the package from this folder, also in a copy that a fault patches
ONEPAIR := PYTHONPATH=$(CURDIR) $(BIN)/python -m onepair

CELLS := build/mirror.gds build/pair.gds build/caparray.gds build/mirror_load.gds build/mirror_min.gds \
	build/mirror_three.gds build/nmos_multifinger.gds build/pmos_multifinger.gds build/resistor.gds \
	build/resistor_narrow.gds build/bias.gds build/caparray_80.gds

SG13G2_CELLS := build/sg13g2/mirror.gds build/sg13g2/pair.gds build/sg13g2/caparray.gds build/sg13g2/caparray_three.gds \
	build/sg13g2/mirror_load.gds build/sg13g2/resistor.gds build/sg13g2/nmos.gds build/sg13g2/pmos.gds \
	build/sg13g2/nmos_min.gds build/sg13g2/pmos_min.gds build/sg13g2/nmos_pcell.gds build/sg13g2/pmos_pcell.gds \
	build/sg13g2/cmim.gds build/sg13g2/cmim_pcell.gds build/sg13g2/bias.gds build/sg13g2/caparray_150.gds

# the op-amp's schematics, whose layout is not drawn yet
SCHEMATICS := build/opamp.spice build/sg13g2/opamp.spice

# The sizing's device tables are too large to commit (about 8 MB a kit), so make sweeps them.
# JOBS ngspice runs share the cores, one thread each.
JOBS ?= 2
TABLES := onepair/sizing/tables/sky130.csv onepair/sizing/tables/sg13g2.csv
TABLE_SOURCES := scripts/device-tables onepair/sizing/tables.py onepair/sizing/corners.py

.PHONY: all sky130 sg13g2 schematics tables test pytest check check-sky130 check-sg13g2 lvs-sg13g2 signoff study-sg13g2-devices \
	bias-resistor-table clean

all: sky130 sg13g2 schematics tables

schematics: $(SCHEMATICS)

tables: $(TABLES)

onepair/sizing/tables/sky130.csv: $(BIN)/onepair $(TABLE_SOURCES) onepair/blocks/data/bias_corners_sky130.csv
	$(BIN)/python scripts/device-tables --kit sky130 -j $(JOBS)

onepair/sizing/tables/sg13g2.csv: $(BIN)/onepair $(TABLE_SOURCES) onepair/blocks/data/bias_corners_sg13g2.csv
	$(BIN)/python scripts/device-tables --kit ihp-sg13g2 -j $(JOBS)

sky130: $(CELLS)

sg13g2: $(SG13G2_CELLS)

$(BIN)/onepair: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

build/.folder:
	mkdir -p build
	touch $@

build/sg13g2/.folder:
	mkdir -p build/sg13g2
	touch $@

build/mirror.gds: $(BIN)/onepair $(SOURCES) build/.folder
	$(ONEPAIR) mirror --kit sky130 --ratio 1:4 --w 2 --l 1 --pattern ABBA --dummies 1 -o build/mirror.gds

build/pair.gds: $(BIN)/onepair $(SOURCES) build/.folder
	$(ONEPAIR) pair --kit sky130 --w 8 --l 1 --fingers 4 --quad --ring ptap -o build/pair.gds

build/caparray.gds: $(BIN)/onepair $(SOURCES) build/.folder
	$(ONEPAIR) caparray --kit sky130 --unit 100 --groups 4:4 -o build/caparray.gds

# a unit whose nearest square on the 5 nm grid has a side of an odd number of steps
build/caparray_80.gds: $(BIN)/onepair $(SOURCES) build/.folder
	$(ONEPAIR) caparray --kit sky130 --unit 80 --groups 2:2 --dummies 1 -o $@

# more sizes and forms of the mirror, held to drc, lvs and pex only
build/mirror_load.gds: $(BIN)/onepair $(SOURCES) build/.folder
	$(ONEPAIR) mirror --kit sky130 --device pmos --ratio 1:1 --w 4 --l 2 --pattern ABBA --dummies 1 -o $@

build/mirror_min.gds: $(BIN)/onepair $(SOURCES) build/.folder
	$(ONEPAIR) mirror --kit sky130 --ratio 1:3 --w 0.42 --l 0.15 --pattern ABBB/BBBA --dummies 2 -o $@

build/mirror_three.gds: $(BIN)/onepair $(SOURCES) build/.folder
	$(ONEPAIR) mirror --kit sky130 --ratio 1:4:12 --w 1 --l 0.5 --pattern ABAB --dummies 0 -o $@

# the kit's own multi-finger devices, held to drc, lvs and pex only
build/nmos_multifinger.gds: $(BIN)/onepair $(SOURCES) build/.folder
	$(ONEPAIR) mos --kit sky130 --device nmos --w 2 --l 0.5 --fingers 4 -o $@

build/pmos_multifinger.gds: $(BIN)/onepair $(SOURCES) build/.folder
	$(ONEPAIR) mos --kit sky130 --device pmos --w 0.42 --l 0.15 --fingers 3 -o $@

# the high-sheet poly resistor at the width that the references use and at the narrowest
build/resistor.gds: $(BIN)/onepair $(SOURCES) build/.folder
	$(ONEPAIR) resistor --kit sky130 --w 0.69 --l 10 -o $@

build/resistor_narrow.gds: $(BIN)/onepair $(SOURCES) build/.folder
	$(ONEPAIR) resistor --kit sky130 --w 0.35 --l 2 -o $@

# the bias reference at 4 uA, its resistor read from the kit's table
BIAS_TABLES := onepair/blocks/data/bias_resistor_sky130.csv onepair/blocks/data/bias_resistor_sg13g2.csv

build/bias.gds: $(BIN)/onepair $(SOURCES) $(BIAS_TABLES) build/.folder
	$(ONEPAIR) bias --kit sky130 --i 4 -o $@

# the op-amp's schematic at its base point; its layout is not drawn yet
build/opamp.spice: $(BIN)/onepair $(SOURCES) $(BIAS_TABLES) cells/opamp_base_sky130.toml build/.folder
	$(ONEPAIR) opamp --kit sky130 --sizes cells/opamp_base_sky130.toml -o $@

# SG13G2: the same command lines with --kit ihp-sg13g2, one folder for the kit
build/sg13g2/mirror.gds: $(BIN)/onepair $(SOURCES) build/sg13g2/.folder
	$(ONEPAIR) mirror --kit ihp-sg13g2 --ratio 1:4 --w 2 --l 1 --pattern ABBA --dummies 1 -o $@

build/sg13g2/pair.gds: $(BIN)/onepair $(SOURCES) build/sg13g2/.folder
	$(ONEPAIR) pair --kit ihp-sg13g2 --w 8 --l 1 --fingers 4 --quad --ring ptap -o $@

build/sg13g2/caparray.gds: $(BIN)/onepair $(SOURCES) build/sg13g2/.folder
	$(ONEPAIR) caparray --kit ihp-sg13g2 --unit 100 --groups 4:4 -o $@

build/sg13g2/caparray_three.gds: $(BIN)/onepair $(SOURCES) build/sg13g2/.folder
	$(ONEPAIR) caparray --kit ihp-sg13g2 --unit 50 --groups 2:4:2 -o $@

# a unit whose nearest square on the 5 nm grid has a side of an odd number of steps
build/sg13g2/caparray_150.gds: $(BIN)/onepair $(SOURCES) build/sg13g2/.folder
	$(ONEPAIR) caparray --kit ihp-sg13g2 --unit 150 --groups 2:2 --dummies 1 -o $@

build/sg13g2/mirror_load.gds: $(BIN)/onepair $(SOURCES) build/sg13g2/.folder
	$(ONEPAIR) mirror --kit ihp-sg13g2 --device pmos --ratio 1:1 --w 4 --l 2 --pattern ABBA --dummies 1 -o $@

build/sg13g2/resistor.gds: $(BIN)/onepair $(SOURCES) build/sg13g2/.folder
	$(ONEPAIR) resistor --kit ihp-sg13g2 --w 0.5 --l 10 -o $@

build/sg13g2/nmos.gds: $(BIN)/onepair $(SOURCES) build/sg13g2/.folder
	$(ONEPAIR) mos --kit ihp-sg13g2 --device nmos --w 2 --l 1 --fingers 2 -o $@

build/sg13g2/pmos.gds: $(BIN)/onepair $(SOURCES) build/sg13g2/.folder
	$(ONEPAIR) mos --kit ihp-sg13g2 --device pmos --w 2 --l 1 --fingers 2 -o $@

build/sg13g2/bias.gds: $(BIN)/onepair $(SOURCES) $(BIAS_TABLES) build/sg13g2/.folder
	$(ONEPAIR) bias --kit ihp-sg13g2 --i 4 -o $@

build/sg13g2/opamp.spice: $(BIN)/onepair $(SOURCES) $(BIAS_TABLES) cells/opamp_base_sg13g2.toml build/sg13g2/.folder
	$(ONEPAIR) opamp --kit ihp-sg13g2 --sizes cells/opamp_base_sg13g2.toml -o $@

# the narrowest finger at the shortest gate
build/sg13g2/nmos_min.gds: $(BIN)/onepair $(SOURCES) build/sg13g2/.folder
	$(ONEPAIR) mos --kit ihp-sg13g2 --device nmos --w 0.15 --l 0.13 --fingers 4 -o $@

build/sg13g2/pmos_min.gds: $(BIN)/onepair $(SOURCES) build/sg13g2/.folder
	$(ONEPAIR) mos --kit ihp-sg13g2 --device pmos --w 0.15 --l 0.13 --fingers 3 -o $@

# the same devices from the kit's SG13_dev PCells, and a MIM of each drawing: ours at the
# smallest size that the rules allow, the PCell's at a size where its top plate is legal
build/sg13g2/nmos_pcell.gds: $(BIN)/onepair $(SOURCES) build/sg13g2/.folder
	$(ONEPAIR) mos --kit ihp-sg13g2 --device nmos --w 2 --l 1 --fingers 2 --devices pcell -o $@

build/sg13g2/pmos_pcell.gds: $(BIN)/onepair $(SOURCES) build/sg13g2/.folder
	$(ONEPAIR) mos --kit ihp-sg13g2 --device pmos --w 2 --l 1 --fingers 2 --devices pcell -o $@

build/sg13g2/cmim.gds: $(BIN)/onepair $(SOURCES) build/sg13g2/.folder
	$(ONEPAIR) mim --kit ihp-sg13g2 --w 1.14 --l 1.145 -o $@

build/sg13g2/cmim_pcell.gds: $(BIN)/onepair $(SOURCES) build/sg13g2/.folder
	$(ONEPAIR) mim --kit ihp-sg13g2 --w 8 --l 8 --devices pcell -o $@

test: pytest check signoff

pytest: all
	$(BIN)/python -m pytest -q

# Centroid and ring checks on every cell with transistors or a guard ring. A single
# device has no matched pair, so it gets the ring check alone. ABAB is plain
# interdigitation, whose centroids lie apart by design, so the centroid check must
# fail on mirror_three (status 1). The capacitor array has neither. Every cell gets
# the grid check, and on SG13G2 also the latch-up (LU.b) and wide-metal spacing checks.
check: check-sky130 check-sg13g2 lvs-sg13g2

check-sky130: sky130
	$(ONEPAIR) check --kit sky130 build/mirror.gds build/pair.gds build/mirror_load.gds build/mirror_min.gds build/bias.gds
	$(ONEPAIR) check --kit sky130 --only ring build/mirror_three.gds build/nmos_multifinger.gds build/pmos_multifinger.gds \
		build/resistor.gds build/resistor_narrow.gds
	status=0; $(ONEPAIR) check --kit sky130 --only centroid build/mirror_three.gds || status=$$?; test $$status -eq 1
	$(ONEPAIR) check --kit sky130 --only grid $(CELLS)

check-sg13g2: sg13g2
	$(ONEPAIR) check --kit ihp-sg13g2 build/sg13g2/mirror.gds build/sg13g2/pair.gds build/sg13g2/mirror_load.gds \
		build/sg13g2/bias.gds
	$(ONEPAIR) check --kit ihp-sg13g2 --only ring build/sg13g2/resistor.gds build/sg13g2/nmos.gds build/sg13g2/pmos.gds \
		build/sg13g2/nmos_min.gds build/sg13g2/pmos_min.gds build/sg13g2/nmos_pcell.gds build/sg13g2/pmos_pcell.gds
	$(ONEPAIR) check --kit ihp-sg13g2 --only latchup --only wide_spacing --only grid $(SG13G2_CELLS)

# The kit's own KLayout LVS (run_lvs.py in deep mode) on every SG13G2 cell, beside the
# Magic and Netgen LVS of signoff
lvs-sg13g2: sg13g2
	for gds in $(SG13G2_CELLS); do \
		scripts/klayout-lvs $$gds $${gds%.gds}.spice $$(basename $${gds%.gds}) || exit 1; \
	done

signoff: all
	scripts/signoff-gate $(CONFIGS)

# A study run by hand and kept out of make test: every device of doc/sg13g2_devices.md is
# built both ways, signed off, extracted and simulated, and the tables there are rewritten.
study-sg13g2-devices: $(BIN)/onepair
	PYTHONPATH=$(CURDIR) $(BIN)/python doc/studies/sg13g2_devices/study.py

# The table of resistor length against reference current that the bias builder reads,
# from ngspice runs of the extracted cell at the typical corner. Run by hand after a
# change to the reference's devices, and committed.
bias-resistor-table: $(BIN)/onepair
	$(BIN)/python scripts/bias-resistor-table --jobs 2

clean:
	rm -rf build
