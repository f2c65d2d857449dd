# ==============================================================================
# Makefile  drawn column: GDS and picture
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC    ?= magic
RCFILE   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD    := ../build/layout

.PHONY: all png clean

all: $(BUILD)/column.gds

# ---- GDS from the Magic script, rejected on any Magic DRC error ---------------------
$(BUILD)/column.gds: column.tcl
	mkdir -p $(BUILD)
	$(MAGIC) -dnull -noconsole -rcfile $(RCFILE) column.tcl $@ > $(BUILD)/column.log 2>&1
	@grep -q '^DRC COUNT 0$$' $(BUILD)/column.log || { grep '^DRC' $(BUILD)/column.log; rm -f $@; exit 1; }

# ---- Picture for the documentation --------------------------------------------------
png: $(BUILD)/column.gds
	klayout -zz -rd gds=$(BUILD)/column.gds -rd png=../doc/column_layout.png -r snapshot.py

clean:
	rm -f $(BUILD)/column.gds $(BUILD)/column.log
