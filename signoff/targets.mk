# Figure targets of each listed cell (its spec's `targets`) against the sign-off simulation (a cell with logic;
# a well tap has none: its targets are of its LEF), the LEF and, for a cell with a Liberty figure among its targets
# (slew_energy_ratio; `tclsh signoff/targets.tcl libcells`), the Liberty of every Liberty corner
# (build/views/relay_shift__<corner>.lib, char/lib.mk; corners: tech/corners.tcl, corners::liberty):
#   build/signoff/targets/<cell>.rpt   one line per target and condition, `met yes|no` (signoff/targets.tcl);
#                                      tests/test_unmet.py holds tests/UNMET.tsv to it (a miss is a row there)
#   build/signoff/targets/cases.rpt    the judge on synthetic figures just inside / just past each kind of limit
#                                      (the Liberty figure's on the synthetic Liberty files tests/cases/targets_lib/)
.PHONY: targets
TG_DIR := $(BUILD)/signoff/targets
TG_LIB_CELLS := $(shell tclsh signoff/targets.tcl libcells)
TG_LIBS := $(foreach k,$(shell tclsh char/config.tcl corners),$(BUILD)/views/relay_shift__$(k).lib)
TG_TCL := signoff/targets.tcl cells/library.tcl tech/corners.tcl char/libparse.tcl
define TG_CELL_RULES
$(TG_DIR)/$(1).rpt: $(if $(filter $(1),$(LOGIC_CELLS)),$(BUILD)/signoff/sim/$(1).rpt) $(BUILD)/views/$(1).lef $(if $(filter $(1),$(TG_LIB_CELLS)),$(TG_LIBS)) $(TG_TCL) cells/$(2)/spec.tcl
	@mkdir -p $$(@D)
	tclsh signoff/targets.tcl report $(1) $(BUILD)/signoff/sim/$(1).rpt $(BUILD)/views/$(1).lef $$@ $(if $(filter $(1),$(TG_LIB_CELLS)),$(TG_LIBS))
endef
$(foreach c,$(CELLS),$(eval $(call TG_CELL_RULES,$(c),$(call family_of,$(c)))))
$(TG_DIR)/cases.rpt: tests/cases/targets_cases.tsv $(wildcard tests/cases/targets_lib/*.lib) $(TG_TCL)
	@mkdir -p $(@D)
	tclsh signoff/targets.tcl cases $< $@
	@tail -1 $@
targets: $(foreach c,$(CELLS),$(TG_DIR)/$(c).rpt) $(TG_DIR)/cases.rpt
check: targets
