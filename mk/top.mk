# ==============================================================================
# top.mk  Drawn macro hosvane: its bench and two recorded runs
# ==============================================================================

TOP_CONFIG ?= signoff/hosvane_top.toml
TOP_RUN    ?= $(BUILD)/top

# The drawn macro's GDS, made by macro.mk and named in [library] of
# $(TOP_CONFIG): the bench runs on its extraction. With TOP_MACRO_GDS set
# empty (make top TOP_MACRO_GDS=) it runs on the schematic (--schematic).
TOP_MACRO_GDS ?= $(BUILD)/macro/hosvane.gds

TOP_NEEDS := $(BUILD)/hosvane_schematic.spice $(TOP_MACRO_GDS)
TOP_VIEW  := $(if $(TOP_MACRO_GDS),,--schematic)

.PHONY: top top-startup top-straps

# bench_run (benches.mk) reads CONFIG; private keeps it from the prerequisites
top top-startup top-straps: private CONFIG = $(TOP_CONFIG)

# Trim search at 27 C and 0.9 V, then harvest at CORNER: top_function's bench
top: $(TOP_NEEDS)
	$(call bench_run,top,$(TOP_RUN)/top_$(CORNER),--corner $(CORNER) $(TOP_VIEW))

# Recorded runs outside CI, no row uses them. Start-up from VOUT = 0 with TRIM
# open, at tt; the trim inputs against two strap patterns, at ss_cold.
top-startup: $(TOP_NEEDS)
	$(call bench_run,top_startup,$(TOP_RUN)/startup_tt,--corner tt $(TOP_VIEW))

top-straps: $(TOP_NEEDS)
	$(call bench_run,top_straps,$(TOP_RUN)/straps_ss_cold,--corner ss_cold $(TOP_VIEW))
