# ==============================================================================
# bridge.mk  Bridge block benches, core harvest run and script tests
# ==============================================================================

BRIDGE_RUN ?= $(BUILD)/bridge
CORNER     ?= tt

# Corner table for hand runs: process section, temperature, vdd, ipscale
CORNER_tt      := tt 27 0.9 1.0
CORNER_ss_cold := ss 0  0.6 0.9
CORNER_ff_hot  := ff 70 1.2 1.1

# Mean VOUT of the core harvest run at each corner, where the block benches
# are repeated because the switches see VOUT, not the corner's vdd
VHARVEST_tt      := 0.92
VHARVEST_ss_cold := 0.81
VHARVEST_ff_hot  := 1.03

# Writes a copy of deck $(1) for corner $(2) into folder $(3). Relative includes
# become absolute, and the corner's .param line goes last so that it wins.
# The passives stay at the plain process section's nominal res and cap.
define corner_deck
	@mkdir -p $(3)
	@set -- $(CORNER_$(2)); \
	sed -e "s#^\(\.lib .*sky130.lib.spice\) tt\$$#\1 $$1#" \
	    -e "s#^\.temp 27\$$#.temp $$2#" \
	    -e "s#^\.include \(\.\./\)*#.include $(CURDIR)/#" \
	    -e "s#^\.end\$$#.param vdd=$$3 ipscale=$$4\n.end#" \
	    $(1) > $(3)/$(notdir $(1))
endef

.PHONY: bridge-blocks harvest-core startup-core test-harvest-script

# Switch Ron and pair drop at every corner, run once outside CI
bridge-blocks: bridge-blocks-tt bridge-blocks-ss_cold bridge-blocks-ff_hot
bridge-blocks-%: $(BUILD)/xschem/hv_nsw.spice $(BUILD)/xschem/hv_pair.spice
	$(call corner_deck,benches/blocks/bridge_ron.sp,$*,$(BRIDGE_RUN)/blocks_$*)
	$(call corner_deck,benches/blocks/bridge_pdrop.sp,$*,$(BRIDGE_RUN)/blocks_$*)
	cd $(BRIDGE_RUN)/blocks_$* && ngspice -b bridge_ron.sp > bridge_ron.log 2>&1
	cd $(BRIDGE_RUN)/blocks_$* && ngspice -b bridge_pdrop.sp > bridge_pdrop.log 2>&1
	@grep -h "^[a-z_]* = " $(BRIDGE_RUN)/blocks_$*/bridge_*.log | sed "s/^/$* at vdd: /"
	@cd $(BRIDGE_RUN)/blocks_$* && for deck in bridge_ron bridge_pdrop; do \
	    sed "s/^\.end\$$/.param vgate=$(VHARVEST_$*) vout=$(VHARVEST_$*)\n.end/" $$deck.sp \
	        > $${deck}_harvest.sp && \
	    ngspice -b $${deck}_harvest.sp > $${deck}_harvest.log 2>&1 && \
	    grep -h "^[a-z_]* = " $${deck}_harvest.log | sed "s/^/$* at $(VHARVEST_$*) V: /"; \
	done

# Development harvest run on the core at one corner (CORNER=tt)
harvest-core: $(NETLISTS)
	$(call corner_deck,benches/blocks/harvest_core.sp,$(CORNER),$(BRIDGE_RUN)/harvest_$(CORNER))
	cd $(BRIDGE_RUN)/harvest_$(CORNER) && ngspice -b harvest_core.sp > harvest_core.log 2>&1
	$(PYTHON) benches/measure_harvest.py $(BRIDGE_RUN)/harvest_$(CORNER)/harvest_core.txt \
	    --iload 20e-6 --start 10 --end 14 --cout 1e-6 > $(BRIDGE_RUN)/harvest_$(CORNER)/figures.txt
	@cat $(BRIDGE_RUN)/harvest_$(CORNER)/figures.txt

# Start-up deck by hand at one corner (CORNER=tt)
startup-core: $(NETLISTS)
	$(call corner_deck,benches/startup.sp,$(CORNER),$(BRIDGE_RUN)/startup_$(CORNER))
	cd $(BRIDGE_RUN)/startup_$(CORNER) && ngspice -b startup.sp > startup.log 2>&1
	@grep -h "^[a-z0-9_]* = \|error" $(BRIDGE_RUN)/startup_$(CORNER)/startup.log

# Measurement script tests alone
test-harvest-script:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_measure_harvest.py
