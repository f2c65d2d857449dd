# ==============================================================================
# Makefile  Icarus build of the array_puf co-simulation
# ==============================================================================

ROOT     := $(abspath $(CURDIR)/../..)
BUILD    := $(ROOT)/build/cosim
IVERILOG ?= iverilog

SOURCES  := array_puf_harness.sv $(ROOT)/rtl/sequencer.sv

.PHONY: all clean

all: $(BUILD)/array_puf.vvp

# The sequencer has no timescale of its own and takes the harness's, which
# comes first, so that warning is off.
$(BUILD)/array_puf.vvp: $(SOURCES) Makefile
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s array_puf_harness -o $@ $(SOURCES)

clean:
	rm -f $(BUILD)/array_puf.vvp
