# umkd1s -- top Makefile.
#   make            the full sign-off of every block (DRC, LVS, benches on schematic and R+C
#                   extraction at every corner of the spec table, both tiers, each bench's short
#                   form beside its full one), the spec table, and the report spec/signoff.md (with
#                   the digest of every input and the time each tier took); fails on any miss
#   make test       the test suite: CI's sign-off (TIER=ci: the corners of tier ci, each bench in
#                   its short form), the report checked current and equal to CI's figures, the
#                   gates, checker and planted-fault tests
#   make release    release notes, only when the unmet list holds nothing but rows out of reach and
#                   the sign-off of the last runs passes; refuses (exit 1, the list printed) otherwise
#   make TIER=ci signoff   CI's sign-off alone (no report written)
#   make CELL=<block> <step>  one step of one block: netlist layout drc lvs rcx sim check signoff views
#                   datasheet (a behavioural block has no layout: its drc, lvs, rcx do nothing)
ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
# the built blocks of the spec table's Blocks table (cells and the behavioural reference)
CELLS := $(shell tclsh $(ROOT)/flow/check_spec.tcl -info blocks 2>/dev/null | awk '$$3 != "-" { print $$1 }')
NPROC := $(shell nproc 2>/dev/null || echo 2)
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(NPROC)
endif
TIER ?= full

ifdef CELL
include $(ROOT)/flow/cell.mk
else
.PHONY: all signoff runs test release clean
all: signoff

# every block's gates and runs of the tier, the blocks side by side on the shared cores; progress
# lines count the runs done against those to do (runs/progress.txt); the wall time and the cores
# go to runs/signoff_time_<tier>.txt for the report
runs:
	@bash $(ROOT)/flow/kit.sh
	@mkdir -p $(ROOT)/runs; n=0; for c in $(CELLS); do \
	    k=$$($(MAKE) -n --no-print-directory CELL=$$c TIER=$(TIER) drc lvs rcx sim 2>/dev/null | grep -c '/flow/sim\.sh '); n=$$((n + k)); done; \
	echo "$$n" > $(ROOT)/runs/progress.txt; \
	echo "signoff: tier $(TIER), blocks $(CELLS): $$n bench runs to do on $(NPROC) cores"; \
	t0=$$(date +%s); st=0; \
	SIM_PROGRESS=$(ROOT)/runs/progress.txt $(MAKE) --no-print-directory -k TIER=$(TIER) $(addprefix cellruns-,$(CELLS)) || st=1; \
	wall=$$(( $$(date +%s) - t0 )); \
	printf 'tier %s\nwall %s\ncores %s\nruns %s\n' $(TIER) $$wall $(NPROC) $$n > $(ROOT)/runs/signoff_time_$(TIER).txt; \
	echo "signoff: tier $(TIER): runs done in $$wall s"; exit $$st

cellruns-%:
	+@$(MAKE) --no-print-directory -k CELL=$* TIER=$(TIER) drc lvs rcx sim

signoff:
	+@st=0; $(MAKE) --no-print-directory TIER=$(TIER) runs || st=1; \
	echo; echo "## umkd1s spec table (tier $(TIER))"; echo; \
	tclsh $(ROOT)/flow/check_spec.tcl -tier $(TIER) -gates || st=1; \
	tclsh $(ROOT)/flow/check_conditions.tcl -tier $(TIER) -quiet 1 || st=1; \
	if [ "$(TIER)" = full ]; then tclsh $(ROOT)/flow/signoff_report.tcl write || st=1; fi; exit $$st

test:
	@bash $(ROOT)/tests/run_tests.sh

release:
	@tclsh $(ROOT)/flow/release.tcl

clean:
	rm -rf $(ROOT)/runs
endif
