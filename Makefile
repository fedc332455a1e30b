PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python

.PHONY: all test unit ci signoff

all: $(VENV)/.installed
	$(PY) -m zulu_finnet all

test: unit ci signoff

unit: $(VENV)/.installed
	$(PY) tests/run.py

ci: $(VENV)/.installed
	$(PY) -m zulu_finnet ci

signoff: $(VENV)/.installed
	signoff run signoff/bsimcmg.toml
	signoff run signoff/ann.toml
	signoff run signoff/devices.toml
	$(PY) -m zulu_finnet pending

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@
