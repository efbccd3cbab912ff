# flow/cell.mk -- the one Makefile pattern every cell uses; the top Makefile includes it when
# CELL is set:  make CELL=<cell> netlist | layout | drc | lvs | rcx | sim | check | signoff | views | datasheet
# A cell is a folder cells/<cell>/ with xschem/<cell>.sch/.sym, layout/<cell>.tcl (Magic script)
# and bench/<bench>.spice; which bench runs at which corner and view, and which RC extraction a
# corner's R+C view uses, comes from the spec table (spec/spec_table.md).
# Everything generated goes to runs/<cell>/, one folder per step and per bench run.

FLOW    := $(ROOT)/flow
CELLDIR := $(ROOT)/cells/$(CELL)
RUN     := $(ROOT)/runs/$(CELL)

# no step runs on a missing or unknown kit: say why, starting "nokit", and stop
KIT_MSG := $(shell bash $(FLOW)/kit.sh 2>&1 >/dev/null)
ifneq ($(KIT_MSG),)
$(info $(KIT_MSG))
$(error kit check failed)
endif

ifeq ($(wildcard $(CELLDIR)/xschem/$(CELL).sch),)
$(error CELL=$(CELL): no schematic cells/$(CELL)/xschem/$(CELL).sch (known cells: $(notdir $(wildcard $(ROOT)/cells/*))))
endif

SCH     := $(CELLDIR)/xschem/$(CELL).sch
NET_LVS := $(RUN)/netlist/$(CELL).spice
NET_SIM := $(RUN)/netlist/$(CELL)_sim.spice
MAG     := $(RUN)/layout/$(CELL).mag

# "<bench>-<corner>-<view>-<rc>" for every run the spec table asks of this cell (rc: the Magic
# extraction style of the corner's R+C view, "-" for the schematic)
RUNLIST := $(shell tclsh $(FLOW)/check_spec.tcl -runlist $(CELL) | tr ' ' '-')
ifeq ($(RUNLIST),)
$(error CELL=$(CELL): the spec table asks no run of this cell (or cannot be read: tclsh flow/check_spec.tcl -runlist $(CELL)))
endif
run_b  = $(word 1,$(subst -, ,$(1)))
run_c  = $(word 2,$(subst -, ,$(1)))
run_v  = $(word 3,$(subst -, ,$(1)))
run_rc = $(word 4,$(subst -, ,$(1)))
RCS     := $(sort $(foreach r,$(RUNLIST),$(filter-out -,$(call run_rc,$(r)))))
# R+C netlist of one RC corner: runs/<cell>/rcx_<rc>/<cell>_rcx.spice
net_rcx  = $(RUN)/rcx_$(1)/$(CELL)_rcx.spice
RESULTS := $(foreach r,$(RUNLIST),$(RUN)/$(call run_b,$(r))-$(call run_c,$(r))-$(call run_v,$(r))/results.txt)
view_netlist = $(if $(filter sch,$(2)),$(NET_SIM),$(call net_rcx,$(1)))

.PHONY: netlist layout drc lvs rcx sim check signoff views datasheet
netlist: $(NET_LVS) $(NET_SIM)
layout: $(MAG)
sim: $(RESULTS)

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
# device, C on every signal net, the extraction style asked), else the rcx benches would
# measure something else
rcx_$(1): $(call net_rcx,$(1)) $(NET_LVS)
	tclsh $(FLOW)/rcx_gate.tcl $(call net_rcx,$(1)) $(NET_LVS) $(CELL) $(RUN)/rcx_$(1) $(1)
.PHONY: rcx_$(1)
endef
$(foreach rc,$(RCS),$(eval $(call RCXRUN,$(rc))))
rcx: $(foreach rc,$(RCS),rcx_$(rc))

define SIMRUN
$(RUN)/$(1)-$(2)-$(3)/results.txt: $(CELLDIR)/bench/$(1).spice $(wildcard $(CELLDIR)/bench/*.inc) $(call view_netlist,$(4),$(3)) $(FLOW)/sim.sh $(ROOT)/spec/spec_table.md
	bash $(FLOW)/sim.sh $$< $(2) $(3) $(call view_netlist,$(4),$(3)) $(RUN)/$(1)-$(2)-$(3)
endef
$(foreach r,$(RUNLIST),$(eval $(call SIMRUN,$(call run_b,$(r)),$(call run_c,$(r)),$(call run_v,$(r)),$(call run_rc,$(r)))))

check:
	tclsh $(FLOW)/check_spec.tcl -block $(CELL) -gates

# sign-off: every gate and bench (-k: all of them, even after a miss), then the verdict and the
# conditions every run measured at (against the spec table)
signoff:
	@$(MAKE) --no-print-directory -k CELL=$(CELL) drc lvs rcx sim; st=$$?; \
	tclsh $(FLOW)/check_spec.tcl -block $(CELL) -gates || st=1; \
	tclsh $(FLOW)/check_conditions.tcl -block $(CELL) -quiet 1 || st=1; exit $$st

# write the datasheet's figures block from the last sign-off run (by hand, like views)
datasheet:
	tclsh $(FLOW)/datasheet.tcl write $(CELL)

# publish the generated layout as the cell's committed small view (run by hand, never by a flow)
views: $(MAG)
	mkdir -p $(CELLDIR)/mag
	rm -f $(CELLDIR)/mag/*.mag
	cp $(RUN)/layout/*.mag $(CELLDIR)/mag/
