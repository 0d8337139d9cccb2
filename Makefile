# Onepair: build every cell from source, test, and sign off.

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
SOURCES := $(shell find onepair -name '*.py')
CONFIGS := prims_sky130

CELLS := build/mirror.gds build/mirror_load.gds build/mirror_min.gds build/mirror_three.gds

.PHONY: all test pytest signoff clean

all: $(CELLS)

$(BIN)/onepair: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

build/.folder:
	mkdir -p build
	touch $@

build/mirror.gds: $(BIN)/onepair $(SOURCES) build/.folder
	$(BIN)/onepair mirror --kit sky130 --ratio 1:4 --w 2 --l 1 --pattern ABBA --dummies 1 -o build/mirror.gds

# more sizes and forms of the mirror, held to drc, lvs and pex only
build/mirror_load.gds: $(BIN)/onepair $(SOURCES) build/.folder
	$(BIN)/onepair mirror --kit sky130 --device pmos --ratio 1:1 --w 4 --l 2 --pattern ABBA --dummies 1 -o $@

build/mirror_min.gds: $(BIN)/onepair $(SOURCES) build/.folder
	$(BIN)/onepair mirror --kit sky130 --ratio 1:3 --w 0.42 --l 0.15 --pattern ABBB/BBBA --dummies 2 -o $@

build/mirror_three.gds: $(BIN)/onepair $(SOURCES) build/.folder
	$(BIN)/onepair mirror --kit sky130 --ratio 1:4:12 --w 1 --l 0.5 --pattern ABAB --dummies 0 -o $@

test: pytest signoff

pytest: all
	$(BIN)/python -m pytest -q

# A run counts only when signoff exits 0 and its last line is a verdict that the
# pending list allows (PASS or OPEN). A run that dies without a verdict fails.
signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	  out=build/signoff_$$config.out; \
	  signoff run signoff/$$config.toml > $$out 2>&1; code=$$?; \
	  cat $$out; \
	  last=$$(tail -n 1 $$out); \
	  case "$$last" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) verdict=ok ;; \
	    *) verdict=bad ;; \
	  esac; \
	  if [ $$code -ne 0 ] || [ $$verdict != ok ]; then \
	    echo "signoff run $$config: exit status $$code, last line: $$last"; status=1; \
	  fi; \
	done; \
	exit $$status

clean:
	rm -rf build
