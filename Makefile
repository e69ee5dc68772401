PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
KITS   := sky130 sg13g2
CONFIGS := $(foreach k,$(KITS),signoff/butterfly_$(k).toml)
LVS_KIT_CELLS := unit_nmirror unit_pmirror pair_nmos
LVS_KIT_DECK  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

.PHONY: all build test pytest signoff pending study clean lvs-kit check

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

# second LVS on SG13G2: the kit's KLayout deck, beside signoff's Magic and netgen
lvs-kit: build
	$(PY) -m sutmirrorlib.lvskit --deck $(LVS_KIT_DECK) --build build/sg13g2 --out build/lvs-kit $(LVS_KIT_CELLS)

# layout check of every built cell: centroids, end dummies, guard rings
check: build
	@fail=0; cells=$$($(PY) -c 'from sutmirrorlib import describe; print(*describe.cell_names())') || exit 2; \
	for k in $(KITS); do for c in $$cells; do \
		echo "== check $$k $$c"; \
		$(PY) -m sutmirrorlib check --kit $$k --gds build/$$k/gds/$$c.gds --cell $$c || fail=1; \
	done; done; exit $$fail

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

test: pytest signoff lvs-kit check pending

study:
	$(MAKE) -C study/sky130_unit_mirror
	$(MAKE) -C study/sg13g2_unit_mirror
	$(MAKE) -C study/topology_sky130
	$(MAKE) -C study/topology_sg13g2
	$(MAKE) -C study/low_current_125c
	$(MAKE) -C study/gradient

clean:
	rm -rf build
