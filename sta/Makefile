CORNER   ?= tt
BUILD    ?= $(abspath ../build)
PROBEARC ?= $(BUILD)/cmake/probearc
LIBRARY  ?= $(BUILD)/lib/$(CORNER)/probearc_$(CORNER).lib
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif

# Every path is made absolute, because ngspice runs from its own folder.
override BUILD    := $(abspath $(BUILD))
override PROBEARC := $(abspath $(PROBEARC))
override LIBRARY  := $(abspath $(LIBRARY))

SPICEINIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
NETLIST   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
RUN       = $(BUILD)/paths/$(CORNER)
CHAIN_DIR = $(RUN)/chain
CHAIN     = $(CHAIN_DIR)/chain.v $(CHAIN_DIR)/chain.tcl $(CHAIN_DIR)/chain.sp $(CHAIN_DIR)/chain.spef
STA_LOG   = $(RUN)/sta.log
SPICE_DIR = $(RUN)/spice
SPICE_LOG = $(SPICE_DIR)/chain.log
REPORT    = $(BUILD)/reports/timed_paths_$(CORNER).md

CHAIN_COMMAND = $(PROBEARC) chain --corner $(CORNER) -o $(CHAIN_DIR) $(CURDIR)/chain.txt $(LIBRARY)
STA_COMMAND   = LIBRARY=$(LIBRARY) CHAIN=$(CHAIN_DIR) SPEF=$(CHAIN_DIR)/chain.spef sta -no_init -exit $(CURDIR)/timed_path.tcl
SPICE_COMMAND = cd $(SPICE_DIR) && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp

.PHONY: all chain logs
.DELETE_ON_ERROR:

all: logs
	$(PROBEARC) paths --sta $(STA_LOG) --spice $(SPICE_LOG) --report $(REPORT)

chain: $(CHAIN)

logs: $(STA_LOG) $(SPICE_LOG)

# CHAIN
# The Verilog, its path pins, the deck and the SPEF come from chain.txt,
# without the stages whose cell the library lacks. The deck takes the
# section, supply and temperature of CORNER, and probearc refuses a library
# whose header is at another corner.
$(CHAIN) &: chain.txt $(LIBRARY) $(PROBEARC)
	$(CHAIN_COMMAND)

# OPENSTA
$(STA_LOG): timed_path.tcl $(CHAIN_DIR)/chain.v $(CHAIN_DIR)/chain.tcl $(CHAIN_DIR)/chain.spef $(LIBRARY)
	@mkdir -p $(@D)
	{ echo "probearc command = $(STA_COMMAND)"; $(STA_COMMAND); } > $@ 2>&1 || { tail -n 20 $@; exit 1; }

# NGSPICE
# ngspice sends only its banner to the terminal under -o, and the log holds the
# rest. The command is appended to the log so the report can name it.
$(SPICE_LOG): $(CHAIN_DIR)/chain.sp $(SPICEINIT) $(NETLIST)
	rm -rf $(SPICE_DIR)
	mkdir -p $(SPICE_DIR)
	cp $(SPICEINIT) $(SPICE_DIR)/.spiceinit
	cp $(CHAIN_DIR)/chain.sp $(SPICE_DIR)/chain.sp
	$(SPICE_COMMAND) > $(SPICE_DIR)/console.txt 2>&1 || { tail -n 20 $@; exit 1; }
	@echo "probearc command = $(SPICE_COMMAND)" >> $@
