# Clock Cin gate (issue 5 item 4; owned by the characterization work, written apart from char/):
#   make cin   build/signoff/cin/<cell>.rpt: the input capacitance of each logic cell (LOGIC_CELLS) in the Liberty of every
#              corner of tech/corners.tcl against an ngspice charge measurement on the extracted netlist
#              (signoff/cin/cin_deck.tcl: a ramp, a calibrated in-circuit charge meter, rise and fall),
#              limit 5 % (signoff/cin/cin_config.tcl); build/signoff/cin/cases/<cell>.rpt: Liberty copies with
#              that capacitance halved, doubled, +-6 % (fail) and +-4 % (pass), and edited measurements just
#              past / inside each of the gate's other limits (tests/cases/cin_cases.tsv).
# Reports end in RESULT PASS / RESULT FAIL <why>; recipes exit 0 once a report is written (tests read it).
.PHONY: cin

CIN_DIR     := $(BUILD)/signoff/cin
CIN_CORNERS := $(shell tclsh signoff/cin/cin_config.tcl corners)
CIN_SRC     := signoff/cin/cin_config.tcl tech/corners.tcl tech/spiceinit cells/library.tcl
cin_lib      = $(BUILD)/views/relay_shift__$(1).lib
cin_spec     = cells/$(firstword $(subst _, ,$(1)))/spec.tcl

# one cell at one corner: the deck and its ngspice run
define CIN_CELL_CORNER
$(CIN_DIR)/$(1)/$(2)/cin.sp $(CIN_DIR)/$(1)/$(2)/meta.tcl &: $(BUILD)/signoff/ext/$(1).spice signoff/cin/cin_deck.tcl $(CIN_SRC) $(call cin_spec,$(1))
	@rm -rf $(CIN_DIR)/$(1)/$(2); mkdir -p $(CIN_DIR)/$(1)/$(2)
	tclsh signoff/cin/cin_deck.tcl $(1) $(2) $(BUILD)/signoff/ext/$(1).spice $(SPICELIB) $(CIN_DIR)/$(1)/$(2)

$(CIN_DIR)/$(1)/$(2)/cin.out: $(CIN_DIR)/$(1)/$(2)/cin.sp
	cd $(CIN_DIR)/$(1)/$(2) && $(NGSPICE) cin.sp > cin.out.tmp 2>&1; mv $(CIN_DIR)/$(1)/$(2)/cin.out.tmp $$@
endef
$(foreach c,$(LOGIC_CELLS),$(foreach k,$(CIN_CORNERS),$(eval $(call CIN_CELL_CORNER,$(c),$(k)))))

# per cell: the gate over every corner, and its cases
cin_args = $(foreach k,$(CIN_CORNERS),$(k) $(CIN_DIR)/$(1)/$(k) $(call cin_lib,$(k)))
define CIN_CELL
$(CIN_DIR)/$(1).rpt: $(foreach k,$(CIN_CORNERS),$(CIN_DIR)/$(1)/$(k)/cin.out $(call cin_lib,$(k))) signoff/cin/cin_check.tcl $(CIN_SRC) $(call cin_spec,$(1))
	tclsh signoff/cin/cin_check.tcl gate $$@ $(1) $(call cin_args,$(1)); tail -1 $$@

$(CIN_DIR)/cases/$(1).rpt: $(foreach k,$(CIN_CORNERS),$(CIN_DIR)/$(1)/$(k)/cin.out $(call cin_lib,$(k))) tests/cases/cin_cases.tsv signoff/cin/cin_check.tcl $(CIN_SRC) $(call cin_spec,$(1))
	@rm -rf $(CIN_DIR)/cases/$(1); mkdir -p $(CIN_DIR)/cases/$(1)
	tclsh signoff/cin/cin_check.tcl cases $$@ tests/cases/cin_cases.tsv $(CIN_DIR)/cases/$(1) $(1) $(call cin_args,$(1)); tail -1 $$@
endef
$(foreach c,$(LOGIC_CELLS),$(eval $(call CIN_CELL,$(c))))

# the logic cells (a well tap has no input)
CIN_REPORTS := $(foreach c,$(LOGIC_CELLS),$(CIN_DIR)/$(c).rpt $(CIN_DIR)/cases/$(c).rpt)
cin: $(CIN_REPORTS)
check: $(CIN_REPORTS)
