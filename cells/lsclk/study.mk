# The lsclk study: forms of the clock up-shifter side by side at schematic level
# (cells/lsclk/study.tcl, its report text cells/lsclk/study_report.tcl and study_text.tcl). Included by
# cells/sizing.mk; NOT a prerequisite of check or test (a study, not a gate):
#   make lsclk-study   build/study/lsclk/study.md (committed as cells/lsclk/study.md), study.tsv (every figure),
#                      the decks and their logs; 4 ngspice at once, one thread each
.PHONY: lsclk-study
LSCLK_STUDY_DIR := $(BUILD)/study/lsclk
lsclk-study: | $(BUILD)/kit.ok
	@mkdir -p $(LSCLK_STUDY_DIR)
	tclsh cells/lsclk/study.tcl -out $(LSCLK_STUDY_DIR) -jobs 4 > $(LSCLK_STUDY_DIR)/study.log 2>&1 \
	  || { tail -20 $(LSCLK_STUDY_DIR)/study.log; exit 1; }
	@tail -1 $(LSCLK_STUDY_DIR)/study.log
