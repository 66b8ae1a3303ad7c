CORNER   ?= tt
JOBS     ?= $(shell nproc)
BUILD    ?= build
CMAKE_DIR = $(BUILD)/cmake
PROBEARC  = $(CMAKE_DIR)/probearc
# The deck templates and OpenSTA and Yosys scripts of this tree: the binary
# would read those of the tree it was built in, and a planted fault's copy of
# the project patches its own.
DECKS_OPTION = --decks decks
SCRIPTS_OPTION = --scripts sta

# Release cells of this corner, the fixed sample that `make test` and CI
# characterise and check, and every cell that discovery is proved on. The
# sample holds the cells of the planted faults and fits the CI budget.
RELEASE   = sg13g2_xnor2_1 sg13g2_nor4_2 sg13g2_a221oi_1 sg13g2_mux4_1 sg13g2_inv_1 sg13g2_nand2_1 \
            sg13g2_ebufn_2 sg13g2_einvn_8
SAMPLE    = sg13g2_xnor2_1 sg13g2_nor4_2 sg13g2_a221oi_1 sg13g2_inv_1 sg13g2_nand2_1 sg13g2_ebufn_2
DISCOVER  = $(RELEASE)

# A kit cell outside the release set that `make test` takes through the
# CELLS route
ROUTE_SAMPLE = sg13g2_buf_1

# The cell that CI builds and signs off at tt and at the slow corner of the
# 1.2 V family (SET=corners, signoff/stdcell_corners.toml)
CORNER_SAMPLE = sg13g2_inv_1
CI_CORNERS    = tt slow_1p08V_125C

# The kit set is every cell of the kit's netlist that discovery accepts.
# `probearc discover --list` writes their names, and make turns the list into a
# fragment that it includes, so that make reads itself again when the list
# changes.
KIT_DIR        = $(BUILD)/lib/$(CORNER)/kit
KIT_DISCOVERED = $(KIT_DIR)/discovered.txt
KIT_FRAGMENT   = $(KIT_DIR)/cells.mk

# SET picks the cells and library that lib, redo and the checks work on. A
# user's own list of kit cells in CELLS makes the set "cells", with a library
# of its own.
ifeq ($(origin CELLS),command line)
SET      ?= cells
TEST_SET ?= cells
endif
SET      ?= release
TEST_SET ?= sample
ifeq ($(SET),cells)
ifneq ($(origin CELLS),command line)
$(error SET=cells takes its cells from CELLS="..." on the command line)
endif
LIBRARY   = $(BUILD)/lib/$(CORNER)/cells/probearc_$(CORNER).lib
DISCOVER  = $(CELLS)
else ifeq ($(origin CELLS),command line)
$(error CELLS makes a set of its own, so SET must be cells or left out, not $(SET))
else ifeq ($(SET),sample)
CELLS     = $(SAMPLE)
LIBRARY   = $(BUILD)/lib/$(CORNER)/sample/probearc_$(CORNER).lib
else ifeq ($(SET),corners)
CELLS     = $(CORNER_SAMPLE)
LIBRARY   = $(BUILD)/lib/$(CORNER)/corners/probearc_$(CORNER).lib
DISCOVER  = $(CELLS)
else ifeq ($(SET),release)
CELLS     = $(RELEASE)
LIBRARY   = $(BUILD)/lib/$(CORNER)/probearc_$(CORNER).lib
else ifeq ($(SET),kit)
CELLS     = $(KIT_CELLS)
LIBRARY   = $(KIT_DIR)/probearc_$(CORNER).lib
DISCOVER  = $(CELLS)
ifeq ($(filter clean,$(MAKECMDGOALS)),)
include $(KIT_FRAGMENT)
endif
else
$(error SET must be release, sample, kit, corners or cells, not $(SET))
endif

CELL_DIR  = $(BUILD)/cells/$(CORNER)
REPORTS   = $(BUILD)/reports/$(SET)
SOURCES   = $(shell find src -name '*.cpp' -o -name '*.hpp') CMakeLists.txt
DECKS     = $(wildcard decks/*)

.PHONY: all lib redo test checks unit discover cells replay kit paths reports clean
.DELETE_ON_ERROR:

all: lib

# BUILD
$(BUILD)/.deps: tools/install-deps
	tools/install-deps
	@mkdir -p $(@D) && touch $@

# -O2 as in RelWithDebInfo, without the debug information, which took a third
# of the compile time.
$(PROBEARC): $(BUILD)/.deps $(SOURCES) $(wildcard tests/*.cpp)
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_FLAGS_RELEASE="-O2 -DNDEBUG" \
	  -DPROBEARC_COMPILER_CACHE=$(abspath $(BUILD))/ccache >/dev/null
	cmake --build $(CMAKE_DIR) --target probearc -j $(JOBS)

# LIBRARY
# NETLIST replaces the kit's SPICE netlist, for a planted fault's copy only.
NETLIST_OPTION = $(if $(NETLIST),--netlist $(NETLIST))

# Every cell name is checked against the netlist before any run, and the list
# file changes only with the list, so the library is merged again when a cell
# is dropped from it.
CELL_LIST = $(dir $(LIBRARY))cells.txt

.PHONY: FORCE
$(CELL_LIST): $(PROBEARC) FORCE
	@mkdir -p $(@D)
	@$(PROBEARC) discover --out $(BUILD) $(CELLS) > /dev/null
	@echo $(CELLS) $(if $(LEFT_OUT),left out $(LEFT_OUT)) | cmp -s - $@ || echo $(CELLS) $(if $(LEFT_OUT),left out $(LEFT_OUT)) > $@

$(CELL_DIR)/%.json: $(PROBEARC) $(DECKS) | $(CELL_LIST)
	$(PROBEARC) characterise $(DECKS_OPTION) --corner $(CORNER) -j $(JOBS) --out $(BUILD) $*

cells: $(CELLS:%=$(CELL_DIR)/%.json)

# A cell left out of the library leaves a .missed file with its measured error instead of a .lib.
# A cell whose tables hold but whose written model misses a check of the
# written library at a corner is left out there by LEFT_OUT_CORNER, and stands
# in signoff/pending with its measured error.
LEFT_OUT_fast_1p32V_m40C = sg13g2_nor4_2
LEFT_OUT_typ_1p50V_25C   = sg13g2_nor4_2
LEFT_OUT_fast_1p65V_m40C = sg13g2_nor4_2
LEFT_OUT = $(LEFT_OUT_$(CORNER))
kept = case " $(LEFT_OUT) " in *" $$cell "*) false;; *) true;; esac

define merge
	@mkdir -p $(dir $(LIBRARY))
	$(PROBEARC) merge --corner $(CORNER) -o $(LIBRARY) $$(for cell in $(CELLS); do \
	  [ -f $(CELL_DIR)/$$cell.lib ] && $(kept) && echo $(CELL_DIR)/$$cell.lib; done)
	@for cell in $(CELLS); do [ -f $(CELL_DIR)/$$cell.missed ] && { echo "left out: $$cell"; cat $(CELL_DIR)/$$cell.missed; }; true; done
	@for cell in $(CELLS); do $(kept) || echo "left out at $(CORNER) (signoff/pending): $$cell"; done
endef

$(LIBRARY): $(CELL_LIST) $(CELLS:%=$(CELL_DIR)/%.json)
	$(merge)

lib: $(LIBRARY)

# Re-characterise only the cells in REDO with the binary of CMAKE_DIR and merge
# again; a planted fault builds its own binary in a fresh CMAKE_DIR this way.
redo: $(PROBEARC)
	$(PROBEARC) characterise $(DECKS_OPTION) --corner $(CORNER) -j $(JOBS) --out $(BUILD) $(NETLIST_OPTION) $(REDO)
	$(merge)

# TESTS AND CHECKS
# The stamp keeps `make test` from running the unit tests again after `make
# unit` passed on the same files, as CI calls both.
UNIT_STAMP  = $(CMAKE_DIR)/unit.passed
UNIT_INPUTS = $(shell find src tests decks sta tools -type f) CMakeLists.txt

unit: $(UNIT_STAMP)

$(UNIT_STAMP): $(PROBEARC) $(UNIT_INPUTS)
	@rm -f $@
	cmake --build $(CMAKE_DIR) -j $(JOBS)
	cd $(CMAKE_DIR) && ctest --output-on-failure -j $(JOBS)
	@touch $@

discover: $(PROBEARC)
	$(PROBEARC) discover --out $(BUILD) $(DISCOVER)

# A release cell that was left out of the library is named and not checked. One
# with neither a .lib nor a .missed file was never characterised, so the target
# stops there.
define left_out
	@for cell in $(CELLS); do \
	  if [ -f $(CELL_DIR)/$$cell.missed ] || ! $(kept); then echo "left out of the library, so not checked: $$cell"; \
	  elif [ ! -f $(CELL_DIR)/$$cell.lib ]; then echo "$$cell has neither $(CELL_DIR)/$$cell.lib nor $$cell.missed"; exit 1; fi; \
	done
endef
written = $$(for cell in $(1); do [ -f $(CELL_DIR)/$$cell.missed ] || ! $(kept) || echo $$cell; done)

kit: $(LIBRARY)
	$(left_out)
	$(PROBEARC) compare-kit --corner $(CORNER) --report $(REPORTS) $(LIBRARY) $(call written,$(DISCOVER))

replay: $(LIBRARY)
	$(left_out)
	$(PROBEARC) replay $(DECKS_OPTION) --corner $(CORNER) -j $(JOBS) --out $(BUILD) --report $(REPORTS)/replay_$(CORNER).md $(LIBRARY) $(call written,$(CELLS))

paths: $(LIBRARY)
	$(left_out)
	$(MAKE) -C sta CORNER=$(CORNER) BUILD=$(abspath $(BUILD)) PROBEARC=$(abspath $(PROBEARC)) LIBRARY=$(abspath $(LIBRARY)) \
	  RUN=$(abspath $(BUILD))/paths/$(SET)/$(CORNER) REPORT=$(abspath $(REPORTS))/timed_paths_$(CORNER).md JOBS=$(JOBS)

# OpenSTA against ngspice on the three-state outputs of the written cells of
# CELLS, at equal external load, held to the unseen-point bound. The target
# stops when CELLS has no such cell, because there would be nothing to check.
.PHONY: offset
offset: $(LIBRARY)
	$(left_out)
	@cells="$$(for tristate in $(call written,$(CELLS)); do grep -q three_state $(CELL_DIR)/$$tristate.lib && echo $$tristate; done)"; \
	if [ -z "$$cells" ]; then echo "offset: no written cell of CELLS has a three-state output"; exit 1; fi; \
	$(PROBEARC) offset $(DECKS_OPTION) $(SCRIPTS_OPTION) --corner $(CORNER) -j $(JOBS) --out $(BUILD) \
	  --report $(REPORTS)/tristate_offset_$(CORNER).md $(LIBRARY) $$cells

# Yosys maps sta/map_design.v with the cells of LIBRARY, and the mapped netlist
# is proved equivalent to the design.
.PHONY: map
map: $(LIBRARY)
	$(PROBEARC) map $(SCRIPTS_OPTION) -o $(BUILD)/map/$(SET)/$(CORNER) --report $(REPORTS)/map_$(CORNER).md $(LIBRARY) sta/map_design.v

# A design of some size: Yosys maps sta/alu16.v with the cells of LIBRARY and
# with the kit's own Liberty of the corner, proves both mappings equivalent to
# the design, and the report compares their cell counts and areas. OpenSTA then
# times the worst rise and fall paths of our mapping, and ngspice runs them
# from the kit's netlist with their side inputs held and every other fan-out
# of a path net present, within the specification's 10%. The path runs take
# minutes, so the CI sample maps the design without them.
KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$(CORNER_LIBERTY).lib
CORNER_LIBERTY = $(if $(filter tt,$(CORNER)),typ_1p20V_25C,$(CORNER))
DESIGN_DIR = $(BUILD)/map/$(SET)/$(CORNER)/alu16

.PHONY: design-map design-path
design-map: $(LIBRARY)
	$(PROBEARC) map $(SCRIPTS_OPTION) -o $(DESIGN_DIR) --report $(REPORTS)/design_map_$(CORNER).md 	  --compare-with $(KIT_LIBERTY) $(LIBRARY) sta/alu16.v

design-path: design-map
	$(PROBEARC) design-path $(DECKS_OPTION) $(SCRIPTS_OPTION) --corner $(CORNER) --records $(CELL_DIR) 	  -o $(BUILD)/design_path/$(SET)/$(CORNER) --report $(REPORTS)/design_path_$(CORNER).md $(LIBRARY) $(DESIGN_DIR)/mapped.v

# Paths into nets of gate inputs: each design of sta/gate_loads ends on an
# output port with no load of its own, so its end net carries cell inputs
# alone, and the chains there load every path net with copies of its next
# stage, some of which drive loads of their own. OpenSTA and ngspice time
# each design at both input transitions of GATE_LOAD_SLEWS and both edges,
# within the specification's 10%. A design with a cell that the library lacks
# is named in the report as left out.
GATE_LOAD_SLEWS = 0.05 0.5

.PHONY: gate-loads
gate-loads: $(LIBRARY)
	$(left_out)
	$(PROBEARC) gate-loads $(DECKS_OPTION) $(SCRIPTS_OPTION) --corner $(CORNER) -j $(JOBS) --records $(CELL_DIR) \
	  $(GATE_LOAD_SLEWS:%=--slew %) --pairs sta/gate_loads/unseen_loads.txt \
	  -o $(BUILD)/gate_loads/$(SET)/$(CORNER) --report $(REPORTS)/gate_loads_$(CORNER).md \
	  $(LIBRARY) $(sort $(wildcard sta/gate_loads/*.v))

# OpenSTA reads the merged library, each cell file of the written cells of
# CELLS, and the SPEF and SDF of the timed-path chain, and the report compares
# the paths that the SDF gives with those that OpenSTA timed from the Liberty
# and the SPEF.
.PHONY: formats
formats: $(LIBRARY)
	$(left_out)
	$(PROBEARC) formats $(SCRIPTS_OPTION) --corner $(CORNER) -o $(BUILD)/formats/$(SET)/$(CORNER) \
	  --report $(REPORTS)/formats_$(CORNER).md sta/chain.txt $(LIBRARY) \
	  $$(for cell in $(call written,$(CELLS)); do echo $(CELL_DIR)/$$cell.lib; done)

# DEVICES
# One `probearc devices` per process corner; the tt run also draws the spread
# of Vt,sat from the kit's statistical sections. `equation` evaluates equation
# (1) from what the runs wrote.
DEVICE_CORNERS = tt ff ss fs sf
DEVICE_DIR     = $(BUILD)/devices

$(DEVICE_DIR)/%.json: $(PROBEARC) $(DECKS)
	$(PROBEARC) devices $(DECKS_OPTION) --corner $* -j $(JOBS) --out $(BUILD) $(RELEASE)

.PHONY: devices devices-tt
devices: $(DEVICE_CORNERS:%=$(DEVICE_DIR)/%.json)
	$(PROBEARC) equation --out $(BUILD) --report $(REPORTS)/devices.md $(RELEASE)

devices-tt: $(DEVICE_DIR)/tt.json
	$(PROBEARC) equation --out $(BUILD) --corner tt --report $(REPORTS)/devices_tt.md $(RELEASE)

# VMIN
# Vmin runs at a process and a temperature, which the corner table gives for
# CORNER (ss_125C for slow_1p08V_125C); its reports carry that name.
define vmin_condition
condition=$$($(PROBEARC) corners --corner $(CORNER) | sed -n 's/.* vmin=\([^ ]*\).*/\1/p'); \
	  [ -n "$$condition" ] || { echo "probearc corners gives no Vmin condition for $(CORNER)"; exit 1; }
endef
# `probearc vmin` exits 3 when an arc has no Vmin, its repeat disagrees or the
# transient check disagrees: a listed miss for the full run, which writes
# every corner's report, and a failure of the fixed sample that make test runs.
VMIN_SAMPLE = sg13g2_a221oi_1 sg13g2_ebufn_2

.PHONY: vmin vmin-tt
vmin: $(PROBEARC)
	@mkdir -p $(REPORTS)
	@for corner in $(DEVICE_CORNERS); do \
	  $(PROBEARC) vmin $(DECKS_OPTION) --corner $$corner -j $(JOBS) --out $(BUILD) --report $(REPORTS)/vmin_$${corner}_25C.md $(RELEASE); \
	  status=$$?; [ $$status -eq 0 -o $$status -eq 3 ] || exit $$status; \
	done

vmin-tt: $(PROBEARC)
	@mkdir -p $(REPORTS)
	$(PROBEARC) vmin $(DECKS_OPTION) --corner tt -j $(JOBS) --out $(BUILD) --report $(REPORTS)/vmin_sample_tt_25C.md $(VMIN_SAMPLE)

# MONTE CARLO
# The full set: 200 samples of every release cell at the five corners. CI runs
# a fixed sample of 50 at tt and sf, and fails on a sample without a Vmin or a
# failed pair test.
MC_SAMPLE  = sg13g2_inv_1 sg13g2_nand2_1
MC_CORNERS = tt sf

.PHONY: vmin-mc vmin-mc-ci worst-sample-test
vmin-mc: $(PROBEARC) $(DEVICE_CORNERS:%=$(DEVICE_DIR)/%.json)
	@mkdir -p $(REPORTS)
	$(PROBEARC) monte-carlo $(DECKS_OPTION) --samples 200 -j $(JOBS) --out $(BUILD) --report $(REPORTS)/vmin_mc.md $(RELEASE); \
	  status=$$?; [ $$status -eq 0 -o $$status -eq 3 ]

vmin-mc-ci: $(PROBEARC) $(MC_CORNERS:%=$(DEVICE_DIR)/%.json)
	@mkdir -p $(REPORTS)
	$(PROBEARC) monte-carlo $(DECKS_OPTION) $(MC_CORNERS:%=--corner %) --samples 50 -j $(JOBS) --out $(BUILD) \
	  --report $(REPORTS)/vmin_mc_sample.md $(MC_SAMPLE)

# The worst-sample pick and its test alone, so that a planted fault in it
# builds in seconds
worst-sample-test: $(BUILD)/.deps
	@mkdir -p $(CMAKE_DIR)
	$(CXX) -std=c++17 -O1 -Isrc -o $(CMAKE_DIR)/worst_sample_test tests/vmin_worst_sample_test.cpp \
	  src/vmin/worst_sample.cpp -lgtest -lgtest_main -pthread
	$(CMAKE_DIR)/worst_sample_test

# USER CELLS
# A user's list is checked cell by cell: discovery and the kit comparison,
# the replay, the offset where a cell has a three-state output, and Vmin,
# whose runs characterisation has already cached. The timed paths and formats
# need the release cells, so they run on the release, sample and kit sets, and
# the mapping on the release and sample sets.
.PHONY: cells-offset cells-vmin signoff-config
cells-offset: $(LIBRARY)
	@if [ -n "$$(for cell in $(call written,$(CELLS)); do grep -l three_state $(CELL_DIR)/$$cell.lib; done)" ]; then \
	  $(MAKE) offset; else echo "offset: no written cell of CELLS has a three-state output"; fi

cells-vmin: $(LIBRARY)
	$(left_out)
	@$(vmin_condition); \
	echo $(PROBEARC) vmin --corner $(CORNER) --report $(REPORTS)/vmin_$$condition.md; \
	$(PROBEARC) vmin $(DECKS_OPTION) --corner $(CORNER) -j $(JOBS) --out $(BUILD) \
	  --report $(REPORTS)/vmin_$$condition.md $(call written,$(CELLS))

# The sign-off configuration of the set, beside its library. Release and
# sample have theirs in signoff/, and so does the kit set. tt includes the
# locked limits, and another corner the project's copy of its own.
SIGNOFF_CONFIG = $(dir $(LIBRARY))stdcell_cells.toml
CORNER_LIMITS  = signoff/stdcell$(if $(filter tt,$(CORNER)),,_$(CORNER)).limits.toml

signoff-config: $(LIBRARY)
ifneq ($(SET),cells)
	$(error signoff-config writes the configuration of a CELLS list; the $(SET) set has its own in signoff/)
endif
	@test -f $(CORNER_LIMITS) || { echo "no sign-off limits for $(CORNER): $(CORNER_LIMITS) is missing"; exit 1; }
	@{ echo "# Written by make signoff-config for CELLS; run it from the project root with signoff run $(SIGNOFF_CONFIG)"; \
	   echo 'include = ["$(CORNER_LIMITS)", "signoff/driver_waveform.toml"]'; echo; \
	   echo '[[corner]]'; echo 'name = "$(CORNER)"'; echo 'lib = ["$(LIBRARY)"]'; echo; \
	   echo '[library]'; printf 'cells = ['; sep=; for cell in $(CELLS); do printf '%s"%s"' "$$sep" $$cell; sep=', '; done; echo ']'; \
	 } > $(SIGNOFF_CONFIG)
	@echo "signoff configuration: $(SIGNOFF_CONFIG)"

# KIT SET
# Discovery lists the netlist on every call, because the list follows the
# binary and the netlist under PDK_ROOT. The list keeps its time while its text
# stays, so the fragment is written again, and make restarts, only when the
# list changes.
.PHONY: kit-config kit-config-check kit-vmin
$(KIT_DISCOVERED): $(PROBEARC) FORCE
	@mkdir -p $(@D)
	@$(PROBEARC) discover --list $@ > $(KIT_DIR)/discovered.log

$(KIT_FRAGMENT): $(KIT_DISCOVERED)
	@test -s $< || { echo "$<: discovery accepted no cell of the netlist"; exit 1; }
	@echo KIT_CELLS = $$(cat $<) > $@

# The kit set's sign-off configuration at tt is committed, so that it can be
# run without make. kit-config writes it from the list, and the check fails
# when the file differs from what kit-config would write.
KIT_CONFIG = signoff/stdcell_kit.toml

define kit_config
{ echo "# Generated by make kit-config from probearc discover --list; make checks SET=kit fails when it differs."; \
  echo 'include = ["signoff/stdcell.limits.toml", "signoff/driver_waveform.toml"]'; echo; \
  echo '# Every cell of the kit set, built by make lib SET=kit. CI does not run it.'; \
  echo '[[corner]]'; echo 'name = "tt"'; echo 'lib = ["build/lib/tt/kit/probearc_tt.lib"]'; echo; \
  echo '[library]'; echo 'cells = ['; sed -e 's/.*/  "&",/' -e '$$s/,$$//' $(KIT_DISCOVERED); echo ']'; }
endef

kit-config: $(KIT_DISCOVERED)
	@$(kit_config) > $(KIT_CONFIG)
	@echo "$(KIT_CONFIG): $$(wc -l < $(KIT_DISCOVERED)) cells"

kit-config-check: $(KIT_DISCOVERED)
	@$(kit_config) | diff -u $(KIT_CONFIG) - || \
	  { echo "$(KIT_CONFIG) is not what make kit-config writes from discovery; write it again and commit it"; exit 1; }

# Each cell of the set, written or left out with its reason
.PHONY: cells-report
cells-report: $(LIBRARY)
	@mkdir -p $(REPORTS)
	@{ echo "# Cells of the $(SET) set at $(CORNER)"; echo; \
	   echo "Written by make cells-report from the results under $(CELL_DIR)."; echo; \
	   echo "| cell | written | left out because |"; echo "|---|---|---|"; \
	   for cell in $(CELLS); do \
	     if [ -f $(CELL_DIR)/$$cell.missed ]; then \
	       echo "| $$cell | no | $$(tr '\n|' '  ' < $(CELL_DIR)/$$cell.missed) |"; \
	     elif [ -f $(CELL_DIR)/$$cell.lib ]; then echo "| $$cell | yes | |"; \
	     else echo "$$cell has neither $(CELL_DIR)/$$cell.lib nor $$cell.missed" >&2; exit 1; fi; \
	   done; } > $(REPORTS)/cells_$(CORNER).md
	@echo "cells report written to $(REPORTS)/cells_$(CORNER).md"

# Vmin of the written cells at tt, whose runs characterisation has cached
kit-vmin: $(LIBRARY)
	$(left_out)
	$(PROBEARC) vmin $(DECKS_OPTION) --corner tt -j $(JOBS) --out $(BUILD) --report $(REPORTS)/vmin_tt_25C.md $(call written,$(CELLS))

ifeq ($(SET),cells)
checks: discover kit replay cells-offset cells-vmin signoff-config
else ifeq ($(SET),corners)
checks: discover kit replay
else ifeq ($(SET),kit)
checks: kit-config-check discover cells-report kit replay paths gate-loads offset formats kit-vmin design-map design-path
else ifeq ($(SET),sample)
checks: discover kit replay paths gate-loads offset formats map design-map devices-tt vmin-tt vmin-mc-ci
else ifeq ($(CORNER),tt)
checks: discover kit replay paths gate-loads offset formats map design-map design-path devices-tt vmin-tt vmin-mc-ci
else
checks: discover kit replay paths gate-loads offset formats map design-map design-path cells-vmin
endif

# The README's test command: unit tests, then every check on the cells of
# TEST_SET (the sample unless given), and the CELLS route on a kit cell
# outside the release set.
test: unit
	$(MAKE) checks SET=$(TEST_SET)
ifneq ($(TEST_SET),cells)
	$(MAKE) checks SET=cells CELLS="$(ROUTE_SAMPLE)"
endif
	$(MAKE) corners-ci

# CORNER_SAMPLE at each corner that CI signs off, with its kit comparison and
# replay there
.PHONY: corners-ci
corners-ci:
	for corner in $(CI_CORNERS); do $(MAKE) checks SET=corners CORNER=$$corner || exit 1; done

# A corner build that a stop condition met on the last step of one point's
# transient once lost: mux4_1 at slow_1p35V_125C, whose screening session
# S0.X.168 then stopped the next point at time zero and left the cell out.
# The case passes only when the merged library holds the cell. It takes
# about a quarter of an hour on 3 workers, so CI does not run it.
LAST_STEP_LIBRARY = $(BUILD)/lib/slow_1p35V_125C/cells/probearc_slow_1p35V_125C.lib
.PHONY: last-step-case
last-step-case:
	$(MAKE) lib CORNER=slow_1p35V_125C CELLS=sg13g2_mux4_1
	@grep -q 'cell *( *"*sg13g2_mux4_1"* *)' $(LAST_STEP_LIBRARY) || \
	  { echo "last-step-case: $(LAST_STEP_LIBRARY) does not hold sg13g2_mux4_1" >&2; exit 1; }
	@echo "last-step-case: sg13g2_mux4_1 is written at slow_1p35V_125C"

# The short reports of the last checks of SET, copied into reports/ with the
# run that made them and with the project root taken out of their paths.
REPORT_COPIES = reports$(if $(filter kit,$(SET)),/kit)

reports:
	@mkdir -p $(REPORT_COPIES)
	@state="commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':(exclude)reports' || echo ' with uncommitted changes')"; \
	for report in $(REPORTS)/*.md; do \
	  { echo "<!-- Copied by make reports from $$report, written by the last run of its make target at $$state, $$(date -u +%Y-%m-%d). -->"; \
	    sed -e 's|$(CURDIR)/||g' $$report; } > $(REPORT_COPIES)/.copy && mv $(REPORT_COPIES)/.copy $(REPORT_COPIES)/$$(basename $$report); done
	@ls $(REPORT_COPIES)

clean:
	rm -rf $(BUILD)
