PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
DESIGN := designs/sram5t.toml

.PHONY: all views lef extracted calibration picture test clean

all: calibration lef

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

CONFIG := signoff/sram5t_tile.toml
GDS := $(foreach cell,cell column trim slice tile,build/gds/sram5t_$(cell).gds)

views: $(VENV)/done
	$(PY) -m jambit.cli build $(DESIGN)

# the LEF views are read from the layouts, apart from them, so that a planted layout fault
# still builds for sign-off
LEF := build/lef/sram5t_tile.lef

lef: views
	$(PY) -m jambit.cli lef $(DESIGN)

$(LEF):
	$(MAKE) lef

extracted: views
	signoff extract $(CONFIG) sram5t_column sram5t_trim sram5t_slice sram5t_tile

CALIBRATION := build/calibration/sram5t_tile_trim.toml

calibration: extracted
	$(PY) -m jambit.benches.calibration build/extracted/sram5t_slice.spice $(CALIBRATION)

$(CALIBRATION):
	$(MAKE) calibration

# make test reuses what make built; it builds only when the calibration view or LEF is missing
test: | $(CALIBRATION) $(LEF)
	$(PY) -m pytest -q
	$(PY) -m jambit.views.wells $(GDS)
	$(PY) -m jambit.views.implants $(GDS)
	$(PY) -m jambit.benches.calibration --check $(CALIBRATION)
	signoff run $(CONFIG)
	@echo "Open rows in signoff/pending:"
	@cat signoff/pending

# the layout picture in doc/, after make
picture:
	klayout -zz -r doc/tile_picture.py -rd gds=build/gds/sram5t_tile.gds -rd png=doc/sram5t_tile.png

clean:
	rm -rf build
