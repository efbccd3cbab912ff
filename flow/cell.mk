# flow/cell.mk -- the one Makefile pattern every block uses; the top Makefile includes it when
# CELL is set:  make CELL=<block> netlist | layout | drc | lvs | rcx | sim | check | signoff | views | datasheet
# A block is a row of the spec table's Blocks table (spec/spec_table.md). A `cell` block is a
# folder cells/<cell>/ with xschem/<cell>.sch/.sym, layout/<cell>.tcl (Magic script) and
# bench/<bench>.spice; a `behav` block (the behavioural reference) is a folder of model files
# (<folder>/*.spice, one subckt each) and bench/<bench>.spice, with no layout: its drc, lvs and
# rcx steps do nothing. Which bench runs at which corner and view, and which RC extraction a
# corner's R+C view uses, comes from the spec table.
# Everything generated goes to runs/<cell>/, one folder per step and per bench run.

FLOW    := $(ROOT)/flow
RUN     := $(ROOT)/runs/$(CELL)

# no step runs on a missing or unknown kit: say why, starting "nokit", and stop
KIT_MSG := $(shell bash $(FLOW)/kit.sh 2>&1 >/dev/null)
ifneq ($(KIT_MSG),)
$(info $(KIT_MSG))
$(error kit check failed)
endif

# the block's kind and folder (spec table, Blocks)
BLOCK_LINE := $(shell tclsh $(FLOW)/check_spec.tcl -info blocks 2>/dev/null | awk '$$1 == "$(CELL)" { print $$2, $$3 }')
KIND   := $(word 1,$(BLOCK_LINE))
FOLDER := $(word 2,$(BLOCK_LINE))
ifeq ($(KIND),)
$(error CELL=$(CELL): no such block in the spec table's Blocks table (blocks: $(shell tclsh $(FLOW)/check_spec.tcl -info blocks 2>&1 | awk '{ print $$1 }')))
endif
ifeq ($(FOLDER),-)
$(error CELL=$(CELL): block not built yet (spec table, Blocks: folder -))
endif
CELLDIR := $(ROOT)/$(FOLDER)

ifeq ($(KIND),cell)
ifeq ($(wildcard $(CELLDIR)/xschem/$(CELL).sch),)
$(error CELL=$(CELL): no schematic cells/$(CELL)/xschem/$(CELL).sch (known cells: $(notdir $(wildcard $(ROOT)/cells/*))))
endif
endif

SCH     := $(CELLDIR)/xschem/$(CELL).sch
NET_LVS := $(RUN)/netlist/$(CELL).spice
NET_SIM := $(RUN)/netlist/$(CELL)_sim.spice
MAG     := $(RUN)/layout/$(CELL).mag
# a behavioural block's model: every .spice file of its folder, in name order
BEHAV_FILES := $(sort $(wildcard $(CELLDIR)/*.spice))
# TIER: ci runs the corners of tier ci, each bench in its short form (make test, CI); full (the
# default, make) runs every corner, and at the ci corners the short forms too (spec table,
# Conditions `tier` and Benches `short`)
TIER ?= full
ifeq ($(filter $(TIER),ci full),)
$(error TIER=$(TIER): not ci or full)
endif
# "<bench>-<corner>-<view>-<rc>-<form>" for every run the spec table asks of this cell in this tier
# (rc: the Magic extraction style of the corner's R+C view, "none" for the schematic; form: full or short)
RUNLIST := $(shell tclsh $(FLOW)/check_spec.tcl -tier $(TIER) -runlist $(CELL) | awk '{ if ($$4 == "-") $$4 = "none"; print $$1 "-" $$2 "-" $$3 "-" $$4 "-" $$5 }')
ifeq ($(RUNLIST),)
$(error CELL=$(CELL): the spec table asks no run of this cell (or cannot be read: tclsh flow/check_spec.tcl -runlist $(CELL)))
endif
run_b  = $(word 1,$(subst -, ,$(1)))
run_c  = $(word 2,$(subst -, ,$(1)))
run_v  = $(word 3,$(subst -, ,$(1)))
run_rc = $(word 4,$(subst -, ,$(1)))
run_f  = $(word 5,$(subst -, ,$(1)))
# a run's folder: runs/<cell>/<bench>-<corner>-<view>, a short form's under runs/<cell>/short/
run_dir = $(RUN)/$(if $(filter short,$(5)),short/)$(1)-$(2)-$(3)
# what of the spec table a run's deck takes (a corner's device section, temperature and supply; a
# bench's short form), one stamp file each, rewritten only when it changes: a run is redone when
# they change, never for an edit of the table's prose
STAMPS := $(RUN)/stamps
STAMP_ERR := $(shell tclsh $(FLOW)/check_spec.tcl -stamps $(CELL) $(STAMPS) 2>&1)
ifneq ($(STAMP_ERR),)
$(error CELL=$(CELL): $(STAMP_ERR))
endif
RCS     := $(sort $(foreach r,$(RUNLIST),$(filter-out none,$(call run_rc,$(r)))))
# R+C netlist of one RC corner: runs/<cell>/rcx_<rc>/<cell>_rcx.spice
net_rcx  = $(RUN)/rcx_$(1)/$(CELL)_rcx.spice
# the runs, longest first by the CPU seconds the last report gives them (spec/signoff.md, Figures),
# those it does not know before them: on a few cores the last runs to end are then short ones
RUNDIRS := $(foreach r,$(RUNLIST),$(patsubst $(RUN)/%,%,$(call run_dir,$(call run_b,$(r)),$(call run_c,$(r)),$(call run_v,$(r)),-,$(call run_f,$(r)))))
ORDER   := $(shell awk -F' [|] ' '$$1 == "| $(CELL)" && NF >= 10 { print $$10 + 0, ($$6 == "short" ? "short/" : "") $$2 "-" $$4 "-" $$5 }' $(ROOT)/spec/signoff.md 2>/dev/null | sort -rn | awk '!seen[$$2]++ { print $$2 }')
KNOWN   := $(filter $(RUNDIRS),$(ORDER))
RESULTS := $(addsuffix /results.txt,$(addprefix $(RUN)/,$(filter-out $(KNOWN),$(RUNDIRS)) $(KNOWN)))
view_netlist = $(if $(filter sch behav,$(2)),$(NET_SIM),$(call net_rcx,$(1)))

.PHONY: netlist layout drc lvs rcx sim check signoff views datasheet
sim: $(RESULTS)

ifeq ($(KIND),behav)
# the behavioural model as one netlist (every model file of the folder, in name order); the
# benches include it as dut.spice
netlist: $(NET_SIM)
$(NET_SIM): $(BEHAV_FILES)
	mkdir -p $(dir $@)
	{ echo "* $(CELL) behavioural model: $(notdir $(BEHAV_FILES)) (generated by flow/cell.mk)"; cat $^; } > $@.tmp
	mv $@.tmp $@

# no layout: nothing to draw, check or extract
layout drc lvs rcx views:
	@echo "$(CELL): behavioural block, no layout: nothing to do for $@"

else
netlist: $(NET_LVS) $(NET_SIM)
layout: $(MAG)

$(NET_LVS) $(NET_SIM) &: $(SCH) $(CELLDIR)/xschem/$(CELL).sym $(FLOW)/netlist.sh
	bash $(FLOW)/netlist.sh $(SCH) $(RUN)/netlist

$(MAG): $(CELLDIR)/layout/$(CELL).tcl $(FLOW)/layout_lib.tcl $(FLOW)/magic_steps.tcl
	bash $(FLOW)/magic.sh layout CELL=$(CELL) LAYSCRIPT=$< OUTDIR=$(RUN)/layout

# gates re-run every time (seconds each), so a verdict is never a stale file
drc: $(MAG)
	bash $(FLOW)/drc.sh $(MAG) $(RUN)/drc

lvs: $(MAG) $(NET_LVS)
	bash $(FLOW)/magic.sh lvs MAG=$(MAG) OUTDIR=$(RUN)/lvs
	bash $(FLOW)/lvs.sh $(RUN)/lvs/$(CELL).spice $(NET_LVS) $(CELL) $(RUN)/lvs

define RCXRUN
$(call net_rcx,$(1)): $(MAG)
	bash $(FLOW)/magic.sh rcx MAG=$(MAG) OUTDIR=$(RUN)/rcx_$(1) RC=$(1)

# the R+C netlist must be the extracted circuit of its RC corner with its parasitics (pins, every
# device, C on every signal net and each net's C as the capacitance-only extraction counts it,
# the extraction style asked), else the rcx benches would measure something else
rcx_$(1): $(call net_rcx,$(1)) $(NET_LVS)
	tclsh $(FLOW)/rcx_gate.tcl $(call net_rcx,$(1)) $(NET_LVS) $(CELL) $(RUN)/rcx_$(1) $(1)
.PHONY: rcx_$(1)
endef
$(foreach rc,$(RCS),$(eval $(call RCXRUN,$(rc))))
rcx: $(foreach rc,$(RCS),rcx_$(rc))

# publish the generated layout as the cell's committed small view (run by hand, never by a flow)
views: $(MAG)
	mkdir -p $(CELLDIR)/mag
	rm -f $(CELLDIR)/mag/*.mag
	cp $(RUN)/layout/*.mag $(CELLDIR)/mag/
endif

# a cross-check bench that wraps its bench (".include tb_<bench>.spice": the same deck measured a
# second way) reads that bench's records from its run beside it (flow/sim.sh): it runs after it
WRAPPERS := $(notdir $(basename $(shell grep -l '^\.include  *tb_[A-Za-z0-9_]*\.spice' $(CELLDIR)/bench/*_xc.spice 2>/dev/null)))
# a run depends on its bench, the bench a cross-check wraps (<bench>_xc includes <bench>) and,
# for a wrapper, that bench's run, the bench parts (*.inc), the shared procedures (flow/*.inc), its
# netlist, sim.sh and the stamps of its corner and bench
define SIMRUN
$(call run_dir,$(1),$(2),$(3),-,$(5))/results.txt: $(CELLDIR)/bench/$(1).spice $(filter-out $(CELLDIR)/bench/$(1).spice,$(wildcard $(CELLDIR)/bench/$(patsubst %_xc,%,$(1)).spice)) $(wildcard $(CELLDIR)/bench/*.inc) $(wildcard $(FLOW)/*.inc) $(call view_netlist,$(4),$(3)) $(FLOW)/sim.sh $(STAMPS)/corner_$(2).txt $(STAMPS)/bench_$(1).txt $(if $(filter $(1),$(WRAPPERS)),$(call run_dir,$(patsubst %_xc,%,$(1)),$(2),$(3),-,$(5))/results.txt)
	SIM_RECORDS=$(if $(filter $(1)_xc-$(2)-$(3)-%-$(5),$(RUNLIST)),1,0) bash $(FLOW)/sim.sh $$< $(2) $(3) $(call view_netlist,$(4),$(3)) $(call run_dir,$(1),$(2),$(3),-,$(5)) $(5)
endef
$(foreach r,$(RUNLIST),$(eval $(call SIMRUN,$(call run_b,$(r)),$(call run_c,$(r)),$(call run_v,$(r)),$(call run_rc,$(r)),$(call run_f,$(r)))))

check:
	tclsh $(FLOW)/check_spec.tcl -tier $(TIER) -block $(CELL) -gates

# sign-off: every gate and bench (-k: all of them, even after a miss), then the verdict and the
# conditions every run measured at (against the spec table)
signoff:
	@$(MAKE) --no-print-directory -k CELL=$(CELL) drc lvs rcx sim; st=$$?; \
	tclsh $(FLOW)/check_spec.tcl -tier $(TIER) -block $(CELL) -gates || st=1; \
	tclsh $(FLOW)/check_conditions.tcl -tier $(TIER) -block $(CELL) -quiet 1 || st=1; exit $$st

# write the datasheet's figures block from the last sign-off run (by hand, like views)
datasheet:
	tclsh $(FLOW)/datasheet.tcl write $(CELL)
