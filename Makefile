# Relay-Shift: a double-height SKY130 library of level shifters and isolation cells.
#   make        build every view of every cell from source (build/), then the library views
#   make test   install what the tests need, run every gate (make -j), then pytest reads the reports
# every recipe line runs in bash through tech/timed.sh, which logs its CPU time (CPU-s per cell per gate:
# tech/cpu_report.tcl, printed by make test)
SHELL := $(abspath tech/timed.sh)
.SHELLFLAGS = $@ -c
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT PDK FLOW_HOME
TOP   := $(abspath .)
BUILD ?= $(TOP)/build
# nproc obeys OMP_NUM_THREADS (set to 1 for ngspice): ask without it
NPROC := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
CPU_LOG ?= $(BUILD)/cpu.log
export CPU_LOG

# the cells of the library: the one list is cells/library.tcl (each cell's own files: cells/<family>/)
CELLS := $(shell tclsh cells/library.tcl cells)
# of those: the cells with logic (timing views, sims, characterization), the well taps (no devices: a DC test
# instead of the sims), the VDDL-region cells (DRC between tap cells; tech/template.tcl region rule)
LOGIC_CELLS  := $(shell tclsh cells/library.tcl logic)
TAP_CELLS    := $(shell tclsh cells/library.tcl taps)
REGION_CELLS := $(shell tclsh cells/library.tcl region)

.PHONY: all lib test deps check kit
all: deps lib

include tech/tools.mk
include cells/cells.mk
include signoff/signoff.mk
include char/char.mk
include block/block.mk

# the library's site view (the double-height SITE every cell LEF names)
$(BUILD)/views/relay_shift.tlef: tech/site_lef.tcl tech/template.tcl
	@mkdir -p $(@D)
	tclsh tech/site_lef.tcl tech/template.tcl $@
lib: $(BUILD)/views/relay_shift.tlef

# every gate's report, built in parallel before pytest reads them
check: kit

test: deps
	$(MAKE) -k -j$(NPROC) check; \
	python3 -m pytest -q tests -p no:cacheprovider; rc=$$?; \
	tclsh tech/cpu_report.tcl $(CPU_LOG) $(BUILD); \
	echo "--- tests/UNMET.tsv (figures not yet met)"; cat tests/UNMET.tsv; exit $$rc
