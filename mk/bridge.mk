# ==============================================================================
# bridge.mk  Bridge block benches, core harvest run and crossings
# ==============================================================================

BRIDGE_RUN   ?= $(BUILD)/bridge
CORNER       ?= tt
KIT_COMBINED := $(PDK_ROOT)/sky130A/libs.tech/combined

# Leaf netlists by name, because xschem.mk is read after this file
BRIDGE_LEAVES := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(wildcard xschem/*.sch))

# Corner table for hand runs: process section, temperature, vdd, ipscale, passives
CORNER_tt           := tt 27 0.9 1.0 nom
CORNER_ss_cold      := ss 0  0.6 0.9 high
CORNER_ff_hot       := ff 70 1.2 1.1 low

# Crossings of the supply, temperature and passive ranges. On the harvesting
# decks the supply corner is the transducer current, as in the sign-off.
CORNER_ss_cold_1v2  := ss 0  1.2 1.1 high
CORNER_ff_hot_0v6   := ff 70 0.6 0.9 low
CORNER_ss_cold_rlow := ss 0  0.6 0.9 low
CORNER_ff_hot_rhigh := ff 70 1.2 1.1 high
CROSSINGS := ss_cold ss_cold_1v2 ff_hot_0v6 ss_cold_rlow ff_hot_rhigh

# Mean VOUT of the core harvest run at each corner, where the block benches
# are repeated because the switches see VOUT, not the corner's vdd
VHARVEST_tt      := 0.92
VHARVEST_ss_cold := 0.81
VHARVEST_ff_hot  := 1.03

# Writes a copy of deck $(1) for corner $(2) into folder $(3). Relative includes
# become absolute, the passive corner follows the process section, and the
# corner's .param line goes last so that it wins.
define corner_deck
	@mkdir -p $(3)
	@set -- $(CORNER_$(2)); \
	passives=""; \
	if [ "$$5" != nom ]; then \
	    passives="\n.include $(KIT_COMBINED)/continuous/parameters_res_$$5.spice"; \
	    passives="$$passives\n.include $(KIT_COMBINED)/continuous/parameters_cap_$$5.spice"; \
	fi; \
	sed -e "s#^\(\.lib .*sky130.lib.spice\) tt\$$#\1 $$1$$passives#" \
	    -e "s#^\.temp 27\$$#.temp $$2#" \
	    -e "s#^\.include \(\.\./\)*#.include $(CURDIR)/#" \
	    -e "s#^\.end\$$#.param vdd=$$3 ipscale=$$4\n.end#" \
	    $(1) > $(3)/$(notdir $(1))
endef

.PHONY: bridge-blocks harvest-core startup-core crossings test-harvest-script

# ------------------------------------------------------------------------------
# Switch and pair
# ------------------------------------------------------------------------------

# Switch Ron and pair drop at corner $(1), gate and output at the corner's vdd.
# The logs are named, because the same folder holds the harvest-level ones.
define bridge_blocks
	$(call corner_deck,benches/blocks/bridge_ron.sp,$(1),$(BRIDGE_RUN)/blocks_$(1))
	$(call corner_deck,benches/blocks/bridge_pdrop.sp,$(1),$(BRIDGE_RUN)/blocks_$(1))
	cd $(BRIDGE_RUN)/blocks_$(1) && ngspice -b bridge_ron.sp > bridge_ron.log 2>&1
	cd $(BRIDGE_RUN)/blocks_$(1) && ngspice -b bridge_pdrop.sp > bridge_pdrop.log 2>&1
	@cd $(BRIDGE_RUN)/blocks_$(1) && grep -h "^[a-z_]* = " bridge_ron.log bridge_pdrop.log | sed "s/^/$(1) at vdd: /"
endef

# Switch Ron and pair drop at every corner, run once outside CI
bridge-blocks: bridge-blocks-tt bridge-blocks-ss_cold bridge-blocks-ff_hot
bridge-blocks-%: $(BRIDGE_LEAVES)
	$(call bridge_blocks,$*)
	@cd $(BRIDGE_RUN)/blocks_$* && for deck in bridge_ron bridge_pdrop; do \
	    sed "s/^\.end\$$/.param vgate=$(VHARVEST_$*) vout=$(VHARVEST_$*)\n.end/" $$deck.sp \
	        > $${deck}_harvest.sp && \
	    ngspice -b $${deck}_harvest.sp > $${deck}_harvest.log 2>&1 && \
	    grep -h "^[a-z_]* = " $${deck}_harvest.log | sed "s/^/$* at $(VHARVEST_$*) V: /"; \
	done

# ------------------------------------------------------------------------------
# Core and start-up by hand
# ------------------------------------------------------------------------------

# Load and start level of the core harvest run. A heavier load pulls VOUT
# to the bottom of the supply range (HARVEST_ILOAD=38e-6 HARVEST_VSTART=0.6
# gives about 0.6 V at ss_cold), and HARVEST_TAG keeps such runs apart.
HARVEST_ILOAD  ?= 20e-6
HARVEST_VSTART ?= 0.9
HARVEST_TAG    ?=

# Core harvesting at code 10000 at corner $(1)
define harvest_core
	$(call corner_deck,benches/blocks/harvest_core.sp,$(1),$(BRIDGE_RUN)/harvest_$(1)$(HARVEST_TAG))
	sed -i "s/^\.end\$$/.param iload=$(HARVEST_ILOAD) vstart=$(HARVEST_VSTART)\n.end/" \
	    $(BRIDGE_RUN)/harvest_$(1)$(HARVEST_TAG)/harvest_core.sp
	cd $(BRIDGE_RUN)/harvest_$(1)$(HARVEST_TAG) && ngspice -b harvest_core.sp > harvest_core.log 2>&1
	$(PYTHON) benches/measure_harvest.py $(BRIDGE_RUN)/harvest_$(1)$(HARVEST_TAG)/harvest_core.txt \
	    --iload $(HARVEST_ILOAD) --start 10 --end 14 --cout 1e-6 \
	    > $(BRIDGE_RUN)/harvest_$(1)$(HARVEST_TAG)/figures.txt
	@sed "s/^/$(1)$(HARVEST_TAG) harvest_core: /" $(BRIDGE_RUN)/harvest_$(1)$(HARVEST_TAG)/figures.txt
endef

# Development harvest run on the core at one corner (CORNER=tt)
harvest-core: $(BRIDGE_LEAVES)
	$(call harvest_core,$(CORNER))

# Start-up deck by hand at one corner (CORNER=tt)
startup-core: $(BRIDGE_LEAVES) $(BUILD)/hv_core_schematic.spice $(BUILD)/hv_trimseq.vvp
	$(call corner_deck,benches/startup.sp,$(CORNER),$(BRIDGE_RUN)/startup_$(CORNER))
	cd $(BRIDGE_RUN)/startup_$(CORNER) && \
	    sed -i "s#\$$ROOT#$(CURDIR)#" startup.sp && ngspice -b startup.sp > startup.log 2>&1
	@grep -h "^[a-z0-9_]* = \|rror" $(BRIDGE_RUN)/startup_$(CORNER)/startup.log

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# Each block's shortest bench at every crossing, run once outside CI:
# comparator turn-off and offset, switch Ron and pair drop at the corner's
# vdd, and the core harvesting at code 10000. make -j 3 crossings runs three
# corners at once.
crossings: $(CROSSINGS:%=crossing-%)
crossing-%: $(BRIDGE_LEAVES)
	$(call bridge_blocks,$*)
	RUN_DIR=$(abspath $(BRIDGE_RUN)) bash benches/blocks/run_cmp.sh turnoff $*
	RUN_DIR=$(abspath $(BRIDGE_RUN)) bash benches/blocks/run_cmp.sh offset $*
	$(call harvest_core,$*)

# Measurement script tests alone
test-harvest-script:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_measure_harvest.py
