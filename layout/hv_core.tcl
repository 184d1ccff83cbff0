# ==============================================================================
# hv_core.tcl  Drawn rectifier core: pair, switches, comparators
# ==============================================================================

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir hv_cmp.tcl]

# ------------------------------------------------------------------------------
# Drawing helpers, coordinates in um
# ------------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Cut and both metals, metals grown by margin so every surround rule holds
set via_layers {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}

proc via {cut x0 y0 x1 y1 {margin 0.06}} {
    global via_layers
    foreach layer [dict get $via_layers $cut] {
        rect $layer [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
            [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    }
    rect $cut $x0 $y0 $x1 $y1
}

# Comparator pins may name their layer metal2, met2 or m2
proc metal_level {layer} {
    if {![regexp {^(?:metal|met|m)([1-5])$} $layer -> level]} {
        error "hv_cmp pin on unknown layer $layer"
    }
    return $level
}

set port_index 0

proc pin {name layer x0 y0 x1 y1} {
    global port_index
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make [incr port_index]
}

# Via on a 0.23 um source or drain strip, which is widened under the cut
proc strip_via {x y0 y1} {
    rect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.04}] [expr {$x + 0.13}] [expr {$y1 + 0.04}]
    rect via1   [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# Kit generator, which always draws centred on the origin of the edit cell
proc device {kind parameters} {
    box 0um 0um 0um 0um
    set values [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $parameters]
    sky130::sky130_fd_pr__${kind}_draw $values
}

# ------------------------------------------------------------------------------
# Switch: nfet_01v8 W = 34 um as 4 fingers of 8.5 um
# ------------------------------------------------------------------------------

# Strips at 0.48 um pitch, sources on the even strips. Gate contacts
# alternate top and bottom because L is under the kit's 0.26 um, so both
# contact rows are strapped and joined by a bar outside the guard ring.
proc hv_nsw_draw {} {
    global port_index
    set port_index 0
    load hv_nsw
    device nfet_01v8 {w 8.5 l 0.15 nf 4 viagr 100}

    # Drains up, sources and ring down, each on its own metal2 band
    for {set strip 0} {$strip <= 4} {incr strip} {
        set x [expr {-0.96 + 0.48 * $strip}]
        if {$strip % 2} {
            strip_via $x 0.5 4.05
        } else {
            strip_via $x -4.05 -0.5
        }
    }
    rect metal2 -1.1  0.4  1.1   4.15
    rect metal2 -1.1 -4.15 1.85 -0.4
    rect metal1  1.40 -4.15 1.66 -0.4
    rect via1    1.40 -4.05 1.66 -0.5

    # Gate straps
    rect metal1 -2.3  4.41  0.865  4.64
    rect metal1 -2.3 -4.64  0.385 -4.41
    rect metal1 -2.3 -4.64 -2.0    4.64

    pin D metal2 -1.1  0.4  1.1   4.15
    pin G metal1 -2.3 -4.64 -2.0  4.64
    pin S metal2 -1.1 -4.15 1.85 -0.4
    pin B metal1  1.40 -4.15 1.66 -0.4
    save hv_nsw
}

# ------------------------------------------------------------------------------
# Pair: 4 x W = 300 um per side, nf = 6 (50 um fingers), L = 0.17 um
# ------------------------------------------------------------------------------

# One row of eight units in the order A B B A A B B A, so both sides share
# the centroid at x = 0. A has its drain on VP and gate on VN (MP1), B the
# reverse (MP2). A mirrored row puts A at both ends, which is accepted
# because the pair's own mismatch only moves the drop.
set pair_pitch_x 6.6
set pair_order   {VP VN VN VP VP VN VN VP}

# Lines of VP and VN on metal3 in the lower half of the unit, equal widths
proc pair_line {net} {
    return [expr {$net eq "VP" ? {-24.6 -12.75} : {-12.35 -0.5}}]
}

# One unit as its own cell, placed eight times, because the generator
# draws at the origin only
proc hv_pair_unit_draw {} {
    load hv_pair_unit
    device pfet_01v8 {w 50 l 0.17 nf 6 viagr 100}

    # Sources on the even strips to the upper band, drains to the lower
    for {set strip 0} {$strip <= 6} {incr strip} {
        set x [expr {-1.44 + 0.48 * $strip}]
        if {$strip % 2} {
            strip_via $x -24.5 -0.6
        } else {
            strip_via $x 0.6 24.5
        }
    }
    rect metal2 -1.69  0.5 2.24 24.6
    rect metal2 -1.14 -24.6 1.14 -0.5

    # Well ring to VOUT, on the source band
    rect metal1 1.86 0.5 2.16 24.6
    rect via1   1.88 0.6 2.14 24.5

    # Source band up to the VOUT plate
    rect metal3 -1.69 0.5  2.24 24.6
    rect via2   -1.54 0.65 2.04 24.45
    rect via3   -1.44 0.7  1.94 24.4

    # Gate straps and the bar on the left
    rect metal1 -2.89  25.205 1.345  25.435
    rect metal1 -2.89 -25.435 0.865 -25.205
    rect metal1 -2.89 -25.435 -2.59  25.435
    save hv_pair_unit
}

# Drain and gate of a placed unit to their lines
proc pair_unit {cx drain gate} {
    getcell hv_pair_unit child 0 0 parent [um $cx] 0um
    lassign [pair_line $drain] low high
    rect via2 [expr {$cx - 1.04}] [expr {$low + 0.1}] [expr {$cx + 1.04}] [expr {$high - 0.1}]
    lassign [pair_line $gate] low high
    rect metal2 [expr {$cx - 2.96}] [expr {$low + 0.05}] [expr {$cx - 2.52}] [expr {$high - 0.05}]
    rect via1   [expr {$cx - 2.87}] [expr {$low + 0.1}]  [expr {$cx - 2.61}] [expr {$high - 0.1}]
    rect via2   [expr {$cx - 2.88}] [expr {$low + 0.12}] [expr {$cx - 2.60}] [expr {$high - 0.12}]
}

proc hv_pair_draw {} {
    global pair_pitch_x pair_order port_index vp_bar vn_bar
    set port_index 0
    hv_pair_unit_draw
    load hv_pair
    set first [expr {-3.5 * $pair_pitch_x}]
    set last  [expr {3.5 * $pair_pitch_x}]

    set cx $first
    foreach drain $pair_order {
        pair_unit $cx $drain [expr {$drain eq "VP" ? "VN" : "VP"}]
        set cx [expr {$cx + $pair_pitch_x}]
    }

    # Row lines: VP leaves on the left, VN on the right
    lassign [pair_line VP] low high
    rect metal3 [expr {$first - 3.84}] $low [expr {$last + 1.29}] $high
    lassign [pair_line VN] low high
    rect metal3 [expr {$first - 3.04}] $low [expr {$last + 3.84}] $high

    # End bars mirrored about the axis, so both bridge nodes leave alike
    set vp_bar [list [expr {$first - 4.69}] -24.6 [expr {$first - 3.69}] -0.5]
    set vn_bar [list [expr {$last + 3.69}]  -24.6 [expr {$last + 4.69}]  -0.5]
    rect metal3 {*}$vp_bar
    rect metal3 {*}$vn_bar

    # VOUT plate on metal4
    set plate [list [expr {$first - 3.04}] -26.2 [expr {$last + 2.44}] 26.2]
    rect metal4 {*}$plate

    pin VP   metal3 {*}$vp_bar
    pin VN   metal3 {*}$vn_bar
    pin VOUT metal4 {*}$plate
    save hv_pair
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

# The core is mirrored about x = 0. The comparators sit side by side,
# comparator 1 mirrored on the left, with their pins on metal3 along their
# lower edges next to the axis, and the pair fills the room between them.
# Each switch lies under its own comparator's SENSE, REF and GATE pins.
# Pins drop straight down on metal3, and every crossing runs on metal2 or
# metal4. Distances d are from the axis, and side is -1 on the left.
set cmp_origin_x 40.0

proc side_x {side d} {
    return [expr {$side * $d}]
}

proc side_rect {side layer d0 y0 d1 y1} {
    rect $layer [side_x $side $d0] $y0 [side_x $side $d1] $y1
}

proc side_via {side cut d0 y0 d1 y1} {
    set x0 [side_x $side $d0]
    set x1 [side_x $side $d1]
    via $cut [expr {min($x0, $x1)}] $y0 [expr {max($x0, $x1)}] $y1
}

proc side_pin {name side layer d0 y0 d1 y1} {
    set x0 [side_x $side $d0]
    set x1 [side_x $side $d1]
    pin $name $layer [expr {min($x0, $x1)}] $y0 [expr {max($x0, $x1)}] $y1
}

# Comparator pin as distance from the axis and height in the core
proc cmp_pin {port} {
    global hv_cmp_pins cmp_origin_x
    lassign [dict get $hv_cmp_pins $port] layer x y
    if {[metal_level $layer] != 3} {
        error "hv_cmp pin $port is on $layer, where the core expects metal3"
    }
    return [list [expr {$cmp_origin_x + $x}] $y]
}

# Straight metal3 drop from a pin down to a height
proc drop {side port bottom} {
    lassign [cmp_pin $port] d y
    side_rect $side metal3 [expr {$d - 0.2}] $bottom [expr {$d + 0.2}] $y
    return $d
}

proc landing {side cut d y} {
    side_via $side $cut [expr {$d - 0.2}] [expr {$y - 0.2}] [expr {$d + 0.2}] [expr {$y + 0.2}]
}

hv_cmp_draw
hv_nsw_draw
hv_pair_draw

# The pins' order along the edge fixes where the switch can sit
set previous 0
foreach port {VDDC VSS SENSE REF GATE DEC TM T4 T3 T2 T1 T0} {
    set d [lindex [cmp_pin $port] 0]
    if {$d < $previous + 1.5} {
        error "hv_cmp pins are no longer in port order at 1.5 um or more: $port"
    }
    set previous $d
}

lassign $hv_cmp_bbox cmp_x0 cmp_y0 cmp_x1 cmp_y1
if {[lindex $vn_bar 2] + 2.0 > $cmp_origin_x + $cmp_x0} {
    error "hv_cmp reaches x = [expr {$cmp_x0}] um, into the pair's room between the comparators"
}
set switch_d   [expr {[lindex [cmp_pin REF] 0] + 1.0}]
set top_y      [expr {min($cmp_y0, 0.0) - 2.0}]
set pair_y     27.0
set switch_y   [expr {$top_y - 9.0}]
set vss_strap  [list [expr {$switch_y - 14.0}] [expr {$switch_y - 7.0}]]
set tm_y       [expr {$switch_y - 16.5}]
set bottom_y   [expr {$switch_y - 19.0}]
set edge_d     [expr {[lindex [cmp_pin T0] 0] + 3.0}]

load hv_core
set port_index 0

# ---- Placement ---------------------------------------------------------------

getcell hv_pair child 0 0 parent 0um [um $pair_y]
getcell hv_nsw child 0 0 parent [um -$switch_d] [um $switch_y]
getcell hv_nsw h child 0 0 parent [um $switch_d] [um $switch_y]
getcell hv_cmp h child 0 0 parent [um -$cmp_origin_x] 0um
getcell hv_cmp child 0 0 parent [um $cmp_origin_x] 0um

# ---- Both halves ---------------------------------------------------------------

set c $switch_d
set y $switch_y
lassign $vss_strap strap_low strap_high
rect metal4 -$edge_d $strap_low $edge_d $strap_high

foreach side {-1 1} bar [list $vp_bar $vn_bar] {

    # Bridge node: the pair's bar down to the switch drain, on metal2 across
    lassign $bar x0 y0 x1 y1
    set inner [expr {min(abs($x0), abs($x1))}]
    set outer [expr {max(abs($x0), abs($x1))}]
    side_rect $side metal3 $inner [expr {$y + 0.5}] $outer [expr {$pair_y + $y0 + 0.5}]
    side_rect $side metal2 [expr {$inner + 0.4}] [expr {$y + 0.5}] [expr {$c - 1.0}] [expr {$y + 4.05}]
    side_via  $side via2   [expr {$inner + 0.1}] [expr {$y + 0.6}] [expr {$outer - 0.1}] [expr {$y + 3.95}]

    # SENSE lands on that route beside the switch, REF on the source band
    set d [drop $side SENSE [expr {$y + 2.25}]]
    landing $side via2 $d [expr {$y + 2.25}]
    set d [drop $side REF [expr {$y - 2.3}]]
    landing $side via2 $d [expr {$y - 2.3}]

    # Switch source down to the VSS strap, apart from the REF tap
    side_via  $side via2   [expr {$c - 0.1}] [expr {$y - 3.95}] [expr {$c + 0.9}] [expr {$y - 0.6}]
    side_rect $side metal3 [expr {$c - 0.2}] [expr {$strap_low + 0.5}] [expr {$c + 1.0}] [expr {$y - 0.6}]
    side_via  $side via3   [expr {$c - 0.1}] [expr {$strap_low + 0.6}] [expr {$c + 0.9}] [expr {$strap_high - 1.2}]

    # GATE over the switch to the top of its bar
    set gate_y [expr {$y + 7.5}]
    set d [drop $side GATE $gate_y]
    landing $side via2 $d $gate_y
    side_rect $side metal2 [expr {$d - 0.2}] [expr {$gate_y - 0.2}] [expr {$c + 2.35}] [expr {$gate_y + 0.2}]
    side_rect $side metal1 [expr {$c + 2.0}] [expr {$y + 4.5}] [expr {$c + 2.3}] [expr {$gate_y + 0.2}]
    landing $side via1 [expr {$c + 2.15}] $gate_y

    # Comparator supplies, VDDC joined across the axis on metal4
    set d [drop $side VSS [expr {$strap_high - 2.0}]]
    landing $side via3 $d [expr {$strap_high - 1.5}]
    set vddc_d [drop $side VDDC [expr {$top_y - 1.2}]]
    landing $side via3 $vddc_d [expr {$top_y - 0.8}]

    # Test mode to the shared line, trim inputs and decision to the edge
    set tm_d [drop $side TM [expr {$tm_y - 0.25}]]
    landing $side via2 $tm_d $tm_y
    foreach port {DEC T4 T3 T2 T1 T0} {
        drop $side $port $bottom_y
    }
}
rect metal4 [expr {-$vddc_d - 0.3}] [expr {$top_y - 1.1}] [expr {$vddc_d + 0.3}] [expr {$top_y - 0.5}]
rect metal2 [expr {-$tm_d - 0.25}] [expr {$tm_y - 0.25}] [expr {$tm_d + 0.25}] [expr {$tm_y + 0.25}]

# ---- Ports and probed nets -------------------------------------------------------

proc edge_pin {name side port} {
    global bottom_y
    set d [lindex [cmp_pin $port] 0]
    side_pin $name $side metal3 [expr {$d - 0.2}] $bottom_y [expr {$d + 0.2}] [expr {$bottom_y + 1.0}]
}

side_pin VP -1 metal2 38.0 [expr {$y + 0.5}] 42.0 [expr {$y + 4.05}]
side_pin VN  1 metal2 38.0 [expr {$y + 0.5}] 42.0 [expr {$y + 4.05}]
pin VOUT metal4 -5.0 [expr {$pair_y - 2.0}] 5.0 [expr {$pair_y + 2.0}]
pin VDDC metal4 -5.0 [expr {$top_y - 1.1}] 5.0 [expr {$top_y - 0.5}]
pin VSS  metal4 -5.0 $strap_low 5.0 $strap_high
foreach side {-1 1} number {1 2} {
    foreach bit {4 3 2 1 0} {
        edge_pin T${number}_$bit $side T$bit
    }
}
pin TM metal2 -5.0 [expr {$tm_y - 0.25}] 5.0 [expr {$tm_y + 0.25}]
edge_pin DEC1 -1 DEC
edge_pin DEC2  1 DEC

foreach side {-1 1} net {GN1 GN2} {
    set x [side_x $side [expr {$c + 1.2}]]
    box [um [expr {$x - 0.1}]] [um [expr {$y + 7.3}]] [um [expr {$x + 0.1}]] [um [expr {$y + 7.7}]]
    label $net c metal2
}

save hv_core
gds write hv_core.gds
quit -noprompt
