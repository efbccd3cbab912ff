# umkd1s -- top Makefile.
#   make            sign-off of every cell (DRC, LVS, benches on schematic and R+C extraction at
#                   every corner the spec table names) and the spec table; fails on any miss
#   make test       the test suite (gates, benches, checker and the planted-fault tests)
#   make CELL=<cell> <step>   one step of one cell: netlist layout drc lvs rcx sim check signoff views
ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CELLS := comparator
NPROC := $(shell nproc 2>/dev/null || echo 2)
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(NPROC)
endif

ifdef CELL
include $(ROOT)/flow/cell.mk
else
.PHONY: all signoff test clean
all: signoff

signoff:
	@bash $(ROOT)/flow/kit.sh
	@st=0; for c in $(CELLS); do $(MAKE) --no-print-directory -k CELL=$$c drc lvs rcx sim || st=1; done; \
	echo; echo "## umkd1s spec table"; echo; \
	tclsh $(ROOT)/flow/check_spec.tcl -gates || st=1; \
	tclsh $(ROOT)/flow/check_conditions.tcl -quiet 1 || st=1; exit $$st

test:
	@bash $(ROOT)/tests/run_tests.sh

clean:
	rm -rf $(ROOT)/runs
endif
