# Sizing of every family of the library (cells/<family>/sweep.tcl on the engine cells/sizing.tcl: the subthreshold
# computing thesis's method recomputed for SKY130; included by cells/cells.mk). The full sweep is `make sizing` only;
# `make check` verifies the committed sizes (every sizing condition, both loads, the slowest input edge) and that the
# committed report is the sweep's of today's inputs. Per family F of the listed cells with logic (a well tap has no
# devices, so no sizes):
#   make sizing:
#   build/sizing/F/sizing.rpt + F_<drive>.sizes.tcl   the full sweep (`tclsh cells/F/sweep.tcl -out DIR -jobs 2`,
#                                 2 ngspice processes, one thread each), stamped by tech/stamp.tcl with the sha256
#                                 of its inputs (SWEEP_INPUTS) and of the sizes it wrote: copy it to cells/F/sizing.rpt
#   build/sizing/C/reproduce.rpt  (per listed cell C) committed cells/F/C.sizes.tcl == the regenerated one
#   make check:
#   build/sizing/F/check.rpt      the sweep's verification steps alone (`sweep.tcl -check <sizes> -rpt cells/F/sizing.rpt`)
#                                 on the committed sizes: every sizing condition switches, X transitions, slowest input edge,
#                                 one 50 % crossing per edge, the layout limits (the sizing.rpt lines of those steps; one
#                                 deck per section and bench kind, 2 ngspice at once)
#   build/sizing/F/match.rpt      check.rpt's figures == cells/F/sizing.rpt's (same words, each number within one unit of
#                                 its last printed digit); match_cases.rpt: edited copies (tests/cases/sizing_match_cases.tsv)
#   build/sizing/F/hash.rpt       the inputs' sha256 and the committed sizes' sha256 == cells/F/sizing.rpt's stamp
#                                 (FAIL: stale, run make sizing and commit cells/F/sizing.rpt and the sizes)
#   build/sizing/F/hash_cases.rpt the hash gate on damaged copies (tests/cases/sizing_hash_cases.tsv)
#   build/sizing/F/switch_cases.rpt   the sweep's pass/fail judges on tests/cases/F/sizing_switch_cases.tsv
#   build/sizing/C/cdl.rpt        the hand CDL cells/F/C.cdl == the sizes
#   build/sizing/C/cases.rpt      one-step perturbations (tests/cases/F/sizing_cases.tsv) fail both gates,
#                                 the unchanged copy passes
# Reports end in RESULT PASS / RESULT FAIL <why>; recipes exit 0 once a report is written (tests read it).
.PHONY: sizing
SIZING_DIR := $(BUILD)/sizing
SIZING_FAMILIES := $(sort $(foreach c,$(LOGIC_CELLS),$(call family_of,$(c))))

# everything a family's sweep reads, and nothing else (so adding a family leaves the others' stamps fresh): its own
# sweep.tcl and spec.tcl; the sizing engine every sweep sources (cells/sizing.tcl) and what the engine reads (the
# corners, the library's spec reader cells/library.tcl, the ngspice set-up); the files the sweep itself names by
# `[file join $TOP <dir> <file>]` (cells/lsclk: char/config.tcl, the Liberty set-up's input slews and settle window
# of its slew-energy benches, and char/vddl_chain.sp, its VDDL chain); the kit's models (the combined library and
# its continuous models, where the devices it sizes live) and the hd cells (the load). Another family's sweep is not
# an input. The list of cells (cells/library.tcl's `variable cells` line) is hashed out (tech/stamp.tcl -mask): no
# sweep nor the engine reads it (SIZING_LIST_USE: the stamp and the hash gate refuse a sweep or engine that calls
# lib::cells/logic/taps/region; char/config.tcl, sourced by the lsclk sweep, builds its per-cell tables from the
# list, of which the sweep reads char::slews and char::settle_ns alone), while any other change of
# cells/library.tcl makes every stamp stale.
SWEEP_ENGINE := cells/sizing.tcl tech/corners.tcl cells/library.tcl tech/spiceinit
SWEEP_KIT := $(KIT_MODELS) $(HD)/spice/sky130_fd_sc_hd.spice
sweep_reads = $(filter-out build/%,$(wildcard $(shell grep -o 'file join \$$TOP [A-Za-z0-9_.]* [A-Za-z0-9_.]*\]' cells/$(1)/sweep.tcl 2>/dev/null | sed 's/^file join \$$TOP \([^ ]*\) \([^]]*\)\]$$/\1\/\2/')))
sweep_inputs = $(sort cells/$(1)/sweep.tcl cells/$(1)/spec.tcl $(SWEEP_ENGINE) $(call sweep_reads,$(1)) $(SWEEP_KIT))
family_sizes = $(strip $(foreach c,$(LOGIC_CELLS),$(if $(filter $(1),$(call family_of,$(c))),cells/$(1)/$(c).sizes.tcl)))
SIZING_MASK := -mask 'cells/library.tcl=^\s*variable cells '
# a sweep (or the engine) that reads the list would make the mask dishonest
SIZING_LIST_USE = grep -n 'lib::\(cells\|logic\|taps\|region\)\b' cells/sizing.tcl cells/$(1)/sweep.tcl

# $(1) family
define SIZING_FAMILY_RULES
$(SIZING_DIR)/$(1)/sizing.rpt: $(call sweep_inputs,$(1)) tech/stamp.tcl | $(BUILD)/kit.ok
	@mkdir -p $$(@D)
	@if $(call SIZING_LIST_USE,$(1)); then echo "the sweep or the engine reads the cell list: the -mask of cells/library.tcl's list line does not hold"; exit 1; fi
	tclsh cells/$(1)/sweep.tcl -out $$(@D) -jobs 2 > $$(@D)/sweep.log 2>&1 \
	  || { tail -20 $$(@D)/sweep.log; rm -f $$@; exit 1; }
	tclsh tech/stamp.tcl $(SIZING_MASK) -run "\`make sizing\` on commit $$$$(git rev-parse --short HEAD)$$$$(git diff --quiet HEAD -- . || echo ' with uncommitted changes'), $$$$(date -u +%F)" \
	  stamp $$@ $(patsubst cells/$(1)/%,$$(@D)/%,$(call family_sizes,$(1))) -- $(call sweep_inputs,$(1))
	@tail -1 $$@
$(SIZING_DIR)/$(1)/switch_cases.rpt: tests/cases/$(1)/sizing_switch_cases.tsv $(call sweep_inputs,$(1)) | $(BUILD)/kit.ok
	@mkdir -p $$(@D)
	tclsh cells/$(1)/sweep.tcl -out $$(@D) -cases $$<
	@tail -1 $$@
$(SIZING_DIR)/$(1)/check.rpt: $(call sweep_inputs,$(1)) $(call family_sizes,$(1)) cells/$(1)/sizing.rpt | $(BUILD)/kit.ok
	@mkdir -p $$(@D)
	tclsh cells/$(1)/sweep.tcl -out $$(@D) -check "$(call family_sizes,$(1))" -rpt cells/$(1)/sizing.rpt -jobs 2 > $$(@D)/check.log 2>&1 \
	  || { tail -20 $$(@D)/check.log; rm -f $$@; exit 1; }
	@tail -1 $$@
$(SIZING_DIR)/$(1)/match.rpt: $(SIZING_DIR)/$(1)/check.rpt cells/$(1)/sizing.rpt cells/sizes_check.tcl
	tclsh cells/sizes_check.tcl figures $$< cells/$(1)/sizing.rpt $$@
	@tail -1 $$@
$(SIZING_DIR)/$(1)/match_cases.rpt: tests/cases/sizing_match_cases.tsv $(SIZING_DIR)/$(1)/check.rpt cells/$(1)/sizing.rpt cells/sizes_check.tcl
	tclsh cells/sizes_check.tcl figures-cases $$< $(SIZING_DIR)/$(1)/check.rpt cells/$(1)/sizing.rpt $$@
	@tail -1 $$@
$(SIZING_DIR)/$(1)/hash.rpt: $(call sweep_inputs,$(1)) $(call family_sizes,$(1)) cells/$(1)/sizing.rpt tech/stamp.tcl
	@mkdir -p $$(@D)
	@if $(call SIZING_LIST_USE,$(1)) > /dev/null; then echo "RESULT FAIL cells/$(1)/sweep.tcl or cells/sizing.tcl reads the cell list: the -mask of cells/library.tcl's list line does not hold" > $$@; else \
	  tclsh tech/stamp.tcl $(SIZING_MASK) check cells/$(1)/sizing.rpt $$@ $(call family_sizes,$(1)) -- $(call sweep_inputs,$(1)); fi
	@tail -1 $$@
$(SIZING_DIR)/$(1)/hash_cases.rpt: tests/cases/sizing_hash_cases.tsv $(call sweep_inputs,$(1)) $(call family_sizes,$(1)) cells/$(1)/sizing.rpt tech/stamp.tcl
	@rm -rf $$(@D)/hash_cases; mkdir -p $$(@D)/hash_cases
	tclsh tech/stamp.tcl $(SIZING_MASK) cases $$< cells/$(1)/sizing.rpt $$(@D)/hash_cases $$@ $(call family_sizes,$(1)) -- $(call sweep_inputs,$(1))
	@tail -1 $$@
endef
$(foreach f,$(SIZING_FAMILIES),$(eval $(call SIZING_FAMILY_RULES,$(f))))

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
$(foreach c,$(LOGIC_CELLS),$(eval $(call SIZING_CELL_RULES,$(c),$(call family_of,$(c)))))

# make sizing: the full sweeps and their reproduction; make check: everything else (no sweep)
sizing: $(foreach f,$(SIZING_FAMILIES),$(SIZING_DIR)/$(f)/sizing.rpt) $(foreach c,$(LOGIC_CELLS),$(SIZING_DIR)/$(c)/reproduce.rpt)
SIZING_CHECKS := $(foreach f,$(SIZING_FAMILIES),$(foreach r,check match match_cases hash hash_cases switch_cases,$(SIZING_DIR)/$(f)/$(r).rpt)) \
                 $(foreach c,$(LOGIC_CELLS),$(foreach r,cdl cases,$(SIZING_DIR)/$(c)/$(r).rpt))
check: $(SIZING_CHECKS)

# the lsclk study (not part of check): make lsclk-study
include cells/lsclk/study.mk
