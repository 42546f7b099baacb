# Independent verification simulations (owned by the verification work; decks written apart from char/),
# for every cell of the library list (cells/library.tcl); pins and roles from each cell's spec.
#   make acceptance    the acceptance session (signoff/sim/signoff_deck.tcl): ONE ngspice session holding every
#                      listed cell's extraction, the kit's own cells of signoff/sim/kitcells.tcl and the two
#                      kickback references, each behind its own 20-inverter driver chain, one bit source, one
#                      load, tt/ss x VDDL 0.5/0.3 V x 27/50 C, VDDH 1.8 V: a release step (not in make check) writing
#                      reports/acceptance.md (stamped) and reports/acceptance/<device>.meas.tsv, committed
#   make acceptance-check  the stamp fresh (every input and measurement file as stamped), the report regenerated from
#                      the committed measurements equal to the committed one (1 % per number, with the cases of
#                      tests/cases/acceptance_cases.tsv), each cell's figures against its independent deck
#   make signoff-sim   build/signoff/sim/<cell>.rpt: each cell's part of the committed session judged (signoff_check.tcl:
#                      X follows the Verilog model, swing, settling, meters; delays, DCD, energy, static
#                      current per state, Cin and the kickback into A reported); build/signoff/sim/<cell>.run.rpt:
#                      the cell's own ngspice run on today's extraction at the Liberty corners, judged the same way
#   make sim-damage    build/signoff/sim/damage/<cell>.rpt: the feedback-cut copy of each cell whose spec
#                      lists feedback_cut must FAIL the same sim (its function runs, condition by condition
#                      until one fails: signoff/sim/damage_sim.tcl); damage/<cell>.cases.rpt: the check on edited
#                      copies of that sim's report (tests/cases/damage_cases.tsv)
#   make sim-cases     build/signoff/sim/cases/cases.rpt: gate cases just past / inside each limit;
#                      build/signoff/sim/meas/cases.rpt: the measurement (signoff_meas.tcl, the independent reader)
#                      on synthetic waveform tables, the worse of two checked edges first and second
#   make sim-kickback-ref  build/signoff/sim/kickback/ref.rpt: the chain's own edge with no cell behind it
#                      (and with a plain capacitor), the session's two references, shows no reversal at any
#                      condition; kickback/cases.rpt: the measurement on synthetic edges (known reversal,
#                      50 % recross, the reference limit)
#   make libcheck      build/signoff/libcheck/<cell>/libcheck.rpt: every Liberty entry type of the cell at two
#                      table points per corner, one ngspice run per corner (signoff/sim/libcheck_run.tcl),
#                      against own decks (each Liberty holds every cell: the cell's own entries); a cell of
#                      `tclsh signoff/targets.tcl libcells` (a Liberty figure among its targets) at two more, the
#                      entries its slew_energy_ratio reads (first and last slew, first load), and that ratio
#   make resim         build/signoff/resim/<cell>/resim.rpt: one arc per corner re-simulated, 5 % or 2 ps
# Reports end in RESULT PASS / RESULT FAIL <why>; recipes exit 0 once a report is written (tests read it).
.PHONY: acceptance acceptance-check signoff-sim sim-damage sim-cases sim-kickback-ref libcheck resim

SIM_DIR     := $(BUILD)/signoff/sim
SIM_NET      = $(BUILD)/signoff/ext/$(1).spice
SIM_DAMAGED  = $(BUILD)/signoff/damage/$(1)/feedback_cut/$(1).spice
SIM_CHAIN   := char/vddl_chain.sp
SIM_VERILOG ?= $(BUILD)/views/relay_shift.v
SIM_SRC     := signoff/sim/sim_common.tcl signoff/sim/signoff_deck.tcl signoff/sim/signoff_meas.tcl \
               signoff/sim/signoff_check.tcl signoff/sim/verilog_expect.tcl signoff/sim/kitcells.tcl \
               tech/spiceinit tech/corners.tcl cells/library.tcl
sim_spec     = cells/$(firstword $(subst _, ,$(1)))/spec.tcl
# what the session's deck is written from (the measuring and checking scripts read its tables afterwards: editing
# them re-runs no session)
SESSION_SRC := signoff/sim/sim_common.tcl signoff/sim/signoff_deck.tcl signoff/sim/kitcells.tcl \
               tech/spiceinit tech/corners.tcl cells/library.tcl

# ---- the acceptance session: a release step, as make sizing is. `make acceptance` runs the ONE session (every listed
# cell with logic, the kit's cells and the kickback references, each behind its own chain) and writes, committed:
#   reports/acceptance/<device>.meas.tsv   each device's figures (signoff_meas.tcl, from its waveform tables)
#   reports/acceptance.md                  the report (accept_report.tcl), its first lines naming the run (commit,
#                                          command), stamped (tech/stamp.tcl) with the sha256 of everything the session
#                                          reads (ACC_INPUTS) and of each measurement file it wrote
# make check never runs the session: it rebuilds every extraction and fails when the stamp is stale or missing
# (acceptance-check: stamp.rpt, and stamp_cases.rpt on damaged copies: tests/cases/acceptance_stamp_cases.tsv), regenerates the report from the
# committed measurements and compares it with the committed one, and judges the committed figures (below).
ACC_DIR      := $(BUILD)/signoff/accept
ACC_SESSION  := $(ACC_DIR)/session
ACC_KIT      := $(ACC_DIR)/kit.spice
ACC_KIT_CELLS := $(shell tclsh signoff/sim/kitcells.tcl cells)
ACC_KIT_TAGS := $(shell tclsh signoff/sim/kitcells.tcl tags)
ACC_ROWS     := $(LOGIC_CELLS) $(ACC_KIT_TAGS)
ACC_TAGS     := $(ACC_ROWS) ref_none ref_cap
ACC_DUTS     := $(foreach c,$(LOGIC_CELLS),cell:$(c):$(call SIM_NET,$(c))) $(foreach k,$(ACC_KIT_CELLS),kit:$(k):$(ACC_KIT)) ref:none ref:cap
ACC_REPORT   := reports/acceptance.md
ACC_MEAS_DIR := reports/acceptance
acc_meas      = $(foreach t,$(1),$(ACC_MEAS_DIR)/$(t).meas.tsv)
# everything the session reads, and the scripts that turn its waveforms into the report: every device's extracted
# netlist and its spec, the decks' writers, the stimulus (the chain, the corners, the ngspice set-up), the kit cells'
# spice views (the hd spice file kitcells.tcl cuts them from) and the models
ACC_INPUTS   := $(sort $(foreach c,$(LOGIC_CELLS),$(call SIM_NET,$(c)) $(call sim_spec,$(c))) $(SIM_CHAIN) $(SESSION_SRC) \
                signoff/sim/signoff_meas.tcl signoff/sim/accept_report.tcl $(KIT_MODELS) $(HD)/spice/sky130_fd_sc_hd.spice)
ACC_STAMP    := tclsh tech/stamp.tcl -key meas -stale "run make acceptance and commit reports/acceptance.md and reports/acceptance/"

# the kit cells' spice views, cut from the kit (and patched where kitcells.tcl says why): a build copy
$(ACC_KIT): signoff/sim/kitcells.tcl | $(BUILD)/kit.ok
	@mkdir -p $(@D)
	tclsh signoff/sim/kitcells.tcl write $@

# the session's deck (make check writes it too: the tests read how the session is built; only make acceptance runs it)
$(ACC_SESSION)/session.sp: $(foreach c,$(LOGIC_CELLS),$(call SIM_NET,$(c)) $(call sim_spec,$(c))) $(ACC_KIT) $(SIM_CHAIN) $(SESSION_SRC)
	@rm -rf $(ACC_SESSION); mkdir -p $(ACC_SESSION)
	tclsh signoff/sim/signoff_deck.tcl $(SIM_CHAIN) $(ACC_SESSION) $(ACC_DUTS)
	cp tech/spiceinit $(ACC_SESSION)/.spiceinit
$(ACC_SESSION)/session.done: $(ACC_SESSION)/session.sp
	@rm -f $@
	t0=$$(date +%s); (cd $(ACC_SESSION) && $(NGSPICE) session.sp > session.log 2>&1; times > times.txt); \
	  echo $$(( $$(date +%s) - t0 )) > $(ACC_SESSION)/runtime_s; \
	  grep -q '^session-done' $(ACC_SESSION)/session.log || { echo "the session did not finish: $(ACC_SESSION)/session.log"; exit 1; }; touch $@

# each device's figures from its own waveform tables (no verdicts: the checks below judge)
$(ACC_SESSION)/%/meas.tsv: $(ACC_SESSION)/session.done signoff/sim/signoff_meas.tcl
	tclsh signoff/sim/signoff_meas.tcl $(ACC_SESSION)/$* $@

# make acceptance: the measurements and the stamped report into reports/ (commit both)
acceptance: $(foreach t,$(ACC_TAGS),$(ACC_SESSION)/$(t)/meas.tsv) $(ACC_INPUTS) tech/stamp.tcl
	@mkdir -p $(ACC_MEAS_DIR); rm -f $(ACC_MEAS_DIR)/*.meas.tsv
	for t in $(ACC_TAGS); do cp $(ACC_SESSION)/$$t/meas.tsv $(ACC_MEAS_DIR)/$$t.meas.tsv; done
	tclsh signoff/sim/accept_report.tcl $(ACC_MEAS_DIR) $(ACC_REPORT) $(ACC_ROWS)
	$(ACC_STAMP) -run "\`make acceptance\` on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!$(ACC_REPORT)' ':!$(ACC_MEAS_DIR)' || echo ' with uncommitted changes'), $$(date -u +%F), ngspice session $$(cat $(ACC_SESSION)/runtime_s) s (one process, one thread)" \
	  stamp $(ACC_REPORT) $(call acc_meas,$(ACC_TAGS)) -- $(ACC_INPUTS)
	@echo "wrote $(ACC_REPORT) and $(ACC_MEAS_DIR)/: commit them"

# ---- make check: the committed session against today's inputs
# the stamp: every input's and every measurement file's sha256 as the committed report says (FAIL: stale or missing)
$(ACC_DIR)/stamp.rpt: $(ACC_REPORT) $(call acc_meas,$(ACC_TAGS)) $(ACC_INPUTS) tech/stamp.tcl
	@mkdir -p $(@D)
	$(ACC_STAMP) check $(ACC_REPORT) $@ $(call acc_meas,$(ACC_TAGS)) -- $(ACC_INPUTS)
	@tail -1 $@
$(ACC_DIR)/stamp_cases.rpt: tests/cases/acceptance_stamp_cases.tsv $(ACC_REPORT) $(call acc_meas,$(ACC_TAGS)) $(ACC_INPUTS) tech/stamp.tcl
	@rm -rf $(ACC_DIR)/stamp_cases; mkdir -p $(ACC_DIR)/stamp_cases
	$(ACC_STAMP) cases $< $(ACC_REPORT) $(ACC_DIR)/stamp_cases $@ $(call acc_meas,$(ACC_TAGS)) -- $(ACC_INPUTS)
	@tail -1 $@
# the report regenerated from the committed measurements
$(ACC_DIR)/acceptance.md: $(call acc_meas,$(ACC_ROWS)) signoff/sim/accept_report.tcl signoff/sim/sim_common.tcl
	@mkdir -p $(@D)
	tclsh signoff/sim/accept_report.tcl $(ACC_MEAS_DIR) $@ $(ACC_ROWS)
# the committed report (less its stamp and run lines) against the regenerated one (every number within 1 %, all other
# text equal), and edited copies just past / just inside that limit (tests/cases/acceptance_cases.tsv)
$(ACC_DIR)/cmp.rpt: $(ACC_DIR)/acceptance.md $(wildcard $(ACC_REPORT)) char/datasheet.tcl tech/stamp.tcl
	$(ACC_STAMP) strip $(ACC_REPORT) $(ACC_DIR)/committed.md
	tclsh char/datasheet.tcl cmp $@ $(ACC_DIR)/committed.md $(ACC_DIR)/acceptance.md; tail -1 $@
$(ACC_DIR)/cases/cases.rpt: $(ACC_DIR)/acceptance.md tests/cases/acceptance_cases.tsv char/datasheet.tcl
	@rm -rf $(ACC_DIR)/cases; mkdir -p $(ACC_DIR)/cases
	tclsh char/datasheet.tcl cases $@ tests/cases/acceptance_cases.tsv $(ACC_DIR)/cases $(ACC_DIR)/acceptance.md; tail -1 $@
acceptance-check: $(ACC_DIR)/stamp.rpt $(ACC_DIR)/stamp_cases.rpt $(ACC_DIR)/cmp.rpt $(ACC_DIR)/cases/cases.rpt $(ACC_SESSION)/session.sp
check: acceptance-check

# ---- each cell's part of the committed session, judged at every sign-off condition: X == the Verilog model's X,
# swing, settling, meters (build/signoff/sim/<cell>.rpt: the figures the targets and the datasheet read)
# ---- and each cell's own sign-off simulation (build/signoff/sim/<cell>.run.rpt), an ngspice run of its own on today's
# extraction at the Liberty corners (a typical and a slow one: SIM_RUN_CONDS), behind its 20-inverter chain, every input
# pattern and edge of the session's function run, judged by the same checker against the Verilog model
SIM_RUN_CONDS := $(shell echo 'source tech/corners.tcl; puts [dict keys $$corners::liberty]' | tclsh)
SIM_RUN_CSV   := $(subst $(space),$(comma),$(strip $(SIM_RUN_CONDS)))
define SIM_CELL_RULES
$(SIM_DIR)/$(1)/expect.tsv: $(SIM_VERILOG) signoff/sim/verilog_expect.tcl $(SIM_SRC) $(call sim_spec,$(1))
	@mkdir -p $(SIM_DIR)/$(1)
	tclsh signoff/sim/verilog_expect.tcl $(SIM_VERILOG) $(1) $(SIM_DIR)/$(1) $$@
$(SIM_DIR)/$(1).rpt: $(call acc_meas,$(1)) $(SIM_DIR)/$(1)/expect.tsv $(SIM_SRC) $(call sim_spec,$(1))
	tclsh signoff/sim/signoff_check.tcl $(call acc_meas,$(1)) $(SIM_DIR)/$(1)/expect.tsv $$@ \
	  "$(1) sign-off simulation (its part of the committed acceptance session, $(ACC_REPORT))"
	@tail -1 $$@
$(SIM_DIR)/run/$(1)/meas.tsv: $(call SIM_NET,$(1)) $(SIM_CHAIN) $(SESSION_SRC) signoff/sim/signoff_meas.tcl $(call sim_spec,$(1)) | $(BUILD)/kit.ok
	@rm -rf $$(@D); mkdir -p $$(@D)
	tclsh signoff/sim/signoff_deck.tcl $(SIM_CHAIN) $$(@D) -conds $(SIM_RUN_CSV) -runs fn cell:$(1):$(call SIM_NET,$(1))
	cp tech/spiceinit $$(@D)/.spiceinit
	cd $$(@D) && $(NGSPICE) session.sp > session.log 2>&1; grep -q '^session-done' $$(@D)/session.log || echo "# the run did not finish: session.log" >> $$(@D)/session.log
	tclsh signoff/sim/signoff_meas.tcl $$(@D)/$(1) $$@
$(SIM_DIR)/$(1).run.rpt: $(SIM_DIR)/run/$(1)/meas.tsv $(SIM_DIR)/$(1)/expect.tsv $(SIM_SRC)
	tclsh signoff/sim/signoff_check.tcl $$< $(SIM_DIR)/$(1)/expect.tsv $$@ \
	  "$(1) sign-off simulation (its own ngspice run at $(SIM_RUN_CONDS), function runs): $(call SIM_NET,$(1))"
	@tail -1 $$@
# the committed session's figures of the cell at those conditions reproduced by its own run (signoff/sim/run_cmp.tcl),
# and the comparison on edited copies (tests/cases/run_cmp_cases.tsv)
$(SIM_DIR)/run/$(1)/cmp.rpt: $(call acc_meas,$(1)) $(SIM_DIR)/run/$(1)/meas.tsv signoff/sim/run_cmp.tcl signoff/sim/sim_common.tcl
	tclsh signoff/sim/run_cmp.tcl check $(call acc_meas,$(1)) $(SIM_DIR)/run/$(1)/meas.tsv $$@
	@tail -1 $$@
$(SIM_DIR)/run/$(1)/cmp_cases.rpt: $(call acc_meas,$(1)) $(SIM_DIR)/run/$(1)/meas.tsv signoff/sim/run_cmp.tcl tests/cases/run_cmp_cases.tsv
	tclsh signoff/sim/run_cmp.tcl cases tests/cases/run_cmp_cases.tsv $(call acc_meas,$(1)) $(SIM_DIR)/run/$(1)/meas.tsv $$@
	@tail -1 $$@
ifneq ($(filter feedback_cut,$(shell tclsh cells/library.tcl spec $(1) damages)),)
# the damaged copy's sim (signoff/sim/damage_sim.tcl): function runs, one condition at a time, stopping at
# the first condition it fails (the check needs one; each condition costs the same number of steps)
$(SIM_DIR)/damage/$(1)/feedback_cut.rpt: $(call SIM_DAMAGED,$(1)) $(SIM_CHAIN) $(SIM_VERILOG) $(SIM_SRC) signoff/sim/damage_sim.tcl $(call sim_spec,$(1))
	@rm -rf $(SIM_DIR)/damage/$(1)/feedback_cut; mkdir -p $(SIM_DIR)/damage/$(1)/feedback_cut
	tclsh signoff/sim/damage_sim.tcl $(call SIM_DAMAGED,$(1)) $(1) $(SIM_CHAIN) $(SIM_VERILOG) $(SIM_DIR)/damage/$(1)/feedback_cut $$@ \
	  "damaged $(1) (feedback node cut) sign-off simulation: $(call SIM_DAMAGED,$(1))"
	@tail -1 $$@
# the damaged copy must fail the sign-off sim (at least one condition, with its reason)
$(SIM_DIR)/damage/$(1).rpt: $(SIM_DIR)/damage/$(1)/feedback_cut.rpt signoff/sim/damage_check.tcl
	tclsh signoff/sim/damage_check.tcl $$< > $$@
	@tail -1 $$@
# the check on edited copies of the damaged sim report (tests/cases/damage_cases.tsv: not caught, truncated, missing)
$(SIM_DIR)/damage/$(1).cases.rpt: $(SIM_DIR)/damage/$(1)/feedback_cut.rpt signoff/sim/damage_check.tcl tests/cases/damage_cases.tsv
	@rm -rf $(SIM_DIR)/damage/$(1)/cases
	tclsh signoff/sim/damage_check.tcl cases tests/cases/damage_cases.tsv $$< $(SIM_DIR)/damage/$(1)/cases > $$@.tmp; mv $$@.tmp $$@
	@tail -1 $$@
SIM_DAMAGE_RPTS += $(SIM_DIR)/damage/$(1).rpt $(SIM_DIR)/damage/$(1).cases.rpt
endif
endef
SIM_DAMAGE_RPTS :=
$(foreach c,$(LOGIC_CELLS),$(eval $(call SIM_CELL_RULES,$(c))))

# gate cases: synthetic measurements just past / just inside each limit through the same checker
$(SIM_DIR)/cases/cases.rpt: tests/cases/sim_base.tsv tests/cases/sim_expect.tsv tests/cases/sim_cases.tsv \
                            signoff/sim/sim_cases.tcl $(SIM_SRC)
	@rm -rf $(SIM_DIR)/cases; mkdir -p $(SIM_DIR)/cases
	tclsh signoff/sim/sim_cases.tcl tests/cases/sim_base.tsv tests/cases/sim_expect.tsv tests/cases/sim_cases.tsv $(SIM_DIR)/cases > $@
	@tail -1 $@

# kickback measurement: the reference (chain alone, chain + plain capacitor, every condition, function
# runs) and the synthetic cases of the measurement and of the reference limit
KICK_DIR := $(BUILD)/signoff/sim/kickback
$(KICK_DIR)/ref.rpt: $(call acc_meas,ref_none ref_cap) signoff/sim/kickref_check.tcl
	@mkdir -p $(KICK_DIR)
	tclsh signoff/sim/kickref_check.tcl $@ $(call acc_meas,ref_none ref_cap)
	@tail -1 $@
$(KICK_DIR)/cases.rpt: tests/cases/kickback_cases.tsv signoff/sim/kick_cases.tcl signoff/sim/kickref_check.tcl $(SIM_SRC)
	@rm -rf $(KICK_DIR)/cases; mkdir -p $(KICK_DIR)/cases
	tclsh signoff/sim/kick_cases.tcl tests/cases/kickback_cases.tsv $(KICK_DIR)/cases > $@.tmp; mv $@.tmp $@
	@tail -1 $@

# the measurement on synthetic waveform tables (tests/cases/meas_cases.tsv: two checked edges built unequal, the worse
# first and second, through the unchanged signoff_meas.tcl and the independent reader, judged by the gates' checkers)
$(SIM_DIR)/meas/cases.rpt: tests/cases/meas_cases.tsv signoff/sim/meas_cases.tcl signoff/sim/kickref_check.tcl signoff/sim/accept_indep.tcl $(SIM_SRC)
	@rm -rf $(SIM_DIR)/meas; mkdir -p $(SIM_DIR)/meas
	tclsh signoff/sim/meas_cases.tcl tests/cases/meas_cases.tsv $(SIM_DIR)/meas > $@.tmp; mv $@.tmp $@
	@tail -1 $@

SIM_RUN_RPTS := $(foreach c,$(LOGIC_CELLS),$(SIM_DIR)/$(c).run.rpt $(SIM_DIR)/run/$(c)/cmp.rpt $(SIM_DIR)/run/$(c)/cmp_cases.rpt)
signoff-sim: $(foreach c,$(LOGIC_CELLS),$(SIM_DIR)/$(c).rpt) $(SIM_RUN_RPTS)
sim-damage: $(SIM_DAMAGE_RPTS)
sim-cases: $(SIM_DIR)/cases/cases.rpt $(SIM_DIR)/meas/cases.rpt
sim-kickback-ref: $(KICK_DIR)/ref.rpt $(KICK_DIR)/cases.rpt
check: $(foreach c,$(LOGIC_CELLS),$(SIM_DIR)/$(c).rpt) $(SIM_RUN_RPTS) $(SIM_DAMAGE_RPTS) $(SIM_DIR)/cases/cases.rpt $(SIM_DIR)/meas/cases.rpt \
       $(KICK_DIR)/ref.rpt $(KICK_DIR)/cases.rpt

# ---- independent Liberty check and re-sim gate (own decks, points on the Liberty's own axes), per cell:
# each Liberty corner holds every cell; the cell's own entries are measured and checked (the logic cells: a well
# tap has no entry to check)
LC_DIR      := $(BUILD)/signoff/libcheck
RS_DIR      := $(BUILD)/signoff/resim
LC_CORNERS  := $(SIM_RUN_CONDS)
LC_LIB       = $(BUILD)/views/relay_shift__$(1).lib
# (libcheck_pts.tcl: the points of each cell, chosen by `targets.tcl libcells`)
LC_SRC      := signoff/sim/sim_common.tcl signoff/sim/libread.tcl signoff/sim/libcheck_pts.tcl signoff/targets.tcl \
               tech/spiceinit tech/corners.tcl cells/library.tcl
# $(1) cell
LC_PAIRS     = $(foreach k,$(LC_CORNERS),$(call LC_LIB,$(k)) $(LC_DIR)/$(1)/$(k)/meas.tsv)
LC_TRIPLES   = $(foreach k,$(LC_CORNERS),$(k) $(call LC_LIB,$(k)) $(LC_DIR)/$(1)/$(k)/meas.tsv)

# $(1) cell, $(2) corner
define LC_CORNER_RULE
$(LC_DIR)/$(1)/$(2)/meas.tsv: $(call LC_LIB,$(2)) $(call SIM_NET,$(1)) signoff/sim/libcheck_run.tcl $(LC_SRC) $(call sim_spec,$(1))
	@rm -rf $(LC_DIR)/$(1)/$(2); mkdir -p $(LC_DIR)/$(1)/$(2)
	tclsh signoff/sim/libcheck_run.tcl $(call LC_LIB,$(2)) $(call SIM_NET,$(1)) $(1) $(2) $(LC_DIR)/$(1)/$(2)
endef

# gate cases of the Liberty check and of the re-sim gate: perturbed copies (libcases.tcl <mode>) through
# the gate's own checker. $(1) cell, $(2) mode (libcheck|resim), $(3) report folder, $(4) the gate's checker
define LC_CASES_RULE
$(3)/cases/cases.rpt: $(call LC_PAIRS,$(1)) tests/cases/$(2)_cases.tsv signoff/sim/libcases.tcl signoff/sim/libmod.tcl signoff/sim/$(4) signoff/sim/libcheck_tol.tcl $(LC_SRC)
	@rm -rf $(3)/cases; mkdir -p $(3)/cases
	tclsh signoff/sim/libcases.tcl $(2) tests/cases/$(2)_cases.tsv $(3)/cases $(1) $(call LC_TRIPLES,$(1)) > $$@.tmp; mv $$@.tmp $$@
	@tail -1 $$@
endef

define LC_CELL_RULES
$(foreach k,$(LC_CORNERS),$(eval $(call LC_CORNER_RULE,$(1),$(k))))
$(LC_DIR)/$(1)/libcheck.rpt: $(call LC_PAIRS,$(1)) signoff/sim/libcheck_check.tcl signoff/sim/libcheck_tol.tcl $(LC_SRC)
	tclsh signoff/sim/libcheck_check.tcl $$@ $(1) $(call LC_PAIRS,$(1))
	@tail -1 $$@
$(RS_DIR)/$(1)/resim.rpt: $(call LC_PAIRS,$(1)) signoff/sim/resim_check.tcl $(LC_SRC)
	@mkdir -p $(RS_DIR)/$(1)
	tclsh signoff/sim/resim_check.tcl $$@ $(1) $(call LC_PAIRS,$(1))
	@tail -1 $$@
$(eval $(call LC_CASES_RULE,$(1),libcheck,$(LC_DIR)/$(1),libcheck_check.tcl))
$(eval $(call LC_CASES_RULE,$(1),resim,$(RS_DIR)/$(1),resim_check.tcl))
endef
$(foreach c,$(LOGIC_CELLS),$(eval $(call LC_CELL_RULES,$(c))))

LC_REPORTS := $(foreach c,$(LOGIC_CELLS),$(LC_DIR)/$(c)/libcheck.rpt $(LC_DIR)/$(c)/cases/cases.rpt)
RS_REPORTS := $(foreach c,$(LOGIC_CELLS),$(RS_DIR)/$(c)/resim.rpt $(RS_DIR)/$(c)/cases/cases.rpt)
libcheck: $(LC_REPORTS)
resim: $(RS_REPORTS)
check: $(LC_REPORTS) $(RS_REPORTS)

# ---- independent check of the acceptance figures (signoff/sim/accept_indep.tcl: own deck, step control and
# reader), per cell at one condition: every figure type of the session's report against it; the cases edit the
# session's measurement (a factor of 2, swapped edges and input states, the best edge for the worst, just past
# and just inside each tolerance) and must give their verdicts
ACC_IND_COND := tt_027C_1v80_0v30
define ACC_IND_RULES
$(ACC_DIR)/indep/$(1)/indep.tsv: $(call SIM_NET,$(1)) $(SIM_CHAIN) signoff/sim/accept_indep.tcl signoff/sim/sim_common.tcl $(call sim_spec,$(1)) tech/spiceinit
	@rm -rf $$(@D); mkdir -p $$(@D)
	tclsh signoff/sim/accept_indep.tcl run $(call SIM_NET,$(1)) $(1) $(SIM_CHAIN) $(ACC_IND_COND) $$(@D)
$(ACC_DIR)/indep/$(1).rpt: $(ACC_DIR)/indep/$(1)/indep.tsv $(call acc_meas,$(1)) signoff/sim/accept_indep.tcl
	tclsh signoff/sim/accept_indep.tcl check $(call acc_meas,$(1)) $(ACC_DIR)/indep/$(1)/indep.tsv $$@
	@tail -1 $$@
$(ACC_DIR)/indep/$(1).cases.rpt: $(ACC_DIR)/indep/$(1)/indep.tsv $(call acc_meas,$(1)) signoff/sim/accept_indep.tcl tests/cases/accept_indep_cases.tsv
	tclsh signoff/sim/accept_indep.tcl cases tests/cases/accept_indep_cases.tsv $(call acc_meas,$(1)) $(ACC_DIR)/indep/$(1)/indep.tsv $(ACC_DIR)/indep/$(1)/cases > $$@.tmp; mv $$@.tmp $$@
	@tail -1 $$@
endef
$(foreach c,$(LOGIC_CELLS),$(eval $(call ACC_IND_RULES,$(c))))
ACC_IND_RPTS := $(foreach c,$(LOGIC_CELLS),$(ACC_DIR)/indep/$(c).rpt $(ACC_DIR)/indep/$(c).cases.rpt)
acceptance-check: $(ACC_IND_RPTS)

# ---- the stated DC tests (signoff/sim/dc_test.tcl; gate.reduced_swing: a cell with no logic gets a DC test instead
# of the sign-off sim), tt 27 C, at each sign-off VDDL:
#   build/signoff/dc/<tap>/dc.rpt    a well tap: its extraction alone (no supply current above 1 pA) and the region
#                                    rows <tap> | <region cells with logic> | <tap> MY (Magic, flat): every pfet body
#                                    within 1 mV of VDDL, no VDDH current above 1 pA, VDDL current within 1 pA of the
#                                    cells' own; its rows with the tap's VDDL ntap contacts cut: all (must fail), all
#                                    but one (just inside: must pass)
#   build/signoff/dc/<cell>/dc.rpt   a VDDL-powered cell with a VDDH input, its VDDH side off: X within 10 % of VDDL
#                                    from 0 and no VDDL current above 100 pA, input held at 0 V or from an unpowered
#                                    hd inv_1
#   build/signoff/dc/<cell>/cases.rpt  the checker on edited copies (tests/cases/dc_cases.tsv: just past / inside)
.PHONY: dc-test
DC_DIR      := $(BUILD)/signoff/dc
DC_TAPS     := $(shell tclsh signoff/sim/dc_test.tcl cells tap)
DC_ROW      := $(shell tclsh signoff/sim/dc_test.tcl cells row)
DC_OFF      := $(shell tclsh signoff/sim/dc_test.tcl cells off)
DC_SRC      := signoff/sim/dc_test.tcl signoff/sim/sim_common.tcl tech/spiceinit tech/corners.tcl cells/library.tcl
# $(1) cell, $(2) test (tap|off), $(3) what it reads beyond its own extraction and spec
define DC_RULES
$(DC_DIR)/$(1)/dc.rpt: $(call SIM_NET,$(1)) $(call sim_spec,$(1)) $(3) $(DC_SRC)
	@rm -rf $(DC_DIR)/$(1); mkdir -p $(DC_DIR)/$(1)
	tclsh signoff/sim/dc_test.tcl $(2) $(1) $(DC_DIR)/$(1)
	@tail -1 $$@
$(DC_DIR)/$(1)/cases.rpt: $(DC_DIR)/$(1)/dc.rpt tests/cases/dc_cases.tsv
	tclsh signoff/sim/dc_test.tcl cases tests/cases/dc_cases.tsv $(DC_DIR)/$(1)/meas.tsv $(DC_DIR)/$(1)/cases > $$@.tmp; mv $$@.tmp $$@
	@tail -1 $$@
endef
$(foreach c,$(DC_TAPS),$(eval $(call DC_RULES,$(c),tap,$(BUILD)/cells/$(c)/$(c).mag $(foreach r,$(DC_ROW),$(BUILD)/cells/$(r)/$(r).mag $(call SIM_NET,$(r)) $(call sim_spec,$(r))))))
$(foreach c,$(DC_OFF),$(eval $(call DC_RULES,$(c),off,)))
DC_RPTS := $(foreach c,$(DC_TAPS) $(DC_OFF),$(DC_DIR)/$(c)/dc.rpt $(DC_DIR)/$(c)/cases.rpt)
dc-test: $(DC_RPTS)
check: $(DC_RPTS)
