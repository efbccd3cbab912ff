# umkd1s -- top Makefile.
#   make            sign-off of every block (DRC, LVS, benches on schematic and R+C extraction at
#                   every corner the spec table names) and the spec table; fails on any miss
#   make test       the test suite (gates, benches, checker and the planted-fault tests)
#   make release    release notes, only when the unmet list holds nothing but rows out of reach and
#                   the sign-off of the last runs passes; refuses (exit 1, the list printed) otherwise
#   make CELL=<block> <step>  one step of one block: netlist layout drc lvs rcx sim check signoff views
#                   datasheet (a behavioural block has no layout: its drc, lvs, rcx do nothing)
ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
# the built blocks of the spec table's Blocks table (cells and the behavioural reference)
CELLS := $(shell tclsh $(ROOT)/flow/check_spec.tcl -info blocks 2>/dev/null | awk '$$3 != "-" { print $$1 }')
NPROC := $(shell nproc 2>/dev/null || echo 2)
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(NPROC)
endif

ifdef CELL
include $(ROOT)/flow/cell.mk
else
.PHONY: all signoff test release clean
all: signoff

signoff:
	@bash $(ROOT)/flow/kit.sh
	@st=0; for c in $(CELLS); do $(MAKE) --no-print-directory -k CELL=$$c drc lvs rcx sim || st=1; done; \
	echo; echo "## umkd1s spec table"; echo; \
	tclsh $(ROOT)/flow/check_spec.tcl -gates || st=1; \
	tclsh $(ROOT)/flow/check_conditions.tcl -quiet 1 || st=1; exit $$st

test:
	@bash $(ROOT)/tests/run_tests.sh

release:
	@tclsh $(ROOT)/flow/release.tcl

clean:
	rm -rf $(ROOT)/runs
endif
