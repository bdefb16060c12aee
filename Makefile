PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
DESIGN := designs/sram5t.toml

.PHONY: all views test fit check-sizing clean

all: views

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

views: $(VENV)/done
	$(PY) -m jambit.cli build $(DESIGN)

test: views
	$(PY) -m pytest -q
	signoff run signoff/sram5t_tile.toml
	@echo "Open rows in signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
