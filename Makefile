PYTHON_BIN ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python

# Sources in this folder win over any installed copy, so a patched copy builds itself.
export PYTHONPATH := $(CURDIR)

.PHONY: all build test ring-check clean

all: build

$(VENV)/ready: pyproject.toml
	$(PYTHON_BIN) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

build: $(VENV)/ready
	$(PYTHON) -m rusticbias build

ring-check: build
	$(PYTHON) -m rusticbias.checks.rings build/gds/*.gds

test: build
	$(PYTHON) -m pytest -q
	$(PYTHON) -m rusticbias.checks.rings build/gds/*.gds
	$(PYTHON) -m rusticbias.analysis.sizing --check
	signoff run signoff/bias_generator.toml
	$(PYTHON) -m rusticbias.analysis.samples build/signoff/bias_generator/spec/mismatch

clean:
	rm -rf build spec
