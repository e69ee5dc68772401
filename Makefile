PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
KITS   := sky130
CONFIGS := $(foreach k,$(KITS),signoff/butterfly_$(k).toml)

.PHONY: all build test pytest signoff pending study clean

all: build

$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

build: $(VENV)/.stamp
	@for k in $(KITS); do $(PY) -m sutmirrorlib build --kit $$k --out build/$$k || exit 1; done

pytest: $(VENV)/.stamp
	$(PY) -m pytest -q

signoff: build
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

test: pytest signoff pending

study:
	$(MAKE) -C study/sky130_unit_mirror

clean:
	rm -rf build
