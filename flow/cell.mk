# flow/cell.mk -- the one Makefile pattern every cell uses; the top Makefile includes it when
# CELL is set:  make CELL=<cell> netlist | layout | drc | lvs | rcx | sim | check | signoff | views | datasheet
# A cell is a folder cells/<cell>/ with xschem/<cell>.sch/.sym, layout/<cell>.tcl (Magic script)
# and bench/<bench>.spice; which bench runs at which corner and view comes from the spec table.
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
NET_RCX := $(RUN)/rcx/$(CELL)_rcx.spice

# "<bench>-<corner>-<view>" for every run the spec table asks of this cell
RUNLIST := $(shell tclsh $(FLOW)/check_spec.tcl -runlist $(CELL) | tr ' ' '-')
RESULTS := $(foreach r,$(RUNLIST),$(RUN)/$(r)/results.txt)
view_netlist = $(if $(filter sch,$(1)),$(NET_SIM),$(NET_RCX))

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

$(NET_RCX): $(MAG)
	bash $(FLOW)/magic.sh rcx MAG=$(MAG) OUTDIR=$(RUN)/rcx

# the R+C netlist must be the extracted circuit with its parasitics (pins, every device, C on
# every signal net), else the rcx benches would measure something else
rcx: $(NET_RCX) $(NET_LVS)
	tclsh $(FLOW)/rcx_gate.tcl $(NET_RCX) $(NET_LVS) $(CELL) $(RUN)/rcx

define SIMRUN
$(RUN)/$(1)-$(2)-$(3)/results.txt: $(CELLDIR)/bench/$(1).spice $(wildcard $(CELLDIR)/bench/*.inc) $(call view_netlist,$(3)) $(FLOW)/sim.sh
	bash $(FLOW)/sim.sh $$< $(2) $(3) $(call view_netlist,$(3)) $(RUN)/$(1)-$(2)-$(3)
endef
$(foreach r,$(RUNLIST),$(eval $(call SIMRUN,$(word 1,$(subst -, ,$(r))),$(word 2,$(subst -, ,$(r))),$(word 3,$(subst -, ,$(r))))))

check:
	tclsh $(FLOW)/check_spec.tcl -block $(CELL) -gates

# sign-off: every gate and bench (-k: all of them, even after a miss), then the verdict
signoff:
	@$(MAKE) --no-print-directory -k CELL=$(CELL) drc lvs rcx sim; st=$$?; \
	tclsh $(FLOW)/check_spec.tcl -block $(CELL) -gates || st=1; exit $$st

# write the datasheet's figures block from the last sign-off run (by hand, like views)
datasheet:
	tclsh $(FLOW)/datasheet.tcl write $(CELL)

# publish the generated layout as the cell's committed small view (run by hand, never by a flow)
views: $(MAG)
	mkdir -p $(CELLDIR)/mag
	rm -f $(CELLDIR)/mag/*.mag
	cp $(RUN)/layout/*.mag $(CELLDIR)/mag/
