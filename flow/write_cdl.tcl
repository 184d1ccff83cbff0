# ==============================================================================
# write_cdl.tcl  Powered netlist of the routed sequencer, for LVS
# ==============================================================================

# Fill and tap cells carry no devices, and are kept so that the netlist
# holds every instance of the layout.
read_db $::env(FLOW_ODB)
write_cdl -include_fillers -masters $::env(KIT_SPICE) $::env(CDL_OUT)
