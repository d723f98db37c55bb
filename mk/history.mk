# ---- comparator history: the extracted comparators driven through 39 level steps (every one-level
# and multi-level step, three passes), each held for the cell's settle; Y right at the end of every
# slot (scripts/comparator_history.tcl). Catches a shifted rail that remembers earlier edges.
HIST_CORNERS := $(shell echo 'source tech/template.tcl; puts $$cq::corners' | $(TCLSH))
HIST_CHECKS  := $(foreach c,$(COMPARATORS),$(foreach k,$(HIST_CORNERS),$(B)/$(c)/check/history_$(k).txt))
TEST_EXTRA   += $(HIST_CHECKS) $(D)/qcmp_p_leaky_rail_history/result.txt
.PHONY: history
history: $(HIST_CHECKS)
define history_rule
$(B)/%/check/history_$(1).txt: $(B)/%/cell.pex.spice cells/%/cell.tcl scripts/comparator_history.tcl scripts/size_sim.tcl scripts/cells.tcl
	@mkdir -p $$(@D)
	@$(TCLSH) scripts/comparator_history.tcl $$* $$< $(1) $(B)/$$*/history/$(1) $$@ > /dev/null 2>&1 || echo "FAIL history script error ($(B)/$$*/history/$(1))" > $$@
	$$(call progress,$$*,history_$(1))
endef
$(foreach k,$(HIST_CORNERS),$(eval $(call history_rule,$(k))))
# damaged copy: qcmp_p as it was before its bias current (tests/cases/qcmp_p_leaky_rail.cdl: two
# leakage-fed diodes lift the ground); its y2 keeps the charge of earlier edges: the history test fails
$(D)/qcmp_p_leaky_rail_history/result.txt: tests/cases/qcmp_p_leaky_rail.cdl scripts/comparator_history.tcl cells/qcmp_p/cell.tcl
	@mkdir -p $(@D)
	@$(TCLSH) scripts/comparator_history.tcl qcmp_p $< ss $(@D)/work $(@D)/check.txt >/dev/null 2>&1 || true
	@$(call caught,$(@D)/check.txt,$@)
