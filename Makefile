PDK_ROOT ?= /opt/pdk
export PDK_ROOT

VENV := build/venv
PYTHON ?= $(VENV)/bin/python
CELLS := nmos_device pmos_device nmos_pair pmos_pair nmos_mirror pmos_mirror ptap_ring ntap_ring rppd_ladder mim_cap
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard slatik/*.py slatik/layout/*.py) layout/catalogue.py

.PHONY: all layout netlist signoff test pytest rings loop-margin saturation-margin pictures clean review lna-op \
	noise-table noise-contributions lna-tune sizing sizing-smoke \
	sizing-attempts studies layout-study layout-speed

all: layout netlist signoff

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

layout: $(GDS) build/gds/lna_core.gds

build/gds/%.gds: cells/%.spice $(SOURCES) | $(PYTHON)
	$(PYTHON) layout/catalogue.py --out build/gds $*

build/gds/lna_core.gds: cells/lna.spice layout/lna.py $(SOURCES) | $(PYTHON)
	$(PYTHON) layout/lna.py --out $@

# the catalogue's netlists are the hand-written schematics in cells/
netlist:

signoff: layout
	signoff run signoff/primitives.toml
	signoff run signoff/lna.toml

pytest: | $(PYTHON)
	$(PYTHON) -m pytest -q

# every cell is checked before the target fails, so one run names every fault
rings: layout | $(PYTHON)
	@status=0; for cell in $(CELLS); do \
	  $(PYTHON) -m slatik.check.guard_ring build/gds/$$cell.gds $$cell --schematic cells/$$cell.spice || status=1; \
	done; \
	$(PYTHON) -m slatik.check.guard_ring build/gds/lna_core.gds lna_core --schematic cells/lna.spice || status=1; \
	exit $$status

# a miss with FAST low fails only while signoff/pending does not list check:loop_margin, and one with
# FAST held high only while it does not list check:fast_start_loop; a run that cannot be made or read
# fails either way
loop-margin: | $(PYTHON)
	$(PYTHON) -m slatik.check.loop_margin --folder build/loop_margin --pending signoff/pending

# a miss below 50 mV fails only while signoff/pending does not list check:saturation_margin; a run that
# cannot be made or read fails either way
saturation-margin: | $(PYTHON)
	$(PYTHON) -m slatik.check.saturation --folder build/saturation --pending signoff/pending

# three trials of the corner-aware study, the first of them the schematic as drawn
sizing-smoke: | $(PYTHON)
	rm -rf build/sizing_smoke
	$(PYTHON) -m slatik.sizing.optimise run sizing/corners.toml --folder build/sizing_smoke --trials 3

test: pytest rings signoff loop-margin saturation-margin sizing-smoke

# pictures of the catalogue for doc/primitives.rst, committed with their generator
pictures: layout | $(PYTHON)
	$(PYTHON) layout/render.py $(CELLS)

clean:
	rm -rf build

# studies of the design review, run outside CI; the kit's .spiceinit is copied beside the decks
REVIEW := $(filter-out doc/review/corner_gain.sp,$(wildcard doc/review/*.sp))
REVIEW_CORNERS := "mos_tt 27 1.2" "mos_ss 85 1.14" "mos_ss -40 1.14" "mos_ff -40 1.26" "mos_ff 85 1.26"

review:
	rm -rf build/review && mkdir -p build/review
	cp doc/review/*.sp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review/
	cd build/review && for deck in $(notdir $(REVIEW)); do \
	  echo "== $$deck"; \
	  PDK=ihp-sg13g2 ngspice -b $$deck > $${deck%.sp}.out 2>&1 || exit 1; \
	  grep -E '^[a-z_0-9]+ += ' $${deck%.sp}.out; \
	done
	cd build/review && for corner in $(REVIEW_CORNERS); do \
	  set -- $$corner; echo "== corner_gain.sp at $$1, $$2 C, $$3 V"; \
	  printf '.lib cornerMOSlv.lib %s\n.temp %s\n.param vdd=%s\n' $$1 $$2 $$3 > corner.inc; \
	  PDK=ihp-sg13g2 ngspice -b corner_gain.sp > corner_gain_$$1_$$2.out 2>&1 || exit 1; \
	  grep -E '^(gain_m4|reverse_m2) ' corner_gain_$$1_$$2.out; \
	done

# operating point of the LNA's signal path at tt, for doc/lna.rst; a device or node that the deck does not
# find is an error line of ngspice, which fails the target
lna-op: | $(PYTHON)
	rm -rf build/lna_op && mkdir -p build/lna_op
	cp benches/lna_op.sp build/lna_op/
	$(PYTHON) -m slatik.ngspice build/lna_op lna_op.sp > build/lna_op/printed.txt
	grep -E '^[a-z_0-9]+ += ' build/lna_op/printed.txt

# the noise model beside ngspice's noise of each part at tt and ss_hot_low, for doc/noise_model.rst
noise-table: | $(PYTHON)
	rm -rf build/noise_point
	$(PYTHON) -m slatik.sizing.point --folder build/noise_point

# NF, S21 and S11 with Rf shorted and without the M10 and M11 branch, beside the schematic as drawn
noise-contributions: | $(PYTHON)
	rm -rf build/noise_contributions
	$(PYTHON) -m slatik.sizing.contributions --folder build/noise_contributions

# S21's peak and M4's bias at each BAND setting at the five corners, for doc/lna.rst
lna-tune: | $(PYTHON)
	rm -rf build/tuning
	$(PYTHON) -m slatik.sizing.tuning --folder build/tuning

# both studies of doc/sizing.rst, run outside CI; a study's folder keeps its SQLite storage, so a second
# run resumes it, and `make sizing` after `rm -rf build/sizing` repeats it
STUDIES := corners tt
# the second and third attempts at the noise rows, doc/sizing.rst section Attempts
ATTEMPTS := corners_wide front

sizing: | $(PYTHON)
	$(MAKE) studies LIST="$(STUDIES)"

sizing-attempts: | $(PYTHON)
	$(MAKE) studies LIST="$(ATTEMPTS)"

studies:
	mkdir -p build/sizing
	for study in $(LIST); do \
	  $(PYTHON) -m slatik.sizing.optimise run sizing/$$study.toml --folder build/sizing/$$study || exit 1; \
	  $(PYTHON) -m slatik.sizing.optimise report sizing/$$study.toml --folder build/sizing/$$study \
	    > build/sizing/$$study.report || exit 1; \
	  cat build/sizing/$$study.report; \
	done

# lna_core drawn and extracted in the LNA's benches beside the schematic, with the variants that find what moves a
# figure, its capacitance at X, Y and Z and its area, for doc/lna.rst; run outside CI. A finished run of the same deck
# and cells is kept, but Magic may number the extracted pieces differently from one extraction to the next, and then
# every extracted run is repeated
LAYOUT_VARIANTS := lump:X lump:Y lump:Z lump:X,Y,Z lump:all noc nor
LAYOUT_JOBS ?= 2

layout-study: | $(PYTHON)
	$(PYTHON) layout/lna.py
	signoff extract signoff/lna.toml lna_core
	$(PYTHON) -m slatik.layout_study capacitance
	$(PYTHON) -m slatik.layout_study area
	$(PYTHON) -m slatik.bench.extracted --jobs $(LAYOUT_JOBS) --variants $(LAYOUT_VARIANTS)

# what would make the extracted runs faster: ngspice's KLU solver, and lna_core extracted with capacitance only; the
# capacitance-only extraction comes from a copy of signoff/lna.toml with parasitics = "c", and the RC one is
# extracted again after it
layout-speed: | $(PYTHON)
	$(PYTHON) layout/lna.py
	sed 's/^parasitics = "rc"/parasitics = "c"/' signoff/lna.toml > build/lna_c.toml
	signoff extract build/lna_c.toml lna_core
	mkdir -p build/extracted_c && mv build/extracted/lna_core.spice build/extracted_c/lna_core.spice
	signoff extract signoff/lna.toml lna_core
	$(PYTHON) -m slatik.bench.extracted --jobs $(LAYOUT_JOBS) --folder build/layout_study/speed --cases sp:tt noise:tt kick:tt \
	  --variants klu c
