CORNER   ?= tt
JOBS     ?= $(shell nproc)
BUILD    ?= build
CMAKE_DIR = $(BUILD)/cmake
PROBEARC  = $(CMAKE_DIR)/probearc

# Release cells of this corner, and every cell that discovery is proved on
CELLS     = sg13g2_xnor2_1 sg13g2_nor4_2 sg13g2_a221oi_1 sg13g2_mux4_1
DISCOVER  = $(CELLS) sg13g2_ebufn_2 sg13g2_einvn_8

CELL_DIR  = $(BUILD)/cells/$(CORNER)
LIBRARY   = $(BUILD)/lib/$(CORNER)/probearc_$(CORNER).lib
REPORTS   = $(BUILD)/reports
SOURCES   = $(shell find src -name '*.cpp' -o -name '*.hpp') CMakeLists.txt
DECKS     = $(wildcard decks/*)

.PHONY: all lib redo test unit discover cells replay kit paths reports clean
.DELETE_ON_ERROR:

all: lib

# BUILD
$(BUILD)/.deps: tools/install-deps
	tools/install-deps
	@mkdir -p $(@D) && touch $@

$(PROBEARC): $(BUILD)/.deps $(SOURCES) $(wildcard tests/*.cpp)
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null
	cmake --build $(CMAKE_DIR) --target probearc -j $(JOBS)

# LIBRARY
$(CELL_DIR)/%.json: $(PROBEARC) $(DECKS)
	$(PROBEARC) characterise --corner $(CORNER) -j $(JOBS) --out $(BUILD) $*

cells: $(CELLS:%=$(CELL_DIR)/%.json)

# A cell left out of the library leaves a .missed file with its measured error instead of a .lib.
define merge
	@mkdir -p $(dir $(LIBRARY))
	$(PROBEARC) merge --corner $(CORNER) -o $(LIBRARY) $$(for cell in $(CELLS); do \
	  [ -f $(CELL_DIR)/$$cell.lib ] && echo $(CELL_DIR)/$$cell.lib; done)
	@for cell in $(CELLS); do [ -f $(CELL_DIR)/$$cell.missed ] && { echo "left out: $$cell"; cat $(CELL_DIR)/$$cell.missed; }; true; done
endef

$(LIBRARY): $(CELLS:%=$(CELL_DIR)/%.json)
	$(merge)

lib: $(LIBRARY)

# Re-characterise only the cells in REDO with the binary of CMAKE_DIR and merge
# again; a planted fault builds its own binary in a fresh CMAKE_DIR this way.
redo: $(PROBEARC)
	$(PROBEARC) characterise --corner $(CORNER) -j $(JOBS) --out $(BUILD) $(REDO)
	$(merge)

# TESTS AND CHECKS
unit: $(PROBEARC)
	cmake --build $(CMAKE_DIR) -j $(JOBS)
	cd $(CMAKE_DIR) && ctest --output-on-failure -j $(JOBS)

discover: $(PROBEARC)
	$(PROBEARC) discover --out $(BUILD) $(DISCOVER)

kit: $(LIBRARY)
	$(PROBEARC) compare-kit --corner $(CORNER) --report $(REPORTS) $(LIBRARY) $(DISCOVER)

replay: $(LIBRARY)
	$(PROBEARC) replay --corner $(CORNER) -j $(JOBS) --out $(BUILD) --report $(REPORTS)/replay_$(CORNER).md $(LIBRARY) $(CELLS)

paths: $(LIBRARY)
	$(MAKE) -C sta CORNER=$(CORNER) BUILD=$(abspath $(BUILD)) PROBEARC=$(abspath $(PROBEARC)) LIBRARY=$(abspath $(LIBRARY)) JOBS=$(JOBS)

test: unit discover kit replay paths

# The short reports of the last `make test`, copied into reports/ with the run
# that made them and with the project root taken out of their paths.
reports:
	@mkdir -p reports
	@state="commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':(exclude)reports' || echo ' with uncommitted changes')"; \
	for report in $(REPORTS)/*.md; do \
	  { echo "<!-- Copied by make reports from $$report after make test at $$state, $$(date -u +%Y-%m-%d). -->"; \
	    sed -e 's|$(CURDIR)/||g' $$report; } > reports/.copy && mv reports/.copy reports/$$(basename $$report); done
	@ls reports

clean:
	rm -rf $(BUILD)
