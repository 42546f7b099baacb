# VDDL driver chain and device speeds (owner: circuit/sizing); included by char/char.mk.
#   make vddl-chain   build/char/vddl_chain/chain.rpt: the 20-inverter VDDL chain (char/vddl_chain.sp) switches
#                     at every sign-off condition with bounded edges, driving each listed cell's schematic
#                     (char/chain_check.tcl);
#                     build/char/vddl_chain_cases/chain_cases.rpt: its judge just inside/past each limit
#   make speeds       build/char/speeds.rpt: measured nfet/pfet speed of each model section against
#                     tech/corners.tcl; build/char/speeds_cases/speeds_cases.rpt: classifier edge cases
# Reports end in RESULT PASS / RESULT FAIL <why>; recipes exit 0 once a report is written (tests read it).
.PHONY: vddl-chain speeds

# what the chain check reads of each listed cell: its sizes (schematic load; a logic cell's), its spec (pins, roles)
DRV_CELL_SRC := cells/library.tcl char/config.tcl char/libspec.tcl \
	$(foreach c,$(LOGIC_CELLS),cells/$(firstword $(subst _, ,$(c)))/$(c).sizes.tcl) $(foreach c,$(CELLS),cells/$(firstword $(subst _, ,$(c)))/spec.tcl)

$(BUILD)/char/vddl_chain/chain.rpt: char/chain_check.tcl char/vddl_chain.sp $(DRV_CELL_SRC) tech/corners.tcl tech/spiceinit | $(BUILD)/kit.ok
	@rm -rf $(BUILD)/char/vddl_chain; mkdir -p $(BUILD)/char/vddl_chain
	tclsh char/chain_check.tcl $(BUILD)/char/vddl_chain > $(BUILD)/char/vddl_chain/check.log 2>&1 \
	  || { tail -20 $(BUILD)/char/vddl_chain/check.log; exit 1; }
	@tail -1 $@

$(BUILD)/char/speeds.rpt: char/speeds.tcl tech/corners.tcl tech/spiceinit | $(BUILD)/kit.ok
	@mkdir -p $(BUILD)/char/speeds
	tclsh char/speeds.tcl $(BUILD)/char/speeds > $(BUILD)/char/speeds/speeds.log 2>&1 \
	  || { tail -20 $(BUILD)/char/speeds/speeds.log; exit 1; }
	cp $(BUILD)/char/speeds/speeds.rpt $@
	@tail -1 $@

$(BUILD)/char/speeds_cases/speeds_cases.rpt: char/speeds.tcl tests/cases/speeds_cases.tsv
	@mkdir -p $(BUILD)/char/speeds_cases
	tclsh char/speeds.tcl $(BUILD)/char/speeds_cases -cases tests/cases/speeds_cases.tsv > /dev/null
	@tail -1 $@

$(BUILD)/char/vddl_chain_cases/chain_cases.rpt: char/chain_check.tcl tests/cases/chain_cases.tsv $(DRV_CELL_SRC) tech/corners.tcl | $(BUILD)/kit.ok
	@mkdir -p $(BUILD)/char/vddl_chain_cases
	tclsh char/chain_check.tcl $(BUILD)/char/vddl_chain_cases -cases tests/cases/chain_cases.tsv > /dev/null
	@tail -1 $@

DRIVERS_REPORTS := $(BUILD)/char/vddl_chain/chain.rpt $(BUILD)/char/vddl_chain_cases/chain_cases.rpt \
                   $(BUILD)/char/speeds.rpt $(BUILD)/char/speeds_cases/speeds_cases.rpt
vddl-chain: $(BUILD)/char/vddl_chain/chain.rpt $(BUILD)/char/vddl_chain_cases/chain_cases.rpt
speeds: $(BUILD)/char/speeds.rpt $(BUILD)/char/speeds_cases/speeds_cases.rpt
check: $(DRIVERS_REPORTS)
