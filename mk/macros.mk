# ---- generated macros: the committed .mag equals a fresh output of its generator ------------------
# qdec, qdec_dcvs and qlut2 are drawn by scripts from their cell.tcl and their subcells' layouts; a
# subcell or generator change that was not redrawn leaves a stale committed .mag, which this names.
MACRO_GEN_qdec      := scripts/decoder_layout.tcl qdec
MACRO_GEN_qdec_dcvs := scripts/decoder_layout.tcl qdec_dcvs
MACRO_GEN_qlut2     := scripts/qlut2_layout.tcl
MACRO_FIX_qdec      := make decoder-layout
MACRO_FIX_qdec_dcvs := make decoder-layout
MACRO_FIX_qlut2     := make qlut2-layout
GEN_MACROS := qdec qdec_dcvs qlut2
GEN_CHECKS := $(foreach c,$(GEN_MACROS),$(B)/$(c)/check/layout_generated.txt)
TEST_EXTRA += $(GEN_CHECKS) $(D)/qdec_moved_instance/result.txt
$(B)/%/regen/layout.mag: $$(firstword $$(MACRO_GEN_$$*)) cells/%/cell.tcl $(wildcard cells/*/*.mag)
	@mkdir -p $(@D)
	@$(TCLSH) $(MACRO_GEN_$*) $@ > $(@D)/gen.log 2>&1 || { echo "error: $(MACRO_GEN_$*) failed (see $(@D)/gen.log)"; rm -f $@; exit 1; }
$(B)/%/check/layout_generated.txt: $(B)/%/regen/layout.mag scripts/same_layout.tcl
	@mkdir -p $(@D)
	@$(TCLSH) scripts/same_layout.tcl $(call src,$*).mag $< $@ "$(MACRO_FIX_$*)"
	$(call progress,$*,layout-generated)
# damage: a copy of qdec's committed .mag with its first instance moved by one site must differ
$(D)/qdec_moved_instance/result.txt: $(B)/qdec/regen/layout.mag scripts/same_layout.tcl
	@mkdir -p $(@D)
	@awk '!done && /^transform / { $$4 = $$4 + 96; done = 1 } { print }' $(call src,qdec).mag > $(@D)/$(LIB)__qdec.mag
	@$(TCLSH) scripts/same_layout.tcl $(@D)/$(LIB)__qdec.mag $< $(@D)/check.txt "$(MACRO_FIX_qdec)"
	@$(call caught,$(@D)/check.txt,$@)
