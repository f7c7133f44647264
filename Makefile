PDK_ROOT ?= /opt/pdk
export PDK_ROOT

VENV := build/venv
PYTHON ?= $(VENV)/bin/python
CELLS := nmos_device pmos_device nmos_pair pmos_pair ptap_ring ntap_ring
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard slatik/*.py slatik/layout/*.py) layout/catalogue.py

.PHONY: all layout netlist signoff test pytest clean review

all: layout netlist signoff

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

layout: $(GDS)

build/gds/%.gds: cells/%.spice $(SOURCES) | $(PYTHON)
	$(PYTHON) layout/catalogue.py --out build/gds $*

# the catalogue's netlists are the hand-written schematics in cells/
netlist:

signoff: layout
	signoff run signoff/primitives.toml

pytest: | $(PYTHON)
	$(PYTHON) -m pytest -q

test: pytest signoff

clean:
	rm -rf build

# studies of the design review, run outside CI; the kit's .spiceinit is copied beside the decks
REVIEW := $(wildcard doc/review/*.sp)

review:
	rm -rf build/review && mkdir -p build/review
	cp $(REVIEW) $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review/
	cd build/review && for deck in $(notdir $(REVIEW)); do \
	  PDK=ihp-sg13g2 ngspice -b $$deck > $${deck%.sp}.out 2>&1 || exit 1; \
	  grep -E '^[a-z_0-9]+ += ' $${deck%.sp}.out; \
	done
