# ---- sizing loop (issue 8): re-size a comparator's devices, check every step, keep what raises the
# worst-corner margin; log reports/sizing/<cell>.md; a kept size replaces cells/<cell>/ only after
# make CELL=<cell> test passes on it (run on a copy in build/sizing/<cell>/repo)
#   make size CELL=qcmp_n [ITER=40]
ITER ?= 40
SIZE_CELLS := qcmp_n qcmp_i qcmp_p
.PHONY: size
size:
	@test -n "$(CELL)" || { echo "error: make size needs CELL=<cell> (one of: $(SIZE_CELLS))"; exit 2; }
	@$(TCLSH) scripts/size.tcl $(CELL) -iter $(ITER)

# make test: a short run on copies in build/ (keep and reject paths, the table, the .mag changed only
# when a size was kept), bad input (clear error, no file changed), and the geometry diff's damage
SZ := $(B)/sizing/test
TEST_EXTRA += $(L)/check/sizing_short_keep.txt $(L)/check/sizing_short_reject.txt $(L)/check/sizing_bad_input.txt $(D)/sizing_geometry_moved/result.txt
# sizing_short_keep: reject then keep (committed to the copy); sizing_short_reject: nothing kept
$(L)/check/sizing_short_%.txt: tests/cases/sizing_short_%.tcl $(wildcard scripts/size*.tcl) $(call src,qcmp_i).mag
	@mkdir -p $(@D) $(SZ)
	@$(TCLSH) scripts/size_test.tcl short $< $(SZ)/short_$* $@ > $(SZ)/short_$*.log 2>&1 || true
	$(call progress,lib,sizing-short-$*)
$(L)/check/sizing_bad_input.txt: tests/cases/sizing_bad_input.tcl $(wildcard scripts/size*.tcl)
	@mkdir -p $(@D)
	@mkdir -p $(SZ)
	@$(TCLSH) scripts/size_test.tcl bad tests/cases/sizing_bad_input.tcl $(SZ)/bad $@ > $(SZ)/bad.log 2>&1 || true
	$(call progress,lib,sizing-bad-input)
# a resize whose rewrite also stretched the VGND li1 rail (the "overlaps the window" bug of the
# guide): DRC and LVS stay clean, only the geometry diff can catch it
$(D)/sizing_geometry_moved/result.txt: tests/cases/sizing_geometry_moved.tcl $(wildcard scripts/size*.tcl) scripts/klayout/size_diff.py
	@mkdir -p $(@D)
	@$(TCLSH) scripts/size_test.tcl geometry tests/cases/sizing_geometry_moved.tcl $(@D)/work $(@D)/check.txt > $(@D)/log 2>&1 || true
	@$(call caught,$(@D)/check.txt,$@)
# the comparators report reads the sizing logs; the speed study (reports/sizing/speed.md) is only
# linked from it and is rewritten by make size-speed, not by make test
reports/comparators.md: $(foreach c,$(SIZE_CELLS),reports/sizing/$(c).md)
# what made the comparators fast: leaky rail, leaky rail + capacitor, biased rail (drawn)
.PHONY: size-speed
size-speed: reports/sizing/speed.md
reports/sizing/speed.md: scripts/size_speed.tcl scripts/size_sim.tcl scripts/comparator_history.tcl tests/cases/qcmp_n_leaky_rail.cdl tests/cases/qcmp_p_leaky_rail.cdl $(foreach c,qcmp_n qcmp_p,$(B)/$(c)/cell.pex.spice)
	@CQ_SIZE_JOBS=3 $(TCLSH) scripts/size_speed.tcl $@ $(B)/sizing/speed
# damaged copies of the short runs: a swapped expectation (the table is read), and a copy whose .mag
# changed although nothing was kept (the files are compared)
$(D)/sizing_wrong_decision/result.txt: $(L)/check/sizing_short_keep.txt tests/cases/sizing_damage_decision.tcl
	@rm -rf $(@D) && mkdir -p $(@D) && cp -r $(SZ)/short_keep $(@D)/work
	@$(TCLSH) scripts/size_test.tcl verify tests/cases/sizing_damage_decision.tcl $(@D)/work $(@D)/check.txt > $(@D)/log 2>&1 || true
	@$(call caught,$(@D)/check.txt,$@)
$(D)/sizing_changed_unkept/result.txt: $(L)/check/sizing_short_reject.txt tests/cases/sizing_short_reject.tcl
	@rm -rf $(@D) && mkdir -p $(@D) && cp -r $(SZ)/short_reject $(@D)/work
	@echo "rect 0 0 2 2" >> $(@D)/work/src/$(LIB)__qcmp_i.mag
	@$(TCLSH) scripts/size_test.tcl verify tests/cases/sizing_short_reject.tcl $(@D)/work $(@D)/check.txt > $(@D)/log 2>&1 || true
	@$(call caught,$(@D)/check.txt,$@)
TEST_EXTRA += $(D)/sizing_wrong_decision/result.txt $(D)/sizing_changed_unkept/result.txt
