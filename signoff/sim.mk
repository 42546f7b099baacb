# Independent verification simulations (owned by the verification work; decks written apart from char/).
#   make signoff-sim   build/signoff/sim/lsup_1.rpt: extracted lsup_1 behind the 20-inverter VDDL chain,
#                      tt/ss x VDDL 0.5/0.3 V x 27/50 C, VDDH 1.8 V, all in one ngspice session
#   make sim-damage    build/signoff/sim/damage.rpt: the same sim on the feedback-cut copy must FAIL
#   make sim-cases     build/signoff/sim/cases/cases.rpt: gate cases just past / inside each limit
#   make libcheck      build/signoff/libcheck/libcheck.rpt: every Liberty entry type against own decks
#   make resim         build/signoff/resim/resim.rpt: one arc per corner re-simulated, 5 % or 2 ps
# Reports end in RESULT PASS / RESULT FAIL <why>; recipes exit 0 once a report is written (tests read it).
.PHONY: signoff-sim sim-damage sim-cases libcheck resim

SIM_DIR     := $(BUILD)/signoff/sim
SIM_CELL    := lsup_1
SIM_NET     ?= $(BUILD)/signoff/ext/$(SIM_CELL).spice
SIM_DAMAGED := $(BUILD)/signoff/damage/feedback_cut/$(SIM_CELL).spice
SIM_CHAIN   := char/vddl_chain.sp
SIM_VERILOG ?= $(BUILD)/views/relay_shift.v
SIM_SRC     := signoff/sim/sim_common.tcl signoff/sim/signoff_deck.tcl signoff/sim/signoff_meas.tcl \
               signoff/sim/signoff_check.tcl signoff/sim/verilog_expect.tcl tech/spiceinit tech/corners.tcl

# $(1) report name, $(2) netlist, $(3) title
define SIGNOFF_SIM_RULE
$(SIM_DIR)/$(1).rpt: $(2) $(SIM_CHAIN) $(SIM_VERILOG) $(SIM_SRC)
	@rm -rf $(SIM_DIR)/$(1); mkdir -p $(SIM_DIR)/$(1)
	tclsh signoff/sim/signoff_deck.tcl $(2) $(SIM_CELL) $(SIM_CHAIN) $(SIM_DIR)/$(1)
	cp tech/spiceinit $(SIM_DIR)/$(1)/.spiceinit
	t0=$$$$(date +%s); (cd $(SIM_DIR)/$(1) && $(NGSPICE) session.sp > session.log 2>&1); \
	  echo $$$$(( $$$$(date +%s) - t0 )) > $(SIM_DIR)/$(1)/runtime_s
	tclsh signoff/sim/verilog_expect.tcl $(SIM_VERILOG) $(SIM_CELL) $(SIM_DIR)/$(1) $(SIM_DIR)/$(1)/expect.tsv
	tclsh signoff/sim/signoff_meas.tcl $(SIM_DIR)/$(1) $(SIM_DIR)/$(1)/meas.tsv
	SIM_RUNTIME=$$$$(cat $(SIM_DIR)/$(1)/runtime_s) tclsh signoff/sim/signoff_check.tcl \
	  $(SIM_DIR)/$(1)/meas.tsv $(SIM_DIR)/$(1)/expect.tsv $$@ "$(3): $(2)"
	@tail -1 $$@
endef
$(eval $(call SIGNOFF_SIM_RULE,$(SIM_CELL),$(SIM_NET),$(SIM_CELL) sign-off simulation))
$(eval $(call SIGNOFF_SIM_RULE,damage_feedback_cut,$(SIM_DAMAGED),damaged $(SIM_CELL) (feedback node cut) sign-off simulation))

# the damaged copy must fail the sign-off sim (at least one condition, with its reason)
$(SIM_DIR)/damage.rpt: $(SIM_DIR)/damage_feedback_cut.rpt signoff/sim/damage_check.tcl
	tclsh signoff/sim/damage_check.tcl $< > $@
	@tail -1 $@

# gate cases: synthetic measurements just past / just inside each limit through the same checker
$(SIM_DIR)/cases/cases.rpt: tests/cases/sim_base.tsv tests/cases/sim_expect.tsv tests/cases/sim_cases.tsv \
                            signoff/sim/sim_cases.tcl $(SIM_SRC)
	@rm -rf $(SIM_DIR)/cases; mkdir -p $(SIM_DIR)/cases
	tclsh signoff/sim/sim_cases.tcl tests/cases/sim_base.tsv tests/cases/sim_expect.tsv tests/cases/sim_cases.tsv $(SIM_DIR)/cases > $@
	@tail -1 $@

signoff-sim: $(SIM_DIR)/$(SIM_CELL).rpt
sim-damage: $(SIM_DIR)/damage.rpt
sim-cases: $(SIM_DIR)/cases/cases.rpt
check: $(SIM_DIR)/$(SIM_CELL).rpt $(SIM_DIR)/damage.rpt $(SIM_DIR)/cases/cases.rpt

# ---- independent Liberty check and re-sim gate (own decks, points on the Liberty's own axes)
LC_DIR      := $(BUILD)/signoff/libcheck
RS_DIR      := $(BUILD)/signoff/resim
LC_CORNERS  := $(shell echo 'source tech/corners.tcl; puts [dict keys $$corners::liberty]' | tclsh)
LC_LIB       = $(BUILD)/views/relay_shift__$(1).lib
LC_SRC      := signoff/sim/sim_common.tcl signoff/sim/libread.tcl tech/spiceinit tech/corners.tcl
LC_PAIRS    := $(foreach k,$(LC_CORNERS),$(call LC_LIB,$(k)) $(LC_DIR)/$(k)/meas.tsv)
LC_TRIPLES  := $(foreach k,$(LC_CORNERS),$(k) $(call LC_LIB,$(k)) $(LC_DIR)/$(k)/meas.tsv)

define LC_CORNER_RULE
$(LC_DIR)/$(1)/meas.tsv: $(call LC_LIB,$(1)) $(SIM_NET) signoff/sim/libcheck_run.tcl $(LC_SRC)
	@rm -rf $(LC_DIR)/$(1); mkdir -p $(LC_DIR)/$(1)
	tclsh signoff/sim/libcheck_run.tcl $(call LC_LIB,$(1)) $(SIM_NET) $(SIM_CELL) $(1) $(LC_DIR)/$(1)
endef
$(foreach k,$(LC_CORNERS),$(eval $(call LC_CORNER_RULE,$(k))))

$(LC_DIR)/libcheck.rpt: $(LC_PAIRS) signoff/sim/libcheck_check.tcl signoff/sim/libcheck_tol.tcl $(LC_SRC)
	tclsh signoff/sim/libcheck_check.tcl $@ $(SIM_CELL) $(LC_PAIRS)
	@tail -1 $@
$(RS_DIR)/resim.rpt: $(LC_PAIRS) signoff/sim/resim_check.tcl $(LC_SRC)
	@mkdir -p $(RS_DIR)
	tclsh signoff/sim/resim_check.tcl $@ $(SIM_CELL) $(LC_PAIRS)
	@tail -1 $@

# gate cases of the Liberty check and of the re-sim gate: perturbed copies (libcases.tcl <mode>) through
# the gate's own checker. $(1) mode (libcheck|resim), $(2) report folder, $(3) the gate's checker
define LC_CASES_RULE
$(2)/cases/cases.rpt: $(LC_PAIRS) tests/cases/$(1)_cases.tsv signoff/sim/libcases.tcl signoff/sim/libmod.tcl signoff/sim/$(3) signoff/sim/libcheck_tol.tcl $(LC_SRC)
	@rm -rf $(2)/cases; mkdir -p $(2)/cases
	tclsh signoff/sim/libcases.tcl $(1) tests/cases/$(1)_cases.tsv $(2)/cases $(SIM_CELL) $(LC_TRIPLES) > $$@.tmp; mv $$@.tmp $$@
	@tail -1 $$@
endef
$(eval $(call LC_CASES_RULE,libcheck,$(LC_DIR),libcheck_check.tcl))
$(eval $(call LC_CASES_RULE,resim,$(RS_DIR),resim_check.tcl))

libcheck: $(LC_DIR)/libcheck.rpt $(LC_DIR)/cases/cases.rpt
resim: $(RS_DIR)/resim.rpt $(RS_DIR)/cases/cases.rpt
check: $(LC_DIR)/libcheck.rpt $(LC_DIR)/cases/cases.rpt $(RS_DIR)/resim.rpt $(RS_DIR)/cases/cases.rpt
