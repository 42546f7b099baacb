# Figure targets of each listed cell (its spec's `targets`) against the sign-off simulation (a cell with logic;
# a well tap has none: its targets are of its LEF) and the LEF:
#   build/signoff/targets/<cell>.rpt   one line per target and condition, `met yes|no` (signoff/targets.tcl);
#                                      tests/test_unmet.py holds tests/UNMET.tsv to it (a miss is a row there)
#   build/signoff/targets/cases.rpt    the judge on synthetic figures just inside / just past each kind of limit
.PHONY: targets
TG_DIR := $(BUILD)/signoff/targets
define TG_CELL_RULES
$(TG_DIR)/$(1).rpt: $(if $(filter $(1),$(LOGIC_CELLS)),$(BUILD)/signoff/sim/$(1).rpt) $(BUILD)/views/$(1).lef signoff/targets.tcl cells/library.tcl cells/$(2)/spec.tcl
	@mkdir -p $$(@D)
	tclsh signoff/targets.tcl report $(1) $(BUILD)/signoff/sim/$(1).rpt $(BUILD)/views/$(1).lef $$@
endef
$(foreach c,$(CELLS),$(eval $(call TG_CELL_RULES,$(c),$(call family_of,$(c)))))
$(TG_DIR)/cases.rpt: tests/cases/targets_cases.tsv signoff/targets.tcl
	@mkdir -p $(@D)
	tclsh signoff/targets.tcl cases $< $@
	@tail -1 $@
targets: $(foreach c,$(CELLS),$(TG_DIR)/$(c).rpt) $(TG_DIR)/cases.rpt
check: targets
