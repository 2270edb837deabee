PYTHON ?= /usr/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/aalder.toml

.PHONY: setup chip test pytest signoff bench lock clean plots records gensweep leakage crossings railloop

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

setup: $(VENV)/done

# the whole macro at the typical corner, with its progress and a table of its figures
chip: setup extract
	python3 -m aalder.chip

# unit tests, then the whole sign-off
test: pytest signoff

pytest: setup
	python3 -m pytest -q tests

signoff: setup extract
	cat signoff/pending
	set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done

# one bench at one corner: make bench BENCH=vce CORNER=ss_cold
BENCH ?= chip
CORNER ?= tt
bench: setup extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock:
	signoff lock

clean:
	rm -rf build

# model records against amplitude, outside CI: about 25 CPU-minutes on one core
records: setup extract
	signoff sim $(CONFIG) records --corner tt --out build/signoff/records

# datasheet plots, from the runs at tt
TEMPERATURES := -40,-10,27,65,105
plots: setup extract
	signoff sim $(CONFIG) chip --corner tt --out build/signoff/plots-chip
	signoff sim $(CONFIG) vce --corner tt --out build/signoff/plots-vce
	signoff sim $(CONFIG) pgth pgfall pdcurrent --corner tt --samples 0 --at temp=$(TEMPERATURES) --out build/signoff/plots-temperature
	test -f build/signoff/records/spec/records/tt/records_model.csv || $(MAKE) records
	python3 -m aalder.plots --chip build/signoff/plots-chip/spec/chip/tt/chip.dat --vce build/signoff/plots-vce/spec/vce/tt \
	  --records build/signoff/records/spec/records/tt --temperatures build/signoff/plots-temperature/spec

# runs outside CI, recorded in doc/design_review.rst
gensweep leakage: setup extract
	signoff sim $(CONFIG) $@ --corner ss_cold
	signoff sim $(CONFIG) $@ --corner ff_hot

# the rail loop at the corners that CI leaves out, and its plot from the three corners
railloop: setup extract
	signoff sim $(CONFIG) railloop --corner tt --out build/signoff/railloop-tt
	signoff sim $(CONFIG) railloop --corner ff_hot --out build/signoff/railloop-ff_hot
	signoff sim $(CONFIG) railloop --corner ss_cold --out build/signoff/railloop-ss_cold
	python3 -m aalder.railloop --plot build/signoff/railloop.png --runs $(foreach corner,tt ss_cold ff_hot,build/signoff/railloop-$(corner)/spec/railloop/$(corner))

# drawn rectifier core, never committed
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),/usr/bin/python3)
GDS := build/gds/aalder_rect.gds
MERGED := build/extracted/aalder_rect_merged.spice
.PHONY: gds extract layout-plot

# make gds always draws anew, since a planted layout fault patches the script in a copy
gds:
	$(MAKE) --always-make $(GDS)
extract: $(MERGED)

$(GDS): layout/aalder_rect.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/aalder_rect.py $@

# Magic's extraction with the pass devices' fingers merged back, every parasitic capacitor kept
$(MERGED): $(GDS) cells/aalder_rect.spice aalder/fingers.py $(VENV)/done
	signoff extract -D merged= signoff/aalder_rect.toml aalder_rect
	python3 -m aalder.fingers build/extracted/aalder_rect.spice $@

layout-plot: gds
	$(KLAYOUT_PYTHON) layout/plot.py $(GDS) doc/img/aalder_rect_layout.png

# crossings of the ranges, outside CI, recorded in doc/design_review.rst
crossings: setup extract
	signoff run crossings/aalder_crossings.toml
