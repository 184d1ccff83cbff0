# ==============================================================================
# pins.tcl  Trim sequencer pin plan, shared by the flow and the macro
# ==============================================================================

# Block coordinates in um. Left-edge pins face the channel to the core on
# metal3, bottom-edge pins face the macro's lower edge on metal2, and both
# sit on the platform's routing tracks (metal3 0.34 + 0.68 k, metal2
# 0.23 + 0.46 k), so the macro's straight wires land on them exactly.

# The file may be sourced inside a procedure, so the plan lives in a namespace.
namespace eval seq_pins {
    variable seq_left_pins   {t2[0] t2[1] t2[2] t2[3] t2[4] dec2 tm dec1 t1[4] t1[3] t1[2] t1[1] t1[0]}
    variable seq_left_top    22.10
    variable seq_left_pitch  1.36

    # Inputs at three tracks, outputs at four, so each output has room for its
    # buffer below the block
    variable seq_inputs      {trim rst_n clk strap1[4] strap1[3] strap1[2] strap1[1] strap1[0]
                           strap2[4] strap2[3] strap2[2] strap2[1] strap2[0]}
    variable seq_inputs_x0   20.47
    variable seq_inputs_pitch 1.38
    variable seq_outputs     {code1[4] code1[3] code1[2] code1[1] code1[0]
                           code2[4] code2[3] code2[2] code2[1] code2[0] done}
    variable seq_outputs_x0  38.87
    variable seq_outputs_pitch 1.84
}

# Pin list: name, layer, x, y of the pin's centre line
proc ::seq_pin_plan {} {
    namespace upvar ::seq_pins \
        seq_left_pins seq_left_pins seq_left_top seq_left_top seq_left_pitch seq_left_pitch \
        seq_inputs seq_inputs seq_inputs_x0 seq_inputs_x0 seq_inputs_pitch seq_inputs_pitch \
        seq_outputs seq_outputs seq_outputs_x0 seq_outputs_x0 seq_outputs_pitch seq_outputs_pitch
    set plan {}
    set y $seq_left_top
    foreach name $seq_left_pins {
        lappend plan [list $name met3 0.0 $y]
        set y [format %.2f [expr {$y - $seq_left_pitch}]]
    }
    set x $seq_inputs_x0
    foreach name $seq_inputs {
        lappend plan [list $name met2 $x 0.0]
        set x [format %.2f [expr {$x + $seq_inputs_pitch}]]
    }
    set x $seq_outputs_x0
    foreach name $seq_outputs {
        lappend plan [list $name met2 $x 0.0]
        set x [format %.2f [expr {$x + $seq_outputs_pitch}]]
    }
    return $plan
}
