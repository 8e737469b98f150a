# Buffer layout

# Transistors: generator, total w, l, fingers, units, and the nets of source, gate, drain and body
# A unit holds fingers/units fingers of w/fingers each, with shared diffusion.
array set device {
    MUP    {pfet 2    4   1  1 VIN         PB        G           VIN}
    M15    {pfet 3    0.5 2  2 VIN         G         M15_DRAIN   VIN}
    M16    {pfet 0.42 2   1  1 VIN         G         BOOST_LIMIT VIN}
    MLIMIT {pfet 10   1   1  1 BOOST_LIMIT PB        BOOST       VIN}
    ML1    {pfet 1    4   1  1 VIN         PB        LOW_BIAS    VIN}
    MX     {pfet 1    0.5 1  1 M15_DRAIN   GND       G           M15_DRAIN}
    M12    {pfet 20   0.7 2  1 G           E         X           G}
    ML5    {pfet 30   0.5 3  1 LOW_SOURCE  E         LOW_GATE    LOW_SOURCE}
    M13    {nfet 1    1   1  1 GND         X         X           GND}
    M14    {nfet 8    1   8  8 GND         X         G           GND}
    MCX    {nfet 8    4   1  1 GND         X         GND         GND}
    ML2    {nfet 1.5  4   1  1 LOW_STACK   LOW_BIAS  LOW_BIAS    GND}
    ML3    {nfet 1.5  4   1  1 GND         LOW_STACK LOW_STACK   GND}
    ML4    {nfet 200  0.5 20 2 LOW_SOURCE  LOW_BIAS  VIN         GND}
    MLS    {nfet 1    8   1  1 GND         NB        LOW_SOURCE  GND}
    ML8    {nfet 0.5  1   1  1 GND         LOW_GATE  LOW_GATE    GND}
    ML9    {nfet 30   0.5 3  3 GND         LOW_GATE  G           GND}
}

# MIM capacitor above the rows: side, and the nets of the top and bottom plates
set mim {CLS 17.5 LOW_SOURCE GND}

# Dummies: the device whose finger they copy, every terminal on its body
array set dummy {
    DUMMY_M14    M14
    DUMMY_ML9    ML9
    DUMMY_MUP    MUP
    DUMMY_MLIMIT MLIMIT
}

# Rows from the bottom, units from left to right
# A braced pair is interdigitated, the device of fewer units after the first
# half of the other's. MLS stands first in its row, so that NB stays short from
# the outermost trunk. MX sits in its own well just left of the VIN well, whose
# order is reversed so that M15 is near it and M15_DRAIN stays short.
set rows {
    sink   {DUMMY_M14 {M13 M14} DUMMY_M14 MCX ML2 ML3}
    low    {MLS DUMMY_ML9 {ML8 ML9} DUMMY_ML9 ML4}
    pullup {M12 ML5 MX DUMMY_MLIMIT MLIMIT {M15 M16} MUP DUMMY_MUP ML1}
}

# Tracks from the bottom of each channel, and trunks on metal 4 from the inside out
# E, G and PB never run beside one another or beside the inner nets. PB sets
# the amplifier's tail too, and 7.6 fF from E to PB cost the loop 2 degrees at
# ss_cold and 5 mA. Every channel carries a GND track under G as a shield.
# PB runs between VIN and BOOST, and NB lowest, under VIN. M15_DRAIN stays in
# the PMOS channel, so it needs no trunk.
set track_order {NB E VIN PB BOOST LOW_GATE LOW_STACK X LOW_BIAS BOOST_LIMIT M15_DRAIN LOW_SOURCE GND G}
set trunk_order {G GND X LOW_BIAS LOW_SOURCE LOW_GATE VIN E BOOST PB NB}
set port_nets {VIN GND E G PB NB BOOST}

# Wire widths in um, G wide because it drives the pass gate
array set track_width {G 1.5}
array set trunk_width {G 2.0}
set default_track_width 0.5
set default_trunk_width 0.6

# Spacing in um
set unit_gap 1.0
set well_gap 8.9
set track_gap 0.7
set trunk_gap 0.6
set ring_clearance 2.2
set channel_clearance 1.2

# Convert numbers to microns
proc um {args} {
    lmap value $args {format %.3fum $value}
}

# Place a kit device with its origin at x y
proc place {name generator x y args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$generator {*}$args]
    getcell $cell child 0 0 parent {*}[um $x $y]
    identify $name
}

# Return a unit's generator, finger width, l, fingers, nets and body
proc unit_size {name} {
    if {[info exists ::dummy($name)]} {
        lassign $::device($::dummy($name)) type w l fingers units source gate drain body
        set finger_w [expr {double($w) / $fingers}]
        return [list $type $finger_w $l 1 $body $body $body $body]
    }
    lassign $::device($name) type w l fingers units source gate drain body
    return [list $type [expr {double($w) / $fingers}] $l [expr {$fingers / $units}] \
                 $source $gate $drain $body]
}

# Return the width of a unit from one outer diffusion edge to the other
proc span {name} {
    lassign [unit_size $name] type finger_w l count
    expr {$count * ($l + 0.29) + 0.29}
}

# Expand a row's entries into its units
proc expand {entries} {
    set units {}
    foreach entry $entries {
        if {[llength $entry] == 1} {
            set count [expr {[info exists ::dummy($entry)] ? 1 : [lindex $::device($entry) 4]}]
            lappend units {*}[lrepeat $count $entry]
            continue
        }
        lassign [lsort -command {apply {{a b} {
            expr {[lindex $::device($a) 4] - [lindex $::device($b) 4]}
        }}} $entry] few many
        set many_count [lindex $::device($many) 4]
        set half [expr {$many_count / 2}]
        lappend units {*}[lrepeat $half $many] \
                      {*}[lrepeat [lindex $::device($few) 4] $few] \
                      {*}[lrepeat [expr {$many_count - $half}] $many]
    }
    return $units
}

# Draw a kit via centred on x y, optionally larger than one cut
proc via {kind x y {size 0}} {
    set half [expr {max($size / 2.0, [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind])}]
    box values {*}[um [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    sky130::${kind}_draw
}

# Paint a rectangle
proc rect {layer x1 y1 x2 y2} {
    box values {*}[um $x1 $y1 $x2 $y2]
    paint $layer
}

# Return the wire width of a net's track or trunk
proc track_width {net} {
    expr {[info exists ::track_width($net)] ? $::track_width($net) : $::default_track_width}
}
proc trunk_width {net} {
    expr {[info exists ::trunk_width($net)] ? $::trunk_width($net) : $::default_trunk_width}
}

# Drop a point on metal 2 to its net's track, and record how far the track must run
proc drop {row net x y} {
    set track_y $::track($row,$net)
    box values {*}[um [expr {$x - 0.15}] [expr {min($y, $track_y)}] [expr {$x + 0.15}] [expr {max($y, $track_y)}]]
    paint metal2
    via via2 $x $track_y
    reach $row $net $x
}
proc reach {row net x} {
    if {[info exists ::span($row,$net)]} {
        lassign $::span($row,$net) low high
        set ::span($row,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set ::span($row,$net) [list $x $x]
    }
}

# Return the box around some units with the ring clearance: x1 y1 x2 y2
proc enclosure {names} {
    set box {}
    foreach name $names {
        lassign $::placed($name) unit x y
        lassign [unit_size $unit] type finger_w
        set half_x [expr {[span $unit] / 2.0 + $::ring_clearance}]
        set half_y [expr {$finger_w / 2.0 + 0.405 + $::ring_clearance}]
        set edges [list [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]]
        if {$box eq ""} {
            set box $edges
        } else {
            set box [list [expr {min([lindex $box 0], [lindex $edges 0])}] \
                          [expr {min([lindex $box 1], [lindex $edges 1])}] \
                          [expr {max([lindex $box 2], [lindex $edges 2])}] \
                          [expr {max([lindex $box 3], [lindex $edges 3])}]]
        }
    }
    return $box
}

# Draw a kit guard ring through x1 y1 x2 y2 with metal 1 on its bottom and top sides
proc ring {type x1 y1 x2 y2} {
    set taps [dict create \
        nfet {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub} \
        pfet {plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell guard_sub_surround 0.33}]
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    box values {*}[um $x $y $x $y]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
        [dict merge $sky130::ruleset [dict get $taps $type] {viagb 100 viagt 100}]
}

# Label a net on a pad of metal
proc label_net {name layer x y} {
    rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    label $name c $layer
}

snap internal
load buffer
box values 0 0 0 0

# Set the trunks left of the rows, from the inside out
set x 0.0
foreach net [lreverse $trunk_order] {
    set x [expr {$x + $trunk_gap + [trunk_width $net] / 2.0}]
    set trunk($net) $x
    set x [expr {$x + [trunk_width $net] / 2.0}]
}
set row_start [expr {$x + 1.5 + $ring_clearance}]

# Place the units of each row along x, a well gap wherever the body changes
foreach {row entries} $rows {
    set edge $row_start
    set previous_body ""
    foreach unit [expand $entries] {
        lassign [unit_size $unit] type finger_w l count source gate drain body
        set gap [expr {$previous_body eq "" ? 0 : $unit_gap}]
        if {$previous_body ne "" && $body ne $previous_body} {
            set gap [expr {$gap + $well_gap}]
        }
        set x [expr {$edge + $gap + [span $unit] / 2.0}]
        set edge [expr {$x + [span $unit] / 2.0}]
        set previous_body $body
        set name ${unit}_[incr count_of($unit)]
        lappend members($row) $name
        set position($name) [list $unit $x]
        foreach net [list $source $gate $drain] {
            if {![info exists row_nets($row)] || $net ni $row_nets($row)} {lappend row_nets($row) $net}
        }
    }
}
puts "buffer: [array size position] units in [llength [array names members]] rows"

# Return the tallest finger of a row
proc tallest {row} {
    set height 0
    foreach name $::members($row) {
        set height [expr {max($height, [lindex [unit_size [lindex $::position($name) 0]] 1])}]
    }
    return $height
}

# Stack channels and rows from the bottom
# The first NMOS row and the PMOS row stand above a ring's side, the second NMOS row inside the ring.
set y 1.5
set previous_type ""
foreach {row entries} $rows {
    set type [lindex [unit_size [lindex $position([lindex $members($row) 0]) 0]] 0]

    # Give the row's nets, GND and each PMOS well's tap a track
    set nets [concat $row_nets($row) GND]
    if {$type eq "pfet"} {
        lappend nets {*}[lmap name $members($row) {lindex [unit_size [lindex $position($name) 0]] 7}]
    }
    set nets [lmap net $track_order {expr {$net in $nets ? $net : [continue]}}]
    foreach net $nets {
        set y [expr {$y + [track_width $net] / 2.0}]
        set track($row,$net) $y
        set y [expr {$y + [track_width $net] / 2.0 + $track_gap}]
    }

    # Set the row above its channel
    set half [expr {[tallest $row] / 2.0 + 0.405}]
    set opens_ring [expr {$type eq "pfet" || $previous_type ne "nfet"}]
    set row_y($row) [expr {$y + $channel_clearance + ($opens_ring ? $ring_clearance : 0) + $half}]
    set y [expr {$row_y($row) + $half + $channel_clearance + $ring_clearance}]
    set previous_type $type
}
set rows_top $y

# Place every unit and bring its terminals to its row's channel
# Each unit's gates meet on a metal 1 bar along the lower contacts, which ends
# left of the unit, so that no gate via sits between two drain or source drops.
foreach {row entries} $rows {
    foreach name $members($row) {
        lassign $position($name) unit x
        set y $row_y($row)
        set placed($name) [list $unit $x $y]
        lassign [unit_size $unit] type finger_w l count source gate drain
        place $name ${type}_g5v0d10v5 $x $y w $finger_w l $l nf $count guard 0

        # Drop the sources and drains, which alternate along the unit
        set pitch [expr {$l + 0.29}]
        for {set k 0} {$k <= $count} {incr k} {
            set contact_x [expr {$x + ($k - $count / 2.0) * $pitch}]
            via via1 $contact_x $y
            drop $row [expr {$k % 2 ? $drain : $source}] $contact_x $y
        }

        # Join the gates and drop them left of the unit
        set gate_y [expr {$y - $finger_w / 2.0 - ($type eq "pfet" ? 0.32 : 0.275)}]
        set gate_x [expr {$x - $count / 2.0 * $pitch - 0.645}]
        set last_gate [expr {$x + ($count - 1) / 2.0 * $pitch}]
        rect metal1 $gate_x [expr {$gate_y - 0.115}] $last_gate [expr {$gate_y + 0.115}]
        via via1 $gate_x $gate_y
        drop $row $gate $gate_x $gate_y
    }
}

# Ring the NMOS rows with p taps on GND
set nmos_units {}
foreach {row entries} $rows {
    foreach name $members($row) {
        if {[lindex [unit_size [lindex $placed($name) 0]] 0] eq "nfet"} {lappend nmos_units $name}
    }
}
set nmos_ring [enclosure $nmos_units]
ring nfet {*}$nmos_ring
lassign $nmos_ring x1 y1
via via1 [expr {$x1 + 1.0}] $y1
drop [lindex $rows 0] GND [expr {$x1 + 1.0}] $y1

# Ring each PMOS well with n taps on its body
foreach {row entries} $rows {
    set group {}
    set previous_body ""
    foreach name [concat $members($row) END] {
        set body [expr {$name eq "END" ? "" : [lindex [unit_size [lindex $placed($name) 0]] 7]}]
        if {$name ne "END" && [lindex [unit_size [lindex $placed($name) 0]] 0] ne "pfet"} break
        if {$body ne $previous_body && $group ne ""} {
            set well [enclosure $group]
            ring pfet {*}$well
            lassign $well x1 y1
            via via1 [expr {$x1 + 1.0}] $y1
            drop $row $previous_body [expr {$x1 + 1.0}] $y1
            set group {}
        }
        lappend group $name
        set previous_body $body
    }
}
puts "buffer: units placed and wired to their channels"

# Place CLS above the rows and join its plates to their trunks
# The top plate's bar runs above the capacitor and the bottom plate's bar
# below it, so the GND trunk ends under the LOW_SOURCE bar that crosses it.
# The generator puts the top plate's metal 4 0.73 um left of the centre and
# the bottom plate's 0.67 um right of the plate, at its lower edge.
lassign $mim name side top_net bottom_net
set cap_x [expr {$row_start + $side / 2.0}]
set bottom_bar [expr {$rows_top + 1.0}]
set cap_y [expr {$bottom_bar + 1.5 + $side / 2.0}]
set top_bar [expr {$cap_y + $side / 2.0 + 1.5}]
place $name cap_mim_m3_1 $cap_x $cap_y w $side l $side
foreach {net x from level} [list \
        $top_net [expr {$cap_x - 0.73}] $cap_y $top_bar \
        $bottom_net [expr {$cap_x + $side / 2.0 + 0.67}] [expr {$cap_y - $side / 2.0}] $bottom_bar] {
    rect metal4 [expr {$x - 0.26}] [expr {min($from, $level) - 0.3}] [expr {$x + 0.26}] [expr {max($from, $level) + 0.3}]
    rect metal4 [expr {$trunk($net) - 0.3}] [expr {$level - 0.3}] [expr {$x + 0.26}] [expr {$level + 0.3}]
    lappend trunk_ends($net) $level
}

# Run each GND shield under the whole of its G track
foreach {row entries} $rows {
    lassign $span($row,G) low high
    reach $row GND $low
    reach $row GND $high
}

# Count in which channels each net runs
foreach key [array names track] {
    lassign [split $key ,] row net
    lappend channels_of($net) $row
}

# Run the tracks on metal 3 and tie them to the trunks
foreach key [lsort [array names span]] {
    lassign [split $key ,] row net
    lassign $span($key) low high
    set track_y $track($row,$net)
    set needs_trunk [expr {[llength [lsort -unique $channels_of($net)]] > 1 || $net in $port_nets}]
    if {$needs_trunk} {
        if {![info exists trunk($net)]} {error "no trunk for $net"}
        set low [expr {min($low, $trunk($net))}]
        set high [expr {max($high, $trunk($net))}]
        via via3 $trunk($net) $track_y [expr {min([track_width $net], [trunk_width $net]) - 0.1}]
        lappend trunk_ends($net) $track_y
    }
    set half [expr {[track_width $net] / 2.0}]
    rect metal3 [expr {$low - $half}] [expr {$track_y - $half}] [expr {$high + $half}] [expr {$track_y + $half}]
}

# Draw the trunks down to the cell's lower edge, where the ports are labelled
foreach net $port_nets {lappend trunk_ends($net) 0.0 1.0}
foreach net [array names trunk_ends] {
    set low [tcl::mathfunc::min {*}$trunk_ends($net)]
    set high [tcl::mathfunc::max {*}$trunk_ends($net)]
    set half [expr {[trunk_width $net] / 2.0}]
    rect metal4 [expr {$trunk($net) - $half}] [expr {$low - 0.3}] [expr {$trunk($net) + $half}] [expr {$high + 0.3}]
}
foreach net $port_nets {
    label_net $net metal4 $trunk($net) 0.5
    port make
}

# Label the inner nets for probes
foreach net {X BOOST_LIMIT M15_DRAIN LOW_BIAS LOW_STACK LOW_SOURCE LOW_GATE} {
    set row [lindex $channels_of($net) 0]
    label_net $net metal3 [lindex $span($row,$net) 1] $track($row,$net)
}

# Write the GDS
select top cell
puts "buffer: cell is [join [lmap value [box size] {format %.2f [expr {$value * 0.005}]}] { by }] um"
gds write build/layout/buffer.gds
puts "buffer: wrote build/layout/buffer.gds"
quit -noprompt
