PY ?= python3
KIT := ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
CAP := ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib
OSDI := ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
ORDER := drawn drain_equalised regulated_input shifted_diode
ATTEMPTS := $(foreach a,$(ORDER),$(if $(wildcard $(a)/attempt.toml),$(a)))
export PDK_ROOT

all: $(ATTEMPTS) $(if $(wildcard bound/Makefile),bound) twiddle_1217

$(filter-out drain_equalised,$(ORDER)): | pdk
	cd $@ && $(PY) ../harness/lc.py

# The harness's one deck per corner did not finish on these cells, so their record is written by
# record.py from the same benches in smaller decks.
drain_equalised: | pdk
	cd $@ && $(PY) record.py dc loop points steps start mc && $(PY) record.py report

twiddle_1217: | pdk
	$(MAKE) -C twiddle_1217

bound:
	$(MAKE) -C bound

# kit check
pdk:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2" >&2; exit 1; }
	@for f in $(KIT) $(CAP) $(OSDI); do \
	  test -f "$(PDK_ROOT)/$$f" || { echo "error: no ihp-sg13g2 under PDK_ROOT=$(PDK_ROOT) (missing $$f)" >&2; exit 1; }; \
	done

clean:
	rm -rf $(foreach a,$(ORDER),$(a)/run)

.PHONY: all pdk clean bound twiddle_1217 $(ORDER)
