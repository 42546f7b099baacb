# Sizing of every family of the library (cells/<family>/sweep.tcl, the thesis's method recomputed for
# SKY130; included by cells/cells.mk). Per family F of the listed cells:
#   build/sizing/F/sizing.rpt + F_<drive>.sizes.tcl   the sweep (`tclsh cells/F/sweep.tcl -out DIR -jobs 2`,
#                                 2 ngspice processes, one thread each): every sizing condition switches, ...
#   build/sizing/F/switch_cases.rpt   the sweep's pass/fail judge on tests/cases/F/sizing_switch_cases.tsv
# Per listed cell C (family F):
#   build/sizing/C/reproduce.rpt  committed cells/F/C.sizes.tcl == the regenerated one
#   build/sizing/C/cdl.rpt        the hand CDL cells/F/C.cdl == the sizes
#   build/sizing/C/cases.rpt      one-step perturbations (tests/cases/F/sizing_cases.tsv) fail both gates,
#                                 the unchanged copy passes
# Reports end in RESULT PASS / RESULT FAIL <why>; recipes exit 0 once a report is written (tests read it).
.PHONY: sizing
SIZING_DIR := $(BUILD)/sizing
SIZING_FAMILIES := $(sort $(foreach c,$(CELLS),$(call family_of,$(c))))

$(SIZING_DIR)/%/sizing.rpt: cells/%/sweep.tcl tech/corners.tcl tech/spiceinit | $(BUILD)/kit.ok
	@mkdir -p $(@D)
	tclsh cells/$*/sweep.tcl -out $(@D) -jobs 2 > $(@D)/sweep.log 2>&1 \
	  || { tail -20 $(@D)/sweep.log; rm -f $@; exit 1; }
	@tail -1 $@

$(SIZING_DIR)/%/switch_cases.rpt: tests/cases/%/sizing_switch_cases.tsv cells/%/sweep.tcl tech/corners.tcl | $(BUILD)/kit.ok
	@mkdir -p $(@D)
	tclsh cells/$*/sweep.tcl -out $(@D) -cases $<
	@tail -1 $@

# $(1) cell, $(2) its family
define SIZING_CELL_RULES
$(SIZING_DIR)/$(1)/reproduce.rpt: $(SIZING_DIR)/$(2)/sizing.rpt cells/$(2)/$(1).sizes.tcl cells/$(2)/sizing.rpt cells/sizes_check.tcl
	@mkdir -p $$(@D)
	tclsh cells/sizes_check.tcl cmp cells/$(2)/$(1).sizes.tcl $(SIZING_DIR)/$(2)/$(1).sizes.tcl $$@ cells/$(2)/sizing.rpt $(SIZING_DIR)/$(2)/sizing.rpt
	@tail -1 $$@
$(SIZING_DIR)/$(1)/cdl.rpt: cells/$(2)/$(1).cdl cells/$(2)/$(1).sizes.tcl cells/sizes_check.tcl
	@mkdir -p $$(@D)
	tclsh cells/sizes_check.tcl cdl cells/$(2)/$(1).cdl cells/$(2)/$(1).sizes.tcl $(1) $$@
	@tail -1 $$@
$(SIZING_DIR)/$(1)/cases.rpt: tests/cases/$(2)/sizing_cases.tsv cells/$(2)/$(1).cdl cells/$(2)/$(1).sizes.tcl cells/sizes_check.tcl
	@rm -rf $(SIZING_DIR)/$(1)/cases; mkdir -p $(SIZING_DIR)/$(1)/cases
	tclsh cells/sizes_check.tcl cases $$< cells/$(2)/$(1).sizes.tcl cells/$(2)/$(1).cdl $(1) $(SIZING_DIR)/$(1)/cases $$@
	@tail -1 $$@
endef
$(foreach c,$(CELLS),$(eval $(call SIZING_CELL_RULES,$(c),$(call family_of,$(c)))))

SIZING_REPORTS := $(foreach f,$(SIZING_FAMILIES),$(SIZING_DIR)/$(f)/sizing.rpt $(SIZING_DIR)/$(f)/switch_cases.rpt) \
                  $(foreach c,$(CELLS),$(foreach r,reproduce cdl cases,$(SIZING_DIR)/$(c)/$(r).rpt))
sizing: $(SIZING_REPORTS)
check: $(SIZING_REPORTS)
