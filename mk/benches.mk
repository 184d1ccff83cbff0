# ==============================================================================
# benches.mk  Sign-off benches at one corner through signoff sim
# ==============================================================================

SIGNOFF        ?= signoff
CONFIG         ?= signoff/hosvane.toml
CORNER         ?= tt
JOBS           ?= 3
BENCH_RUN      ?= $(BUILD)/benches
OFFSET_SAMPLES ?= 30

# Drawn core, its schematic file, leaf netlists and the sequencer, by name,
# because layout.mk, xschem.mk and rtl.mk are read after this file
BENCH_NEEDS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(wildcard xschem/*.sch)) \
               $(BUILD)/hv_trimseq.vvp $(BUILD)/layout/hv_core.gds $(BUILD)/hv_core_schematic.spice

.PHONY: harvest offset startup offset-mc

# Runs bench $(1) into folder $(2) with the options $(3), keeping what it
# prints in $(2).txt. signoff sim empties the folder first.
define bench_run
	@mkdir -p $(dir $(2))
	$(SIGNOFF) sim $(CONFIG) $(1) $(3) -j $(JOBS) --out $(2) > $(2).txt 2>&1; \
	    status=$$?; cat $(2).txt; exit $$status
endef

harvest: $(BENCH_NEEDS)
	$(call bench_run,harvest,$(BENCH_RUN)/harvest_$(CORNER),--corner $(CORNER))

offset: $(BENCH_NEEDS)
	$(call bench_run,offset,$(BENCH_RUN)/offset_$(CORNER),--corner $(CORNER))

startup: $(BENCH_NEEDS)
	$(call bench_run,startup,$(BENCH_RUN)/startup_$(CORNER),--corner $(CORNER))

# Offset at tt over more fixed-seed samples than the sign-off's 10, too long for CI
offset-mc: $(BENCH_NEEDS)
	$(call bench_run,offset,$(BENCH_RUN)/offset_mc_tt,--corner tt --samples $(OFFSET_SAMPLES))

# Figures of two sign-off runs of the same samples side by side, after a
# change to a bench's method: make compare-runs OLD=folder NEW=folder
OLD ?=
NEW ?= $(BUILD)/signoff/hosvane
.PHONY: compare-runs
compare-runs:
	@test -n "$(OLD)" || { echo "compare-runs: OLD names the earlier run's folder"; exit 2; }
	$(PYTHON) benches/compare_runs.py $(OLD) $(NEW)
