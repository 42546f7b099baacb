# Extraction, LVS and damaged copies (owned by the LVS/extraction work).
#   make ext     build/signoff/ext/<cell>.lvs.spice and <cell>.spice (parasitic C, for ngspice)
#   make lvs     build/signoff/lvs/<cell>.rpt (+ property cases: build/signoff/lvs/cases/*.rpt)
#   make damage  build/signoff/damage/<cell>/damage.rpt (each damaged copy must fail LVS)
# Reports end in RESULT PASS / RESULT FAIL <why>; recipes exit 0 when a report was written (tests read it).
.PHONY: ext lvs lvs-cases damage

EXT_DIR    := $(BUILD)/signoff/ext
LVS_DIR    := $(BUILD)/signoff/lvs
DAMAGE_DIR := $(BUILD)/signoff/damage
# cells/<family>/<cell>.cdl, family = cell name up to the first '_'
cdl_of = cells/$(firstword $(subst _, ,$(1)))/$(1).cdl

define LVS_CELL_RULES
$(EXT_DIR)/$(1).lvs.spice $(EXT_DIR)/$(1).spice &: $(BUILD)/cells/$(1)/$(1).mag $(call cdl_of,$(1)) signoff/extract.tcl
	@mkdir -p $(EXT_DIR)
	@EXT_MAG=$(BUILD)/cells/$(1)/$(1).mag EXT_OUT=$(EXT_DIR) EXT_CDL=$(TOP)/$(call cdl_of,$(1)) \
	  $(MAGIC) signoff/extract.tcl > $(EXT_DIR)/$(1).ext.log 2>&1; \
	  grep -q '^extract.tcl: OK' $(EXT_DIR)/$(1).ext.log || { tail -20 $(EXT_DIR)/$(1).ext.log; rm -f $(EXT_DIR)/$(1).spice $(EXT_DIR)/$(1).lvs.spice; exit 1; }

$(LVS_DIR)/$(1).rpt: $(EXT_DIR)/$(1).lvs.spice $(call cdl_of,$(1)) signoff/lvs.tcl
	@mkdir -p $(LVS_DIR)
	@tclsh signoff/lvs.tcl $(EXT_DIR)/$(1).lvs.spice $(call cdl_of,$(1)) $(1) $(LVS_DIR) > /dev/null
	@printf '%s: ' $$@; tail -1 $$@

# schematic property cases (tests/cases/lvs_property.tsv): one grid step in W or L must fail
$(LVS_DIR)/cases/$(1)/cases.rpt: $(EXT_DIR)/$(1).lvs.spice $(call cdl_of,$(1)) signoff/lvs.tcl signoff/lvs_cases.tcl tests/cases/lvs_property.tsv
	@rm -rf $(LVS_DIR)/cases/$(1); mkdir -p $(LVS_DIR)/cases/$(1)
	@tclsh signoff/lvs_cases.tcl $(EXT_DIR)/$(1).lvs.spice $(call cdl_of,$(1)) $(1) tests/cases/lvs_property.tsv $(LVS_DIR)/cases/$(1) > /dev/null
	@printf '%s: ' $$@; tail -1 $$@
endef
$(foreach c,$(CELLS),$(eval $(call LVS_CELL_RULES,$(c))))

ext: $(foreach c,$(CELLS),$(EXT_DIR)/$(c).spice)
lvs: $(foreach c,$(CELLS),$(LVS_DIR)/$(c).rpt)
lvs-cases: $(foreach c,$(CELLS),$(LVS_DIR)/cases/$(c)/cases.rpt)
check: $(foreach c,$(CELLS),$(LVS_DIR)/$(c).rpt $(LVS_DIR)/cases/$(c)/cases.rpt)

# ---- damaged copies of every listed cell (signoff/damage.tcl): each made from the real .mag, extracted, run
# through LVS; the kinds of a cell are its spec's `damages` (cells/<family>/spec.tcl), feedback_cut cuts the
# gate of the fet its spec's `feedback {gate G drain D}` names.
#   build/signoff/damage/<cell>/<kind>/{damage.txt,lvs.rpt}, build/signoff/damage/<cell>/damage.rpt
damages_of = $(shell tclsh cells/library.tcl spec $(1) damages)
feedback_of = $(shell tclsh cells/library.tcl spec $(1) feedback)
# $(1) cell, $(2) kind
define DAMAGE_RULES
$(DAMAGE_DIR)/$(1)/$(2)/damage.txt: $(BUILD)/cells/$(1)/$(1).mag signoff/damage.tcl cells/$(firstword $(subst _, ,$(1)))/spec.tcl
	@rm -rf $(DAMAGE_DIR)/$(1)/$(2); mkdir -p $(DAMAGE_DIR)/$(1)/$(2)
	@DMG_MAG=$(BUILD)/cells/$(1)/$(1).mag DMG_KIND=$(2) DMG_OUT=$(DAMAGE_DIR)/$(1)/$(2) \
	  $(if $(filter feedback_cut,$(2)),DMG_FEEDBACK="$(call feedback_of,$(1))") \
	  $(MAGIC) signoff/damage.tcl > $(DAMAGE_DIR)/$(1)/$(2)/damage.log 2>&1; \
	  test -s $$@ || echo "RESULT FAIL damage.tcl stopped (see damage.log)" > $$@

# the damaged netlist (<cell>/feedback_cut/<cell>.spice is the sim gate's input: pins in the CDL's order)
$(DAMAGE_DIR)/$(1)/$(2)/lvs.rpt: $(DAMAGE_DIR)/$(1)/$(2)/damage.txt signoff/extract.tcl signoff/lvs.tcl $(call cdl_of,$(1))
	@rm -f $$@
	@if grep -q '^RESULT PASS' $$<; then \
	  EXT_MAG=$(DAMAGE_DIR)/$(1)/$(2)/$(1).mag EXT_OUT=$(DAMAGE_DIR)/$(1)/$(2) \
	    $(if $(filter feedback_cut,$(2)),EXT_CDL=$(TOP)/$(call cdl_of,$(1))) \
	    $(MAGIC) signoff/extract.tcl > $(DAMAGE_DIR)/$(1)/$(2)/ext.log 2>&1; \
	  grep -q '^extract.tcl: OK' $(DAMAGE_DIR)/$(1)/$(2)/ext.log \
	  && tclsh signoff/lvs.tcl $(DAMAGE_DIR)/$(1)/$(2)/$(1).lvs.spice $(call cdl_of,$(1)) $(1) \
	       $(DAMAGE_DIR)/$(1)/$(2)/lvs $$@ > /dev/null \
	  || echo "RESULT FAIL extraction of the damaged copy failed" > $$@; \
	else echo "RESULT FAIL no damaged copy (see damage.txt)" > $$@; fi
endef
define DAMAGE_CELL_RULES
$(foreach k,$(call damages_of,$(1)),$(eval $(call DAMAGE_RULES,$(1),$(k))))
$(DAMAGE_DIR)/$(1)/damage.rpt: $(foreach k,$(call damages_of,$(1)),$(DAMAGE_DIR)/$(1)/$(k)/lvs.rpt) $(LVS_DIR)/$(1).rpt signoff/damage_rpt.tcl
	@tclsh signoff/damage_rpt.tcl $(DAMAGE_DIR)/$(1) $(LVS_DIR)/$(1).rpt $(call damages_of,$(1)) > $$@
	@printf '%s: ' $$@; tail -1 $$@
# the sim engineer's input
$(DAMAGE_DIR)/$(1)/feedback_cut/$(1).spice: $(DAMAGE_DIR)/$(1)/feedback_cut/lvs.rpt
endef
$(foreach c,$(CELLS),$(eval $(call DAMAGE_CELL_RULES,$(c))))
damage: $(foreach c,$(CELLS),$(DAMAGE_DIR)/$(c)/damage.rpt)
check: $(foreach c,$(CELLS),$(DAMAGE_DIR)/$(c)/damage.rpt)
