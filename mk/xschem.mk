# ==============================================================================
# xschem.mk  Leaf schematics to SPICE netlists
# ==============================================================================

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

netlists: $(NETLISTS)

# xschem wants a user folder even where HOME is empty
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) \
	    -o $(BUILD)/xschem -N $*.spice $<
	@test -s $@
