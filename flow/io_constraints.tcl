# ==============================================================================
# io_constraints.tcl  Trim sequencer pins placed from the shared plan
# ==============================================================================

source [file join [file dirname [info script]] pins.tcl]

foreach pin [seq_pin_plan] {
    lassign $pin name layer x y
    place_pin -pin_name $name -layer $layer -location [list $x $y] -force_to_die_boundary
}
