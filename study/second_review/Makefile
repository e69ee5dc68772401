NGSPICE ?= ngspice
PYTHON  ?= python3
KIT     := sky130A/libs.tech/combined/sky130.lib.spice
CASE3   := case3_tt_125 case3_ff_125 case3_ss_m40
DECKS   := cap_check case1_headroom $(CASE3)
export PDK_ROOT
# A failing ngspice fails its recipe, even where its output is piped into a filter.
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all clean pdk
all: results.txt

results.txt: cap_check.sp case1_headroom.sp case3_core.inc case3_ctl.inc settle.py ../common/mirror_study.py $(CASE3:=.sp) Makefile | pdk
	rm -rf run && mkdir run
	@for d in $(DECKS); do sed 's|{PDK_ROOT}|$(PDK_ROOT)|' $$d.sp > run/$$d.sp || exit 1; done
	cp case3_core.inc case3_ctl.inc run/
	@echo "# second_review results, $$(date -u +%Y-%m-%d), $$($(NGSPICE) --version | grep -o 'ngspice-[0-9]*' | head -1)" > $@.part
	cd run && $(NGSPICE) -b cap_check.sp 2>&1 | grep '^R0' >> ../$@.part
	cd run && $(NGSPICE) -b case1_headroom.sp 2>&1 | grep '^R1' >> ../$@.part
	@for d in $(CASE3); do \
	  echo "cd run && $(NGSPICE) -b $$d.sp"; \
	  (cd run && $(NGSPICE) -b $$d.sp) 2>&1 | grep '^R3' | sed "s/^R3/R3 $$d/" >> $@.part || exit 1; \
	  $(PYTHON) settle.py run/$$d.tmp "R3 $$d" 1.005e-6 >> $@.part || exit 1; \
	  rm -f run/$$d.tmp; \
	done
	rm -rf run bsim4v5.out
	mv $@.part $@

# kit check
pdk:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; set it to the folder that holds sky130A" >&2; exit 1; }
	@test -f "$(PDK_ROOT)/$(KIT)" || { echo "error: no sky130A under PDK_ROOT=$(PDK_ROOT) (missing $(KIT))" >&2; exit 1; }

clean:
	rm -rf run results.txt results.txt.part *.tmp *.raw bsim4v5.out
