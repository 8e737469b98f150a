# Error amplifier layout

# Transistor units: generator, w, l and the nets of source, gate and drain
# DP and DN are dummies with every terminal on the rail.
array set unit {
    DP   {pfet 10   1  VIN        VIN        VIN}
    M1   {pfet 10   1  TAIL       VREF       FOLD_E}
    M2   {pfet 10   1  TAIL       FB         FOLD_D}
    M7   {pfet 12   8  VIN        MIRROR     MIRROR}
    M8   {pfet 12   8  VIN        MIRROR     E}
    MS4  {pfet 8    2  VIN        BOOST_TAIL BOOST_TAIL}
    MS5  {pfet 8    2  VIN        BOOST_TAIL TAIL}
    MT   {pfet 1    5  VIN        PB         TAIL}
    MB1  {pfet 1    4  VIN        PB         CASCODE}
    MK1  {pfet 16   1  VIN        CLAMP_HIGH CLAMP_HIGH}
    MK2  {pfet 16   1  CLAMP_HIGH CLAMP      CLAMP}
    MK4  {pfet 1    4  E          CLAMP      GND}
    DN   {nfet 6    16 GND        GND        GND}
    M3   {nfet 6    16 GND        NB         FOLD_E}
    M4   {nfet 6    16 GND        NB         FOLD_D}
    MS1  {nfet 12   4  GND        BOOST      FOLD_E}
    MS2  {nfet 12   4  GND        BOOST      FOLD_D}
    MS3  {nfet 12   4  GND        BOOST      BOOST_TAIL}
    MD   {nfet 2    4  GND        BOOST      BOOST}
    M5   {nfet 3    1  FOLD_E     CASCODE    E}
    M6   {nfet 3    1  FOLD_D     CASCODE    MIRROR}
    MB2  {nfet 0.42 20 GND        CASCODE    CASCODE}
    MK3  {nfet 1    8  GND        NB         CLAMP}
}

# Routing channels: top track, then the nets from top to bottom
# E runs last, beside GND, and neither E nor MIRROR runs beside CASCODE, whose
# 50 nA diode leaves it at high impedance. 6 fF from E and 13 fF from MIRROR
# into CASCODE cost the loop about 12 degrees at tt and 20 mA through M5 and M6.
set track_pitch 1.2
array set channel {
    fold  {4.6   NB FOLD_E FOLD_D GND}
    boost {27.32 BOOST FOLD_E FOLD_D MIRROR BOOST_TAIL CASCODE CLAMP NB GND E}
    pmos  {60.34 VIN TAIL VREF FB PB FOLD_E FOLD_D MIRROR BOOST_TAIL CASCODE CLAMP_HIGH CLAMP GND E}
}

# Rows: centre height, channel, then the units from left to right
# A number is extra space in um. MK2 and MK4 sit in wells of their own.
set row_start 24.0
set unit_gap 1.0
set rows {
    fold  {11.66  fold  DN M3 M4 M4 M3 DN}
    boost {34.68  boost MS3 MS1 MS2 MS2 MS1 MS1 MS2 MS2 MS1 MS3 MD M5 M6 M6 M5 MB2 MK3}
    pmos  {70.445 pmos  DP M1 M2 M2 M1 M1 M2 M2 M1 DP M7 M8 M8 M7 MS4 MS5 MT MT MB1 MK1
                        8.9 MK2 8.9 MK4}
}

# Vertical trunks on metal 4, left of the rings, and E beside its cascode
array set trunk {
    FOLD_E 19.4  VOUT 18.2  GND 17.0  BOOST 15.8  FOLD_D 14.6  BOOST_TAIL 13.4
    MIRROR 12.2  VIN 11.0  CLAMP 9.8  NB 8.6  CASCODE 7.4  PB 6.2  FB 5.0  VREF 3.8
    E 84.0
}
set port_nets {VREF FB PB VIN NB GND BOOST VOUT}

# MIM arrays: centre height, unit side, columns, rows, the nets of the top and
# bottom plates, and the side of the top plates' bar
# Cc's five units sit in two arrays that share the VOUT bar between them.
set cap_x 70.0
set mim {
    CC_LOW  {101.06  29.89 3 1 VOUT  FOLD_E above}
    CC_HIGH {135.08  29.89 2 1 VOUT  FOLD_E below}
    CB      {185.435 28.48 3 2 BOOST GND    above}
}

# CE and CD: origin and unit side
set ce {130.0 101.06 12}
set cd {146.0 101.06 12}

# Guard-ring clearance to the devices, from the ring's contact centre
set ring_clearance 2.2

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

# Return a terminal of a placed unit: s, d or g (lower gate contact)
# The offsets are those of the kit's single-finger generators.
proc pin {name terminal} {
    lassign $::placed($name) type w l x y
    set gate [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}]
    switch $terminal {
        s {list [expr {$x - $l / 2.0 - 0.145}] $y}
        d {list [expr {$x + $l / 2.0 + 0.145}] $y}
        g {list $x [expr {$y - $gate}]}
    }
}

# Draw a kit via centred on x y
proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    box values {*}[um [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    sky130::${kind}_draw
}

# Draw a wire through a list of points
proc route {layer args} {
    set width [dict get {metal2 0.3 metal3 0.5 metal4 0.6} $layer]
    wire segment $layer ${width}um {*}[um {*}$args]
}

# Paint a rectangle
proc rect {layer x1 y1 x2 y2} {
    box values {*}[um $x1 $y1 $x2 $y2]
    paint $layer
}

# Return the height of a net's track in a channel
proc track {name net} {
    set nets [lassign $::channel($name) top]
    set index [lsearch -exact $nets $net]
    if {$index < 0} {error "no track for $net in channel $name"}
    expr {$top - $index * $::track_pitch}
}

# Drop a point on metal 2 to its net's track, and widen the track to reach it
proc drop {name net x y} {
    set track_y [track $name $net]
    route metal2 $x $y $x $track_y
    via via2 $x $track_y
    reach $name $net $x
}

# Record how far a track must run
proc reach {name net x} {
    set key $name,$net
    if {[info exists ::span($key)]} {
        lassign $::span($key) low high
        set ::span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set ::span($key) [list $x $x]
    }
}

# Return the box around some units with the ring clearance: x1 y1 x2 y2
proc enclosure {names} {
    set box {}
    foreach name $names {
        lassign $::placed($name) type w l x y
        set half_x [expr {$l / 2.0 + 0.29 + $::ring_clearance}]
        set half_y [expr {$w / 2.0 + 0.405 + $::ring_clearance}]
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
        nmos {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub} \
        pmos {plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell guard_sub_surround 0.33}]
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
load error_amp
box values 0 0 0 0

# Place the rows and drop every terminal to the channel below
foreach {row spec} $rows {
    set units [lassign $spec row_y channel_name]
    set x $row_start
    set previous_l ""
    foreach entry $units {
        if {[string is double -strict $entry]} {
            set x [expr {$x + $entry}]
            continue
        }
        lassign $unit($entry) type w l source gate drain
        if {$previous_l eq ""} {
            set x [expr {$x + $l / 2.0 + 0.29}]
        } else {
            set x [expr {$x + ($previous_l + $l) / 2.0 + 0.58 + $unit_gap}]
        }
        set previous_l $l
        set name ${entry}_[incr count($entry)]
        set placed($name) [list $type $w $l $x $row_y]
        lappend members($row) $name
        place $name ${type}_g5v0d10v5 $x $row_y w $w l $l nf 1 guard 0
        foreach terminal {s g d} net [list $source $gate $drain] {
            lassign [pin $name $terminal] pin_x pin_y
            via via1 $pin_x $pin_y
            drop $channel_name $net $pin_x $pin_y
        }
    }
}

# Ring the NMOS rows with p taps on GND
set nmos_ring [enclosure [concat $members(fold) $members(boost)]]
ring nmos {*}$nmos_ring
lassign $nmos_ring x1 y1
via via1 [expr {$x1 + 1.0}] $y1
drop fold GND [expr {$x1 + 1.0}] $y1

# Ring the PMOS row with n taps on VIN, and MK2 and MK4 in wells on their sources
set vin_units [lsearch -all -inline -not -regexp $members(pmos) {^MK[24]_}]
foreach {names net} [list $vin_units VIN MK2_1 CLAMP_HIGH MK4_1 E] {
    set well [enclosure $names]
    ring pmos {*}$well
    lassign $well x1 y1
    via via1 [expr {$x1 + 1.0}] $y1
    drop pmos $net [expr {$x1 + 1.0}] $y1
}

# Place the MIM arrays above the rows, CE and CD beside the lower Cc array
foreach {name spec} $mim {
    lassign $spec y side nx ny
    place $name cap_mim_m3_1 $cap_x $y w $side l $side nx $nx ny $ny
}
lassign $ce ce_x ce_y ce_side
place CE cap_mim_m3_1 $ce_x $ce_y w $ce_side l $ce_side
lassign $cd cd_x cd_y cd_side
place CD cap_mim_m3_1 $cd_x $cd_y w $cd_side l $cd_side

# Join each array's plates on metal 4 bars that run left to their trunks
# In an array the top plates of a column meet on a stub 0.73 um left of the
# column centre, and the bottom plates on a strip 0.67 um right of the plates.
# With two rows or more both reach 0.8 um past the outer plates at either end,
# and each bar sits 1.265 um further out. A single row has no such stubs, so
# the stubs drawn here start 0.5 um inside the outer plates.
# A net's second bar at another height would cross the trunks of the nets
# between, so it joins the net's first bar on the right instead.
set bar_offset 1.265
foreach {name spec} $mim {
    lassign $spec y side nx ny top_net bottom_net top_side
    set pitch_x [expr {$side + 3.06}]
    set reach_y [expr {($ny - 1) / 2.0 * ($side + 1.6) + $side / 2.0 + 0.8}]
    set bar_y [expr {$reach_y + $bar_offset}]
    set stub_y [expr {$reach_y - 1.3}]
    set top_sign [expr {$top_side eq "above" ? 1 : -1}]
    foreach net [list $top_net $bottom_net] sign [list $top_sign [expr {-$top_sign}]] \
            offset [list -0.73 [expr {$side / 2.0 + 0.67}]] {
        set level [expr {$y + $sign * $bar_y}]

        # Draw the stubs from the plates to the bar
        set left ""
        for {set column 0} {$column < $nx} {incr column} {
            set x [expr {$cap_x + ($column - ($nx - 1) / 2.0) * $pitch_x + $offset}]
            rect metal4 [expr {$x - 0.26}] [expr {min($level, $y + $sign * $stub_y)}] \
                        [expr {$x + 0.26}] [expr {max($level, $y + $sign * $stub_y)}]
            if {$left eq ""} {set left [expr {$x - 0.26}]}
            set right [expr {$x + 0.26}]
        }

        # Run the bar to the trunk, or join it to the net's first bar
        if {[info exists bar($net)] && [lindex $bar($net) 0] != $level} {
            lassign $bar($net) first_level first_right
            set link [expr {max($right, $first_right)}]
            rect metal4 $left [expr {$level - 0.3}] $link [expr {$level + 0.3}]
            rect metal4 [expr {$first_right - 0.52}] [expr {$first_level - 0.3}] $link [expr {$first_level + 0.3}]
            rect metal4 [expr {$link - 0.52}] [expr {min($level, $first_level) - 0.3}] \
                        $link [expr {max($level, $first_level) + 0.3}]
        } else {
            rect metal4 [expr {$trunk($net) - 0.3}] [expr {$level - 0.3}] $right [expr {$level + 0.3}]
            lappend trunk_ends($net) $level
            if {![info exists bar($net)]} {set bar($net) [list $level $right]}
        }
    }
}

# Drop the plates of CE and CD on metal 4 to their tracks
foreach {net x y} [list E [expr {$ce_x - 0.73}] $ce_y \
                        GND [expr {$ce_x + $ce_side / 2.0 + 0.67}] [expr {$ce_y - $ce_side / 2.0}] \
                        CASCODE [expr {$cd_x - 0.73}] $cd_y \
                        GND [expr {$cd_x + $cd_side / 2.0 + 0.67}] [expr {$cd_y - $cd_side / 2.0}]] {
    set track_y [track pmos $net]
    route metal4 $x $y $x $track_y
    via via3 $x $track_y
    reach pmos $net $x
}

# Run the tracks on metal 3 and tie them to the trunks
foreach key [lsort [array names span]] {
    lassign [split $key ,] name net
    lassign $span($key) low high
    set track_y [track $name $net]
    if {[info exists trunk($net)]} {
        set low [expr {min($low, $trunk($net))}]
        set high [expr {max($high, $trunk($net))}]
        via via3 $trunk($net) $track_y
        lappend trunk_ends($net) $track_y
    }
    route metal3 $low $track_y $high $track_y
}

# Draw the trunks, the ports down to the cell's lower edge
foreach net [array names trunk] {
    if {$net in $port_nets} {lappend trunk_ends($net) 0.0}
    set low [tcl::mathfunc::min {*}$trunk_ends($net)]
    set high [tcl::mathfunc::max {*}$trunk_ends($net)]
    route metal4 $trunk($net) $low $trunk($net) $high
}

# Label the ports, and the inner nets for probes
foreach net $port_nets {
    label_net $net metal4 $trunk($net) 0.5
    port make
}
label_net E metal4 $trunk(E) [track boost E]
port make
foreach net {TAIL FOLD_E FOLD_D MIRROR CASCODE BOOST_TAIL CLAMP CLAMP_HIGH} {
    set name [expr {$net in {TAIL CLAMP_HIGH} ? "pmos" : "boost"}]
    label_net $net metal3 [lindex $span($name,$net) 1] [track $name $net]
}

# Write the GDS
select top cell
gds write build/layout/error_amp.gds
quit -noprompt
