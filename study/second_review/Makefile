# second_review: probes of two cases raised by the second review of the plan (SKY130, ngspice-45).
#   make        runs every deck, writes results.txt, leaves no waveform file
#   make clean  removes results.txt and any left-over waveform file
NGSPICE ?= ngspice
PYTHON  ?= python3
CASE3   := case3_tt_125 case3_ff_125 case3_ss_m40

.PHONY: all clean
all: results.txt

results.txt: cap_check.sp case1_headroom.sp case3_core.inc case3_ctl.inc settle.py $(CASE3:=.sp) Makefile
	@echo "# second_review results, $$(date -u +%Y-%m-%d), $$($(NGSPICE) --version | grep -o 'ngspice-[0-9]*' | head -1)" > $@.part
	$(NGSPICE) -b cap_check.sp 2>&1 | grep '^R0' >> $@.part
	$(NGSPICE) -b case1_headroom.sp 2>&1 | grep '^R1' >> $@.part
	@for d in $(CASE3); do \
	  echo "$(NGSPICE) -b $$d.sp"; \
	  $(NGSPICE) -b $$d.sp 2>&1 | grep '^R3' | sed "s/^R3/R3 $$d/" >> $@.part || exit 1; \
	  $(PYTHON) settle.py $$d.tmp "R3 $$d" 1.005e-6 >> $@.part || exit 1; \
	  rm -f $$d.tmp; \
	done
	rm -f bsim4v5.out
	mv $@.part $@

clean:
	rm -f results.txt results.txt.part *.tmp *.raw bsim4v5.out
