# KLayout XOR (diff, poly, met1) of each cell against every kit hd cell (owned by the LVS/extraction work).
#   make xor   build/signoff/xor/<cell>.rpt (PASS: no kit cell equal) and build/signoff/xor/cases/cases.rpt
#              (a renamed copy and a mirrored copy of kit cells must be found equal; a copy with one shape moved
#              by 5 nm must not; the case GDS are made here, in build/, never committed)
.PHONY: xor
XOR_DIR := $(BUILD)/signoff/xor
XOR_HD_GDS  := $(HD)/gds/sky130_fd_sc_hd.gds

define XOR_CELL_RULES
$(XOR_DIR)/$(1).rpt: $(BUILD)/cells/$(1)/$(1).gds signoff/xor.py
	@mkdir -p $(XOR_DIR)
	@$(PYTHON_EXE) signoff/xor.py check $(BUILD)/cells/$(1)/$(1).gds $(1) $(XOR_HD_GDS) $$@ > /dev/null
	@printf '%s: ' $$@; tail -1 $$@
endef
$(foreach c,$(CELLS),$(eval $(call XOR_CELL_RULES,$(c))))

$(XOR_DIR)/cases/cases.rpt: signoff/xor.py tests/cases/xor_cases.tsv
	@rm -rf $(XOR_DIR)/cases; mkdir -p $(XOR_DIR)/cases
	@$(PYTHON_EXE) signoff/xor.py cases $(XOR_HD_GDS) tests/cases/xor_cases.tsv $(XOR_DIR)/cases > $(XOR_DIR)/cases/cases.log
	@printf '%s: ' $@; tail -1 $@

xor: $(foreach c,$(CELLS),$(XOR_DIR)/$(c).rpt) $(XOR_DIR)/cases/cases.rpt
check: $(foreach c,$(CELLS),$(XOR_DIR)/$(c).rpt) $(XOR_DIR)/cases/cases.rpt
