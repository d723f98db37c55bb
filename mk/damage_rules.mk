# ---- damaged-copy rules shared by the feature files (mk/<topic>.mk) ---------------------------------
# Used through $(eval $(call ...)) when a file is read, so this file must sort before its users
# (mk/*.mk are included in name order).
# $(call damage_two_edits,DIR,CELL,EDIT1,EDIT2): DIR/$(LIB)__CELL.mag, the cell's layout with two
# scripts/damage.tcl edits ("add|remove LAYER X0 Y0 X1 Y1"), the first kept as DIR/step1.mag
define damage_two_edits
$(1)/$(LIB)__$(2).mag: $(call src,$(2)).mag
	@mkdir -p $$(@D)
	@$$(TCLSH) scripts/damage.tcl $$< $$(@D)/step1.mag $(3)
	@$$(TCLSH) scripts/damage.tcl $$(@D)/step1.mag $$@ $(4)
endef
# $(call damage_extract,DIR,CELL,MODE): DIR/MODE/CELL.spice, the lvs or pex extraction of the damaged
# copy DIR/$(LIB)__CELL.mag (log DIR/MODE.log)
define damage_extract
$(1)/$(3)/$(2).spice: $(1)/$(LIB)__$(2).mag
	@CQ_MAG=$$(abspath $$<) CQ_MODE=$(3) CQ_OUT=$$(abspath $$@) $$(MAGIC) scripts/magic/extract.tcl > $(1)/$(3).log 2>&1
endef
# $(call damage_bench,NAME,CELL,PEX,MORE_DEPS): $(D)/NAME/result.txt: the cell's PEX-versus-Verilog
# bench (scripts/bench.tcl, tt) on the damaged extraction PEX must fail
define damage_bench
$(D)/$(1)/result.txt: $(3) scripts/bench.tcl $(4)
	@mkdir -p $$(@D)
	@$$(TCLSH) scripts/bench.tcl $(2) tt $$< $$(@D)/sim $$(@D)/check.txt > /dev/null 2>&1
	@$$(call caught,$$(@D)/check.txt,$$@)
endef
