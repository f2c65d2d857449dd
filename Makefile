# ==============================================================================
# Makefile  benches, tests and sign-off of sutra-bitline
# ==============================================================================

CONFIG  := signoff/bitline.toml
SIM     := signoff sim $(CONFIG)
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: all test check signoff benches layout cosim convergence array_convergence pulse_edges crossings puf_conditions schematic access_temperature plots array array_puf column_read column_puf cell_margins sense_offset drawn_offset row_path pin_timing model sequencer sequencer_flow

# ---- Main job: the whole macro at typical ----------------------------------------
all: array

benches:
	$(PYTHON) benches/make_benches.py

test:
	$(PYTHON) -m pytest -q tests

signoff: layout cosim
	signoff run $(CONFIG)

# ---- Tests and sign-off: the test command of CI --------------------------------
# A whole-macro run holds about 3 GB, because every device carries its own
# mismatch model, so the parallel runs are limited by memory as well as cores.
CONFIGS      := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_JOBS ?= $(shell awk -v cores=$$(nproc) '/^MemTotal/ { jobs = int(int($$2 / 1048576) * 10 / 35); \
                  if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)

check: layout cosim
	$(PYTHON) -m pytest -q tests
	@echo "sign-off runs at once: $(SIGNOFF_JOBS)"
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  start=$$(date +%s); \
	  signoff run $$config -j $(SIGNOFF_JOBS) || status=1; \
	  echo "---- $$name: run times (wall $$(( $$(date +%s) - start )) s) ----"; \
	  if [ -d build/signoff/$$name/spec ]; then \
	    $(PYTHON) -m bitline.runtimes build/signoff/$$name/spec || status=1; \
	  fi; \
	done; \
	echo "---- signoff/pending ----"; \
	cat signoff/pending; \
	exit $$status

layout:
	$(MAKE) -C layout

# Icarus build of the sequencer harness that array_puf loads through d_cosim
cosim:
	$(MAKE) -C benches/cosim


# ---- One bench at one corner ----------------------------------------------------
array array_puf column_read column_puf cell_margins sense_offset drawn_offset row_path pin_timing model: layout cosim
	$(SIM) $@ --corner $(CORNER)

sequencer sequencer_flow:
	$(SIM) $@

# ---- Records outside CI ------------------------------------------------------------
# Each writes its runs under build/records and is summarised in doc/records.rst.
RECORDS := build/records
JOBS    ?= 3

# column_puf's PUF decisions with every step limit halved, at tt and ss. CHOSEN
# may name the spec folder of a sign-off run, which holds the same dies with the
# chosen steps. array_puf's are in array_convergence.
CHOSEN ?= $(RECORDS)/chosen/spec
convergence: layout cosim
	mkdir -p $(RECORDS)/halved
	$(PYTHON) benches/make_benches.py --step-scale 0.5 --out $(RECORDS)/halved
	sed -e 's#"benches/column_puf\.sp"#"$(RECORDS)/halved/column_puf.sp"#' $(CONFIG) > $(RECORDS)/halved/halved.toml
	test -d $(CHOSEN) || $(SIM) column_puf --corner tt,ss -j $(JOBS) --out $(RECORDS)/chosen > $(RECORDS)/chosen.log
	signoff sim $(RECORDS)/halved/halved.toml column_puf --corner tt,ss -j $(JOBS) --out $(RECORDS)/halved_runs > $(RECORDS)/halved_runs.log
	$(PYTHON) -m bitline.convergence $(RECORDS)/halved_runs/spec $(CHOSEN) | tee $(RECORDS)/convergence.txt

# Whole macro at the five corners with every step limit halved and reltol
# tightened once: every word read and PUF decision must stay the same, and the
# step taken over every write and read edge must halve. ARRAY_CHOSEN may name the
# spec folder of a sign-off run, which holds the same decks with the chosen steps.
ARRAY_CHOSEN  ?= $(RECORDS)/array_chosen/spec
ARRAY_RELTOL  ?= 1e-4
ARRAY_CORNERS ?= tt,ss,ff,sf,fs
array_convergence: layout cosim
	mkdir -p $(RECORDS)/array_halved
	$(PYTHON) benches/make_benches.py --step-scale 0.5 --reltol $(ARRAY_RELTOL) --out $(RECORDS)/array_halved
	sed -e 's#"benches/\(array\|array_puf\)\.sp"#"$(RECORDS)/array_halved/\1.sp"#' $(CONFIG) > $(RECORDS)/array_halved/halved.toml
	test -d $(ARRAY_CHOSEN) || $(SIM) array array_puf --corner $(ARRAY_CORNERS) -j $(JOBS) --out $(RECORDS)/array_chosen > $(RECORDS)/array_chosen.log
	signoff sim $(RECORDS)/array_halved/halved.toml array array_puf --corner $(ARRAY_CORNERS) -j $(JOBS) --out $(RECORDS)/array_halved_runs > $(RECORDS)/array_halved_runs.log
	$(PYTHON) -m bitline.convergence $(RECORDS)/array_halved_runs/spec $(ARRAY_CHOSEN) | tee $(RECORDS)/array_convergence.txt
	$(PYTHON) -m bitline.steps --halved $(RECORDS)/array_halved_runs/spec $(ARRAY_CHOSEN) | tee -a $(RECORDS)/array_convergence.txt

# Pulse edges of a write and a read at the five corners, from which
# benches/make_benches.py places the step windows of array and array_puf
pulse_edges: layout cosim
	mkdir -p $(RECORDS)
	$(SIM) pulse_edges --corner tt,ss,ff,sf,fs -j $(JOBS) --out $(RECORDS)/pulse_edges > $(RECORDS)/pulse_edges.log

# Whole macro at the crossings of the supply and temperature ranges
# The array decks' step windows are placed for the five corners' own supply and
# temperature, so these runs take decks whose windows open 1.5 ns before each edge.
crossings: layout cosim
	$(call early_windows,crossing,1.5)
	signoff sim $(RECORDS)/crossing/early.toml array array_puf --corner ss --at vdd=1.98 --at temp=0 -j $(JOBS) --out $(RECORDS)/crossing_ss > $(RECORDS)/crossing_ss.log
	signoff sim $(RECORDS)/crossing/early.toml array array_puf --corner ff --at vdd=1.62 --at temp=85 -j $(JOBS) --out $(RECORDS)/crossing_ff > $(RECORDS)/crossing_ff.log

# early_windows NAME LEAD: array decks with step windows opening LEAD ns before
# each edge, and a copy of the configuration that runs them
define early_windows
	mkdir -p $(RECORDS)/$(1)
	$(PYTHON) benches/make_benches.py --edge-lead $(2) --out $(RECORDS)/$(1)
	sed -e 's#"benches/\(array\|array_puf\)\.sp"#"$(RECORDS)/$(1)/\1.sp"#' $(CONFIG) > $(RECORDS)/$(1)/early.toml
endef

# Transistor responses of 20 dies at tt over the supply and temperature corners.
# REFERENCE may name the spec folder of a sign-off run, which holds the same dies.
REFERENCE ?= $(RECORDS)/puf_nominal/spec
puf_conditions: layout
	test -d $(REFERENCE) || $(SIM) column_puf --corner tt -j $(JOBS) --out $(RECORDS)/puf_nominal > $(RECORDS)/puf_nominal.log
	$(SIM) column_puf --corner tt --at vdd=1.62,1.98 --at temp=0,85 -j $(JOBS) --out $(RECORDS)/puf_corners > $(RECORDS)/puf_corners.log
	$(PYTHON) -m bitline.bitflips $(REFERENCE) $(RECORDS)/puf_corners/spec | tee $(RECORDS)/puf_conditions.txt

# Schematic column in place of the extracted one, at the sign-off's corners,
# for the datasheet's schematic figures
# The schematic column's lighter wiring brings sae up to 0.12 ns earlier than the
# extracted column's, so the array decks' step windows open 0.25 ns before each edge.
schematic: layout cosim
	$(call early_windows,schematic_decks,0.25)
	signoff sim $(RECORDS)/schematic_decks/early.toml array array_puf column_puf --corner tt,ss,ff,sf,fs --schematic -j $(JOBS) --out $(RECORDS)/schematic > $(RECORDS)/schematic.log
	$(SIM) column_read --corner ss --at temp=0,85 --schematic --out $(RECORDS)/schematic_read > $(RECORDS)/schematic_read.log

# Access time at ss and 1.62 V over the temperature range, extracted and schematic
ACCESS_TEMPS := 0,15,30,45,60,75,85
access_temperature: layout
	mkdir -p $(RECORDS)
	$(SIM) column_read --corner ss --at temp=$(ACCESS_TEMPS) -j $(JOBS) --out $(RECORDS)/access_temperature > $(RECORDS)/access_temperature.log
	$(SIM) column_read --corner ss --at temp=$(ACCESS_TEMPS) --schematic -j $(JOBS) --out $(RECORDS)/access_temperature_schematic > $(RECORDS)/access_temperature_schematic.log

# ---- Datasheet plots ---------------------------------------------------------------
# SPEC is the spec folder of a whole sign-off run and LABEL names that run. The
# access, schematic and condition records above must exist.
SPEC  ?= build/signoff/bitline/spec
LABEL ?= sign-off run in $(SPEC)
plots:
	$(PYTHON) -m bitline.plots --out doc --label "$(LABEL)" \
	  --access $(RECORDS)/access_temperature/spec --access-schematic $(RECORDS)/access_temperature_schematic/spec \
	  --puf $(SPEC) --puf-schematic $(RECORDS)/schematic/spec \
	  --ber-model $(SPEC) --ber-reference $(REFERENCE) --ber-conditions $(RECORDS)/puf_corners/spec
	$(MAKE) -C layout png

