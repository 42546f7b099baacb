# lsup_1 sizing (owner: circuit/sizing). Included by cells/cells.mk (or, until then, by char/drivers.mk).
#   make sizing        the sweep (cells/lsup/sweep.tcl, 2 ngspice processes, one thread each, ~3 min) regenerates
#                      build/sizing/lsup_1.sizes.tcl + sizing.rpt (every sizing corner switches, X's 20-80 %
#                      transition <= corners::hd_max_transition_ns at 5 fF and max_capacitance_pf, energy per
#                      cycle from verified charge meters, static current per state), then
#                      build/sizing/reproduce.rpt (committed cells/lsup/lsup_1.sizes.tcl == regenerated),
#                      build/sizing/cdl.rpt (hand CDL == sizes), build/sizing/cases/cases.rpt (one-step
#                      perturbations of the sizes must fail both gates, the unchanged copy must pass),
#                      build/sizing/switch_cases.rpt (the switching + X-transition judge just inside/past each limit)
# Reports end in RESULT PASS / RESULT FAIL <why>; recipes exit 0 once a report is written (tests read it).
.PHONY: sizing
SIZING_DIR := $(BUILD)/sizing
SIZING_CELL := lsup_1

$(SIZING_DIR)/sizing.rpt $(SIZING_DIR)/$(SIZING_CELL).sizes.tcl &: cells/lsup/sweep.tcl tech/corners.tcl tech/spiceinit | $(BUILD)/kit.ok
	@mkdir -p $(SIZING_DIR)
	tclsh cells/lsup/sweep.tcl -out $(SIZING_DIR) -jobs 2 > $(SIZING_DIR)/sweep.log 2>&1 \
	  || { tail -20 $(SIZING_DIR)/sweep.log; rm -f $(SIZING_DIR)/sizing.rpt; exit 1; }
	@tail -1 $(SIZING_DIR)/sizing.rpt

$(SIZING_DIR)/reproduce.rpt: $(SIZING_DIR)/$(SIZING_CELL).sizes.tcl cells/lsup/$(SIZING_CELL).sizes.tcl cells/lsup/sizes_check.tcl \
		cells/lsup/sizing.rpt
	tclsh cells/lsup/sizes_check.tcl cmp cells/lsup/$(SIZING_CELL).sizes.tcl $(SIZING_DIR)/$(SIZING_CELL).sizes.tcl $@ \
	  cells/lsup/sizing.rpt $(SIZING_DIR)/sizing.rpt
	@tail -1 $@

$(SIZING_DIR)/cdl.rpt: cells/lsup/$(SIZING_CELL).cdl cells/lsup/$(SIZING_CELL).sizes.tcl cells/lsup/sizes_check.tcl
	@mkdir -p $(SIZING_DIR)
	tclsh cells/lsup/sizes_check.tcl cdl cells/lsup/$(SIZING_CELL).cdl cells/lsup/$(SIZING_CELL).sizes.tcl $(SIZING_CELL) $@
	@tail -1 $@

$(SIZING_DIR)/cases/cases.rpt: tests/cases/sizing_cases.tsv cells/lsup/$(SIZING_CELL).cdl cells/lsup/$(SIZING_CELL).sizes.tcl cells/lsup/sizes_check.tcl
	@rm -rf $(SIZING_DIR)/cases; mkdir -p $(SIZING_DIR)/cases
	tclsh cells/lsup/sizes_check.tcl cases tests/cases/sizing_cases.tsv cells/lsup/$(SIZING_CELL).sizes.tcl \
	  cells/lsup/$(SIZING_CELL).cdl $(SIZING_CELL) $(SIZING_DIR)/cases $@
	@tail -1 $@

$(SIZING_DIR)/switch_cases.rpt: tests/cases/sizing_switch_cases.tsv cells/lsup/sweep.tcl tech/corners.tcl | $(BUILD)/kit.ok
	@mkdir -p $(SIZING_DIR)
	tclsh cells/lsup/sweep.tcl -out $(SIZING_DIR) -cases tests/cases/sizing_switch_cases.tsv
	@tail -1 $@

SIZING_REPORTS := $(SIZING_DIR)/sizing.rpt $(SIZING_DIR)/reproduce.rpt $(SIZING_DIR)/cdl.rpt $(SIZING_DIR)/cases/cases.rpt \
                  $(SIZING_DIR)/switch_cases.rpt
sizing: $(SIZING_REPORTS)
check: $(SIZING_REPORTS)
