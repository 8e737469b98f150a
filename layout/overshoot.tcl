# Overshoot network layout

# Passive sizes in um
set cb_size 32
set cf_size 22
set rb_segments 40
set rb_segment_length 50
set rb_x 53.2

# Transistors: generator, w, l and the centre of the channel
array set device {
    M17  {nfet 3   4 78.00 5.50}
    M20  {nfet 0.5 4 84.08 5.50}
    M18  {nfet 1   8 92.16 5.50}
    MP19 {pfet 1   4 83.04 14.025}
    MP18 {pfet 1   4 89.12 14.025}
}

# Guard rings: centre, then width and height between contact centres
array set guard {
    nmos {86.08 5.5    24.74 6.48}
    pmos {86.08 14.025 13.26 4.57}
}

# Rows of the routing channel under the cell
set sense_gate_y -2.0
set filter_y -3.2
set gnd_y -4.4
set nb_y -5.6

# Convert numbers to microns
proc um {args} {
    lmap value $args {format %.3fum $value}
}

# Place a kit device with its origin at x y
# gencell_makecell skips the generator's parameter check, which would clip CB to 30 um.
proc place {name generator x y args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$generator {*}$args]
    getcell $cell child 0 0 parent {*}[um $x $y]
    identify $name
}

# Return a terminal of a transistor: s, d, g (lower gate contact) or t (upper)
# The offsets are those of the kit's single-finger generators.
proc pin {name terminal} {
    lassign $::device($name) type w l x y
    set gate [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}]
    switch $terminal {
        s {list [expr {$x - $l / 2.0 - 0.145}] $y}
        d {list [expr {$x + $l / 2.0 + 0.145}] $y}
        g {list $x [expr {$y - $gate}]}
        t {list $x [expr {$y + $gate}]}
    }
}

# Return the height of a guard ring's bottom or top side
proc side {ring which} {
    lassign $::guard($ring) x y width height
    expr {$which eq "bottom" ? $y - $height / 2.0 : $y + $height / 2.0}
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

# Draw a kit guard ring with metal 1 on its bottom and top sides
proc ring {name} {
    set taps [dict create \
        nmos {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub} \
        pmos {plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell guard_sub_surround 0.33}]
    lassign $::guard($name) x y width height
    box values {*}[um $x $y $x $y]
    sky130::guard_ring $width $height \
        [dict merge $sky130::ruleset [dict get $taps $name] {viagb 100 viagt 100}]
}

# Label a net on a pad of metal
proc label_net {name layer x y} {
    rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    label $name c $layer
}

snap internal
load overshoot
box values 0 0 0 0

# Place CF and CB above it, left edges at x = 0
set cf_x [expr {$cf_size / 2.0 + 0.93}]
set cf_y [expr {$cf_size / 2.0 + 1.2}]
set cb_x [expr {$cb_size / 2.0 + 0.93}]
set cb_y [expr {$cf_y + $cf_size / 2.0 + 1.8 + $cb_size / 2.0}]
place CF cap_mim_m3_1 $cf_x $cf_y w $cf_size l $cf_size
place CB cap_mim_m3_1 $cb_x $cb_y w $cb_size l $cb_size

# Place RB as one snake in its own ring, ends at the bottom
set rb_y [expr {$rb_segment_length / 2.0 + 2.0}]
place RB res_high_po_0p35 $rb_x $rb_y w 0.35 l $rb_segment_length nx $rb_segments snake 1 \
    guard 1 viagb 100

# Place the transistors, gates contacted on both sides
foreach name [array names device] {
    lassign $device($name) type w l x y
    place $name ${type}_g5v0d10v5 $x $y w $w l $l nf 1 guard 0
}
ring nmos
ring pmos

# Bring every source, drain and used gate up to metal 2
foreach name {M17 M20 M18 MP19 MP18} {
    foreach terminal {s d} {via via1 {*}[pin $name $terminal]}
}
foreach {name terminal} {M17 g M20 g M20 t M18 g MP18 g} {
    via via1 {*}[pin $name $terminal]
}

# Join the mirror gates on metal 1 and make MP18 a diode
lassign [pin MP19 g] x1 y
lassign [pin MP18 g] x2
rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
lassign [pin MP18 d] x y
route metal2 $x $y $x [lindex [pin MP18 g] 1] {*}[pin MP18 g]

# Route LOCAL_MIRROR from M18 to the mirror
lassign [pin M18 d] x y
route metal2 $x $y $x [lindex [pin MP18 g] 1] {*}[pin MP18 g]

# Route FILTER from M20, a diode, up to MP19 between the rings
set spine_y [expr {([side nmos top] + [side pmos bottom]) / 2.0}]
lassign [pin M20 d] x y
route metal2 {*}[pin M20 t] $x [lindex [pin M20 t] 1] $x $y
route metal2 $x $y $x $spine_y [lindex [pin MP19 d] 0] $spine_y {*}[pin MP19 d]

# Tie VOUT: M17's drain to the n ring, the PMOS sources to its top side
lassign [pin M17 d] x y
route metal2 $x $y $x [side pmos bottom]
via via1 $x [side pmos bottom]
foreach name {MP19 MP18} {
    lassign [pin $name s] x y
    route metal2 $x $y $x [side pmos top]
    via via1 $x [side pmos top]
}

# Tie the NMOS sources to the p ring and the ground row
foreach name {M17 M20 M18} {
    lassign [pin $name s] x y
    route metal2 $x $y $x $gnd_y
    via via1 $x [side nmos bottom]
    via via2 $x $gnd_y
}

# Drop the gates of M17, M20 and M18 to their rows
foreach {name row} [list M17 $sense_gate_y M20 $filter_y M18 $nb_y] {
    lassign [pin $name g] x y
    route metal2 $x $y $x $row
    if {$name ne "M18"} {via via2 $x $row}
}

# Drop the resistor ends and its ring
# The snake's end contacts are the outer segments, 0.83 um apart, 2.16 um long.
set rb_end_x [expr {($rb_segments - 1) / 2.0 * 0.83}]
set rb_end_y [expr {$rb_y - $rb_segment_length / 2.0 + 1.08}]
foreach {x row} [list [expr {$rb_x - $rb_end_x}] $sense_gate_y [expr {$rb_x + $rb_end_x}] $filter_y] {
    box values {*}[um [expr {$x - 0.085}] [expr {$rb_end_y - 0.5}] [expr {$x + 0.085}] [expr {$rb_end_y + 0.5}]]
    sky130::mcon_draw
    via via1 $x $rb_end_y
    route metal2 $x $rb_end_y $x $row
    via via2 $x $row
}
set rb_ring_y [expr {$rb_y - $rb_segment_length / 2.0 - 0.565}]
via via1 $rb_x $rb_ring_y
route metal2 $rb_x $rb_ring_y $rb_x $gnd_y
via via2 $rb_x $gnd_y

# Drop the capacitor plates on metal 4: CB bottom, CF top and CF bottom
# Each bottom plate reaches metal 4 on a strip 0.67 um right of the plate.
set cb_strip [expr {$cb_x + $cb_size / 2.0 + 0.67}]
set cf_strip [expr {$cf_x + $cf_size / 2.0 + 0.67}]
set cf_top [expr {$cf_x - $cf_size / 4.0}]
foreach {x y row} [list $cb_strip [expr {$cb_y - $cb_size / 2.0}] $sense_gate_y \
                        $cf_top [expr {$cf_y - $cf_size / 2.0 + 0.5}] $filter_y \
                        $cf_strip [expr {$cf_y - $cf_size / 2.0}] $gnd_y] {
    route metal4 $x $y $x $row
    via via3 $x $row
}

# Run the channel rows on metal 3
route metal3 $cb_strip $sense_gate_y [lindex [pin M17 g] 0] $sense_gate_y
route metal3 $cf_top $filter_y [lindex [pin M20 g] 0] $filter_y
route metal3 $cf_strip $gnd_y [lindex [pin M18 s] 0] $gnd_y

# Label the ports and the probed gate away from vias
set label_x [expr {$rb_x + 8.0}]
lassign [pin MP18 s] vout_x vout_y
set vout_y [expr {($vout_y + [side pmos top]) / 2.0}]
foreach {name layer x y} [list GND metal3 $label_x $gnd_y \
                               G metal4 $cb_x $cb_y \
                               VOUT metal2 $vout_x $vout_y \
                               NB metal2 [lindex [pin M18 g] 0] $nb_y] {
    label_net $name $layer $x $y
    port make
}
label_net SENSE_GATE metal3 $label_x $sense_gate_y

# Write the GDS
select top cell
gds write build/layout/overshoot.gds
quit -noprompt
