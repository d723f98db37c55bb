# sky130_cq_mv: quaternary voltage-mode standard cells for SKY130 (thick oxide, 3.3 V).
#   make            build every cell's views and the merged LEF
#   make test       the full check: every cell through every step, damaged copies, summary
#   make CELL=inv_1 one cell only
# A new cell is a new folder under cells/: the rules below are patterns over it.
SHELL   := /bin/bash
LIB     := sky130_cq_mv
B       := build
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH   := tclsh
ALL_CELLS := $(sort $(notdir $(wildcard cells/*)))
CELLS   := $(if $(CELL),$(CELL),$(ALL_CELLS))

# bad input: a missing cell or a cell folder missing one of its views stops here, by name
$(foreach c,$(CELLS),$(if $(wildcard cells/$(c)/.),,$(error no cell '$(c)': cells/$(c)/ does not exist (cells: $(ALL_CELLS)))))
$(foreach c,$(CELLS),$(foreach v,mag cdl v,$(if $(wildcard cells/$(c)/$(LIB)__$(c).$(v)),,\
  $(error cells/$(c)/$(LIB)__$(c).$(v) is missing: every cell folder holds its .mag, .cdl and .v (and cell.tcl)))))
$(foreach c,$(CELLS),$(if $(wildcard cells/$(c)/cell.tcl),,$(error cells/$(c)/cell.tcl is missing: it states kind, inputs, outputs)))

CHECKS  := drc_magic_taps drc_magic_array drc_klayout_taps drc_klayout_array lvs sim_tt sim_ss lef_pins xor_kit
.SECONDEXPANSION:
.PHONY: all test cells lef checks summary clean references report
.DELETE_ON_ERROR:

all: cells lib/$(LIB).lef
cells: $(foreach c,$(CELLS),$(B)/$(c)/cell.gds $(B)/$(c)/cell.lef $(B)/$(c)/cell.pex.spice)

src = cells/$(1)/$(LIB)__$(1)
progress = @printf '%-8s %-18s %s\n' $(1) $(2) "$$(cat $@ 2>/dev/null | cut -c1-90)"

# ---- views -------------------------------------------------------------------
$(B)/%/cell.gds: $$(call src,$$*).mag tech/template.tcl
	@mkdir -p $(@D)
	@CQ_MAG=$< CQ_OUT=$@ $(MAGIC) scripts/magic/gds.tcl > $(@D)/gds.log 2>&1
	@echo "$*       gds"

$(B)/%/cell.lvs.spice: $$(call src,$$*).mag
	@mkdir -p $(@D)/lvs
	@CQ_MAG=$(abspath $<) CQ_MODE=lvs CQ_OUT=$(abspath $(@D))/lvs/$(LIB)__$*.spice $(MAGIC) scripts/magic/extract.tcl > $(@D)/extract.log 2>&1
	@cp $(@D)/lvs/$(LIB)__$*.spice $@

$(B)/%/cell.pex.spice: $$(call src,$$*).mag
	@mkdir -p $(@D)/pex
	@CQ_MAG=$(abspath $<) CQ_MODE=pex CQ_OUT=$(abspath $(@D))/pex/$(LIB)__$*.spice $(MAGIC) scripts/magic/extract.tcl > $(@D)/pex.log 2>&1
	@cp $(@D)/pex/$(LIB)__$*.spice $@
	@echo "$*       pex"

$(B)/%/cell.lef: $$(call src,$$*).mag
	@mkdir -p $(@D)
	@CQ_MAG=$< CQ_OUT=$@ $(MAGIC) scripts/magic/lef.tcl > $(@D)/lef.log 2>&1

$(B)/%/place/stamp: $$(call src,$$*).mag $$(wildcard cells/*/*.mag) scripts/place.tcl
	@$(TCLSH) scripts/place.tcl $* $(@D) && touch $@

$(B)/%/taps.gds: $(B)/%/place/stamp
	@CQ_MAG=$(B)/$*/place/$(LIB)__$*_taps.mag CQ_OUT=$@ $(MAGIC) scripts/magic/gds.tcl > $(@D)/gds_taps.log 2>&1
$(B)/%/array.gds: $(B)/%/place/stamp
	@CQ_MAG=$(B)/$*/place/$(LIB)__$*_array.mag CQ_OUT=$@ $(MAGIC) scripts/magic/gds.tcl > $(@D)/gds_array.log 2>&1

# merged LEF: committed; make test compares a fresh one against it
lib/$(LIB).lef: $(foreach c,$(ALL_CELLS),$(B)/$(c)/cell.lef) scripts/merge_lef.tcl
	@$(TCLSH) scripts/merge_lef.tcl $@ $(filter %.lef,$^)
	@echo "lib      $@"

# ---- checks: each writes "PASS|FAIL detail" to build/<cell>/check/<name>.txt --------
$(B)/%/check/drc_magic_taps.txt: $(B)/%/place/stamp
	@CQ_MAG=$(B)/$*/place/$(LIB)__$*_taps.mag CQ_OUT=$@ $(MAGIC) scripts/magic/drc.tcl > /dev/null 2>&1
	$(call progress,$*,drc-magic-taps)
$(B)/%/check/drc_magic_array.txt: $(B)/%/place/stamp
	@CQ_MAG=$(B)/$*/place/$(LIB)__$*_array.mag CQ_OUT=$@ $(MAGIC) scripts/magic/drc.tcl > /dev/null 2>&1
	$(call progress,$*,drc-magic-array)
$(B)/%/check/drc_klayout_taps.txt: $(B)/%/taps.gds
	@$(TCLSH) scripts/klayout_drc.tcl $< $(LIB)__$*_taps $(B)/$*/klayout_taps.xml $@
	$(call progress,$*,drc-klayout-taps)
$(B)/%/check/drc_klayout_array.txt: $(B)/%/array.gds
	@$(TCLSH) scripts/klayout_drc.tcl $< $(LIB)__$*_array $(B)/$*/klayout_array.xml $@
	$(call progress,$*,drc-klayout-array)
$(B)/%/check/lvs.txt: $(B)/%/cell.lvs.spice $$(call src,$$*).cdl
	@mkdir -p $(@D)
	@$(TCLSH) scripts/lvs.tcl $< $(word 2,$^) $(LIB)__$* $(B)/$*/lvs.report $@ > $(B)/$*/lvs.log 2>&1
	$(call progress,$*,lvs)
$(B)/%/check/sim_tt.txt: $(B)/%/cell.pex.spice $$(call src,$$*).v cells/%/cell.tcl scripts/bench.tcl
	@mkdir -p $(@D)
	@$(TCLSH) scripts/bench.tcl $* tt $< $(B)/$*/sim_tt $@ > $(B)/$*/sim_tt.log 2>&1
	$(call progress,$*,sim-tt)
$(B)/%/check/sim_ss.txt: $(B)/%/cell.pex.spice $$(call src,$$*).v cells/%/cell.tcl scripts/bench.tcl
	@mkdir -p $(@D)
	@$(TCLSH) scripts/bench.tcl $* ss $< $(B)/$*/sim_ss $@ > $(B)/$*/sim_ss.log 2>&1
	$(call progress,$*,sim-ss)
$(B)/%/check/lef_pins.txt: $(B)/%/cell.lef $(B)/%/cell.gds
	@mkdir -p $(@D)
	@klayout -b -r scripts/klayout/lef_pins.py -rd lef=$< -rd gds=$(word 2,$^) -rd result=$@ > $(B)/$*/lef_pins.log 2>&1 || true
	$(call progress,$*,lef-pins)
$(B)/%/check/xor_kit.txt: $(B)/%/cell.gds
	@mkdir -p $(@D)
	@klayout -b -r scripts/klayout/xor_kit.py -rd gds=$< -rd top=$(LIB)__$* -rd result=$@ > $(B)/$*/xor.log 2>&1 || true
	$(call progress,$*,xor-kit)

checks: $(foreach c,$(CELLS),$(foreach k,$(CHECKS),$(B)/$(c)/check/$(k).txt))

test:
	@rm -rf $(B)/*/check $(B)/damage $(B)/lib
	@$(MAKE) --no-print-directory -k checks library_checks damage; \
	 $(TCLSH) scripts/summary.tcl $(B)

clean:
	rm -rf $(B)
