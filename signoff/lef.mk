# LEF gates (owned by the LVS/extraction work), signoff/lefcheck.py (KLayout python):
#   make lefcheck  build/signoff/lef/<cell>.rpt: (a) committed views/<cell>.lef equals build/views/<cell>.lef
#                  (whitespace only normalised); (b) every LEF pin rect lies on its own net's drawn geometry in the
#                  GDS; (c) every VDDL shape (LEF and layout) lies inside the cell and touches no rail band.
#                  build/signoff/lef/cases/<cell>/cases.rpt (pins by the roles of the cell's spec): pin rects moved 0 / to the edge / one 5 nm step past
#                  the edge / 1 um; VDDL moved to one step from, onto, and over a rail (LEF and GDS copies).
.PHONY: lefcheck
LEF_DIR := $(BUILD)/signoff/lef

# what the LEF must say beyond the layout (signoff/lefcheck.py LEF_EXPECT): CLASS CORE WELLTAP on a well tap
# (TAP_CELLS), the body pins of a VDDL-region cell without taps (its spec's `body`), and the region's n-well
# band allowed NW_OVH past the sides of a region cell (REGION_CELLS)
lef_expect = class=$(if $(filter $(1),$(TAP_CELLS)),CORE WELLTAP,CORE)$(if $(filter $(1),$(DRC_TAPLESS)),;body=$(foreach p,$(shell tclsh cells/library.tcl spec $(1) body),$(if $(filter VPB VNB,$(p)),$(p))))$(if $(filter $(1),$(REGION_CELLS)),;region=1)
define LEF_CELL_RULES
$(LEF_DIR)/$(1).rpt: $(BUILD)/views/$(1).lef $(BUILD)/cells/$(1)/$(1).gds signoff/lefcheck.py $(wildcard views/$(1).lef)
	@mkdir -p $(LEF_DIR)
	@LEF_EXPECT="$(call lef_expect,$(1))" $(PYTHON_EXE) signoff/lefcheck.py check views/$(1).lef $(BUILD)/views/$(1).lef $(BUILD)/cells/$(1)/$(1).gds $(1) $$@ > /dev/null
	@printf '%s: ' $$@; tail -1 $$@

$(LEF_DIR)/cases/$(1)/cases.rpt: $(BUILD)/views/$(1).lef $(BUILD)/cells/$(1)/$(1).gds signoff/lefcheck.py signoff/pins.tcl cells/$(firstword $(subst _, ,$(1)))/spec.tcl
	@rm -rf $(LEF_DIR)/cases/$(1); mkdir -p $(LEF_DIR)/cases/$(1)
	@LEF_EXPECT="$(call lef_expect,$(1))" $(PYTHON_EXE) signoff/lefcheck.py cases $(BUILD)/views/$(1).lef $(BUILD)/cells/$(1)/$(1).gds $(1) $(LEF_DIR)/cases/$(1) \
	  "$$$$(tclsh signoff/pins.tcl $(1) input output vddl)" > $(LEF_DIR)/cases/$(1)/cases.log
	@printf '%s: ' $$@; tail -1 $$@
endef
$(foreach c,$(CELLS),$(eval $(call LEF_CELL_RULES,$(c))))

lefcheck: $(foreach c,$(CELLS),$(LEF_DIR)/$(c).rpt $(LEF_DIR)/cases/$(c)/cases.rpt)
check: $(foreach c,$(CELLS),$(LEF_DIR)/$(c).rpt $(LEF_DIR)/cases/$(c)/cases.rpt)
