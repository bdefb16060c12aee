PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
DESIGN := designs/sram5t.toml

.PHONY: all views extracted calibration test clean

all: calibration

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

CONFIG := signoff/sram5t_tile.toml
GDS := $(foreach cell,cell column trim slice,build/gds/sram5t_$(cell).gds)

views: $(VENV)/done
	$(PY) -m jambit.cli build $(DESIGN)

extracted: views
	signoff extract $(CONFIG) sram5t_column sram5t_trim sram5t_slice

CALIBRATION := build/calibration/sram5t_tile_trim.toml

calibration: extracted
	$(PY) -m jambit.benches.calibration build/extracted/sram5t_slice.spice $(CALIBRATION)

$(CALIBRATION):
	$(MAKE) calibration

# make test reuses what make built; it builds only when the calibration view is missing
test: | $(CALIBRATION)
	$(PY) -m pytest -q
	$(PY) -m jambit.views.wells $(GDS)
	$(PY) -m jambit.benches.calibration --check $(CALIBRATION)
	signoff run $(CONFIG)
	@echo "Open rows in signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
