# Threshold core layout

cellname rename (UNNAMED) threshold_core

# Floorplan: the long resistors in one row on the left, a lane of metal4
# trunks, then the other blocks stacked in rows from the pnp array upwards
set base_y 40.0
set lane_x 181.0
set stack_x 209.0
set pitch 0.8

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc ongrid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return "[format %.3f [ongrid $value]]um"
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc square {x y side} {
    set half [expr {$side / 2.0}]
    set x [ongrid $x]
    set y [ongrid $y]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
}

# Stretch both metals of via1 along y, so that vias fit side by side on the
# 0.44 um strip pitch of the shortest gates
proc via1 {x y} {
    set x [ongrid $x]
    set y [ongrid $y]
    square $x $y 0.26
    paint via1
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} { square $x $y 0.28; sky130::via2_draw }
proc via3 {x y} { square $x $y 0.32; sky130::via3_draw }

# Contact a guard ring or tap from li up to metal2
proc tap {x y} {
    square $x $y 0.17
    sky130::mcon_draw vert
    via1 $x $y
}

# Place a generated device and return its bounds in um. The generator's cells
# reach 0.265 um beyond the centre line of their guard ring, and the ring's
# lower left corner lands on x y.
proc device {name type x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set bounds [lmap value [box values] {magic::i2u $value}]
    select clear
    return $bounds
}

# ---------------------------------------------------------------------------
# Rows and channels
# ---------------------------------------------------------------------------

# A row has a channel of tracks below it (NAME.s: sources, drains, rings and
# bottom ends of resistors) and one above it (NAME.g: gates and top ends).
# Track 0 lies next to the row.
proc row {name x y} {
    global cursor row_name row_y row_top
    set cursor $x
    set row_name $name
    set row_y($name) $y
    set row_top($name) $y
}

# Go on placing at the end of an earlier row
proc resume {name} {
    global cursor row_name row_end
    set row_name $name
    set cursor $row_end($name)
}

proc leave_row {} {
    global cursor row_name row_end
    set row_end($row_name) $cursor
}

proc grow_row {top} {
    global row_name row_top
    if {$top > $row_top($row_name)} { set row_top($row_name) $top }
}

# Stack a row above the last one with room for its lower tracks
proc next_row {name x tracks} {
    global ceiling size pitch
    set size($name.s) $tracks
    row $name $x [expr {$ceiling + 2.0 + ($tracks - 1) * $pitch}]
}

# Close a row with room for its upper tracks
proc close_row {name tracks} {
    global ceiling row_top size pitch
    set size($name.g) $tracks
    leave_row
    set ceiling [expr {$row_top($name) + 1.4 + ($tracks - 1) * $pitch}]
}

proc track_y {channel index} {
    global row_y row_top pitch
    lassign [split $channel .] name side
    if {$side eq "s"} {
        return [expr {$row_y($name) - 1.2 - $index * $pitch}]
    }
    return [expr {$row_top($name) + 1.2 + $index * $pitch}]
}

proc pin {channel net x y} {
    global pins
    lappend pins($channel,$net) [list $x $y]
}

# Middle of a net's pins in a channel
proc pin_x {channel net} {
    global pins
    set xs [lmap point $pins($channel,$net) {lindex $point 0}]
    return [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
}

# MOS device at the row's cursor, with one net for each diffusion strip (or
# "-" for an inner node of a series stack) and one for each gate. Gates are
# contacted on top only, so that the strips take their vias at the bottom.
# The generator centres the device's bounds, which puts the diffusion below
# the centre by half the top contact's reach. A gap of 0 shares the guard
# ring with the next device. A dummy, with every strip and gate on the ring's
# net, is tied to its ring in li and takes no wires.
proc mos {name type w l strips gates ring {gap {}}} {
    global cursor row_name row_y
    set nf [llength $gates]
    lassign [device $name $type $cursor $row_y($row_name) w $w l $l nf $nf botc 0] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set contact [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    set dy [expr {($y0 + $y1) / 2.0 - ($contact + 0.035) / 2.0}]
    set step [expr {$l + 0.29}]
    set dummy [expr {[lsort -unique [concat $strips $gates]] eq [list $ring]}]

    set j 0
    foreach net $strips {
        set x [expr {$cx + ($j - $nf / 2.0) * $step}]
        set y [expr {$dy - $w / 2.0 + 0.18}]
        if {$dummy} {
            rect li [expr {$x - 0.085}] [expr {$y0 + 0.265}] [expr {$x + 0.085}] $y
        } elseif {$net ne "-"} {
            pin $row_name.s $net $x $y
        }
        incr j
    }
    set k 0
    foreach net $gates {
        set x [expr {$cx + ($k - ($nf - 1) / 2.0) * $step}]
        set y [expr {$dy + $w / 2.0 + $contact}]
        if {$dummy} {
            rect li [expr {$x - 0.17}] $y [expr {$x + 0.17}] [expr {$y1 - 0.265}]
        } else {
            pin $row_name.g $net $x $y
        }
        incr k
    }

    if {!$dummy} {
        tap [expr {$x0 + 0.265}] [expr {$y0 + 0.265}]
        pin $row_name.s $ring [expr {$x0 + 0.265}] [expr {$y0 + 0.265}]
    }
    grow_row [expr {$y1 - 0.265}]

    # Keep wells of neighbours 1.27 um apart
    if {$gap eq {}} { set gap [expr {[string match *pfet* $type] ? 2.0 : 1.5}] }
    set cursor [expr {$x1 - 0.265 + $gap}]
}

# Square MIM capacitor at the row's cursor. It keeps 1.34 um from the metal3
# tracks above and below, as the bottom plate must from unrelated metal3.
proc capacitor {name side} {
    global cursor row_name row_y
    set bounds [device $name sky130_fd_pr__cap_mim_m3_1 $cursor [expr {$row_y($row_name) + 1.0}] \
        w $side l $side wmax $side lmax $side]
    grow_row [expr {[lindex $bounds 3] + 1.0}]
    set cursor [expr {[lindex $bounds 2] + 1.5}]
    return $bounds
}

# Minimum n+ junction from each node to the substrate. The junctions stand on
# a line two slots in from the channel's outer edge, and the tracks keep
# inside it. Each takes the free column nearest its node's pins: midway
# between two pins at least 1.2 um apart, and 1.85 um from other junctions.
proc junctions {prefix channel nets} {
    global pins size
    set xs {}
    foreach key [array names pins $channel,*] {
        lappend xs {*}[lmap point $pins($key) {lindex $point 0}]
    }
    set xs [lsort -real $xs]
    set free {}
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        if {$right - $left >= 1.2} { lappend free [expr {($left + $right) / 2.0}] }
    }

    set line [expr {$size($channel) - 2}]
    set size($channel) [expr {$line - 1}]
    set y [track_y $channel $line]
    foreach net $nets {
        set ends [lmap point $pins($channel,$net) {lindex $point 0}]
        set centre [expr {([tcl::mathfunc::min {*}$ends] + [tcl::mathfunc::max {*}$ends]) / 2.0}]
        set x [lindex [lsort -real -index 1 [lmap x $free {list $x [expr {abs($x - $centre)}]}]] 0 0]
        if {$x eq {}} { error "no free column for the junction of $net" }
        set free [lmap other $free {expr {abs($other - $x) < 1.85 ? [continue] : $other}}]
        device $prefix$net sky130_fd_pr__diode_pw2nd_05v5 [expr {$x - 0.65}] [expr {$y - 0.65}]
        pin $channel $net $x $y
    }
}

# Single-finger units in a row of shared guard rings, one letter of the
# pattern for each unit. Each letter maps to the unit's strips and gate.
proc units {prefix type w l ring pattern nets} {
    set index 0
    foreach letter $pattern {
        lassign [dict get $nets $letter] strips gate
        mos ${prefix}_$index $type $w $l $strips [list $gate] $ring 0
        incr index
    }
    global cursor
    set cursor [expr {$cursor + ([string match *pfet* $type] ? 2.0 : 1.5)}]
}

# Poly resistor stripes at the row's cursor, given the top and bottom net of
# each stripe. Its ring is tied to ground at the bottom, and also at the top
# where dummies end there. A gap of 0 shares the ring with the next one.
proc resistor {name type w l ends {top_tap 0} {gap 1.5}} {
    global cursor row_name row_y
    set nx [llength $ends]
    lassign [device $name $type $cursor $row_y($row_name) l $l nx $nx] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set head [expr {$l / 2.0 + 1.0}]

    set i 0
    foreach pair $ends {
        lassign $pair top bottom
        set x [expr {$cx + ($i - ($nx - 1) / 2.0) * ($w + 0.48)}]
        pin $row_name.g $top $x [expr {$cy + $head}]
        pin $row_name.s $bottom $x [expr {$cy - $head}]
        incr i
    }

    tap [expr {$x0 + 0.265}] [expr {$y0 + 0.265}]
    pin $row_name.s vss [expr {$x0 + 0.265}] [expr {$y0 + 0.265}]
    if {$top_tap} {
        tap [expr {$x0 + 0.265}] [expr {$y1 - 0.265}]
        pin $row_name.g vss [expr {$x0 + 0.265}] [expr {$y1 - 0.265}]
    }
    grow_row [expr {$y1 - 0.265}]
    set cursor [expr {$x1 - 0.265 + $gap}]
}

# Split a series string into its segments, each as {top bottom}. Links between
# segments alternate between the top and bottom ends, so an even number of
# segments starts and ends at the bottom.
proc chain {first prefix count last} {
    set nodes [list $first]
    for {set k 1} {$k < $count} {incr k} { lappend nodes $prefix$k }
    lappend nodes $last
    set ends {}
    for {set k 1} {$k <= $count} {incr k} {
        set from [lindex $nodes [expr {$k - 1}]]
        set to [lindex $nodes $k]
        lappend ends [expr {$k % 2 ? [list $to $from] : [list $from $to]}]
    }
    return $ends
}

# Deal the next segments of each string onto the positions that carry its
# letter, taking them from the dictionary held in the named variable
proc deal {pattern variable} {
    upvar $variable strings
    set ends {}
    foreach letter $pattern {
        set segments [dict get $strings $letter]
        lappend ends [lindex $segments 0]
        dict set strings $letter [lrange $segments 1 end]
    }
    return $ends
}

# Pattern mirrored about its centre, with a dummy at each end
proc mirrored {half} {
    return [concat Z $half [lreverse $half] Z]
}

# ---------------------------------------------------------------------------
# Wiring helpers
# ---------------------------------------------------------------------------

# Metal2 stubs run from every pin to its net's metal3 track in the channel
# beside its row, and metal4 trunks join the tracks of a net across channels.

proc track {channel net index} {
    global tracks size
    if {[info exists size($channel)] && $index >= $size($channel)} {
        error "track $index of $net is outside $channel"
    }
    set tracks($channel,$net) $index
}

# Give nets the next tracks of a channel, in order from the row outwards
proc tracks {channel nets} {
    global used
    if {![info exists used($channel)]} { set used($channel) 0 }
    foreach net $nets {
        track $channel $net $used($channel)
        incr used($channel)
    }
}

# Put the links of a resistor row on the free tracks, sharing a track where
# they do not overlap
proc link_tracks {channel} {
    global pins tracks used
    if {![info exists used($channel)]} { set used($channel) 0 }
    set first $used($channel)
    set spans {}
    foreach key [array names pins $channel,*] {
        if {[info exists tracks($key)]} continue
        set xs [lmap point $pins($key) {lindex $point 0}]
        lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [lindex [split $key ,] 1]]
    }
    set ends {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span left right net
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] > $left - 0.8} { incr index }
        if {$index == [llength $ends]} { lappend ends $right } else { lset ends $index $right }
        track $channel $net [expr {$first + $index}]
    }
}

# Metal4 trunk at x through the net's tracks in the given channels, and on to
# the heights in reach
proc trunk {net x channels {reach {}}} {
    global trunks tracks
    set ys $reach
    foreach channel $channels {
        if {![info exists tracks($channel,$net)]} { error "no track for $net in $channel" }
        lappend trunks($channel,$net) $x
        set y [track_y $channel $tracks($channel,$net)]
        via3 $x $y
        lappend ys $y
    }
    rect m4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# Join a net to its trunk in the lane through the given channels
proc lane {net channels} {
    global lane_nets lane_channels
    if {![info exists lane_channels($net)]} {
        lappend lane_nets $net
        set lane_channels($net) {}
    }
    lappend lane_channels($net) {*}$channels
}

# Trunks of nets that stay inside a block, right of its rows
proc local_trunks {rows nets} {
    global row_end
    set x [expr {[tcl::mathfunc::max {*}[lmap name $rows {set row_end($name)}]] + 1.0}]
    foreach {net channels} $nets {
        trunk $net $x $channels
        set x [expr {$x + 1.0}]
    }
}

# Reach a capacitor's top plate and the metal4 strip on its bottom plate from
# the tracks below its row
proc capacitor_trunks {bounds side channel top bottom} {
    lassign $bounds x y
    trunk $top [expr {$x + min(10.0, $side / 2.0)}] [list $channel] [expr {$y + 2.0}]
    trunk $bottom [expr {$x + $side + 1.6}] [list $channel] [expr {$y + 2.0}]
}

# Draw each track in metal3 with a metal2 stub up or down to every pin
proc draw_tracks {} {
    global pins trunks tracks extent
    foreach key [array names pins] {
        if {![info exists tracks($key)]} { error "$key has pins but no track" }
    }
    foreach key [lsort [array names tracks]] {
        lassign [split $key ,] channel net
        set y [track_y $channel $tracks($key)]
        set xs {}
        if {[info exists pins($key)]} {
            foreach point $pins($key) {
                lassign $point x pin_y
                if {[string match *.g $channel]} {
                    square $x $pin_y 0.26
                    sky130::via1_draw
                } else {
                    via1 $x $pin_y
                }
                rect m2 [expr {$x - 0.13}] [expr {min($y, $pin_y) - 0.13}] \
                    [expr {$x + 0.13}] [expr {max($y, $pin_y) + 0.13}]
                via2 $x $y
                lappend xs $x
            }
        }
        if {[info exists trunks($key)]} { lappend xs {*}$trunks($key) }
        if {$xs eq {}} { error "the track of $net in $channel connects nothing" }

        # Keep even a track with one pin above the minimum area of metal3
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.25, $left + 0.8)}]
        rect m3 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
        set extent($key) [list $left $y]
    }
}

# Label a port on metal3 at the left end of its track
proc label_port {net index channel} {
    global extent
    lassign $extent($channel,$net) x y
    square [expr {$x + 0.2}] $y 0.3
    label $net FreeSans 0.3 0 0 0 c m3
    port make $index
}

# ---------------------------------------------------------------------------
# Device types
# ---------------------------------------------------------------------------

set pfet sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet_svt sky130_fd_pr__pfet_01v8
set nfet_svt sky130_fd_pr__nfet_01v8
set high sky130_fd_pr__res_high_po_1p41
set high_narrow sky130_fd_pr__res_high_po_0p35
set xhigh sky130_fd_pr__res_xhigh_po_0p35
set xhigh_wide sky130_fd_pr__res_xhigh_po_1p41
set pnp sky130_fd_pr__pnp_05v5_W3p40L3p40

# ---------------------------------------------------------------------------
# Bandgap core
# ---------------------------------------------------------------------------

# R2 of both branches, R1 and R3 as 383 um units: RAT (a) 6 and RAB (A) 8
# from va through ta to ground, RBT (b) 6 and RBB (B) 8 from vb through tb,
# RD (D) 2 from vb to vq, RO (O) 4 from vref to ground
set strings [dict create \
    a [chain va rat 6 ta] A [chain ta rab 8 vss] \
    b [chain vb rbt 6 tb] B [chain tb rbb 8 vss] \
    D [chain vb rd 2 vq] O [chain vref ro 4 vss] Z {{vss vss} {vss vss}}]
row ref 0 $base_y
resistor core_R2 $high 1.41 383 [deal [mirrored {A a B b O A B a b D A B O a b A B}] strings] 1

# Mirror degeneration in two 383 um units each, RS1 2% shorter in a ring of
# its own between the units of RS2 (2) and RS3 (3)
set strings [dict create \
    1 [chain vdd rsa 2 s1] 2 [chain vdd rsb 2 s2] 3 [chain vdd rsc 2 s3] Z {{vss vss} {vss vss}}]
resistor core_RS_left $high 1.41 383 [deal {Z 2 3} strings] 1
resistor core_RS1 $high 1.41 375.35 [deal {1 1} strings]
resistor core_RS_right $high 1.41 383 [deal {3 2 Z} strings] 1

# Bias leg degeneration
resistor core_RLIBC $high_narrow 0.35 110 [chain vdd rlc 2 sc]
resistor core_RLIBS $high_narrow 0.35 264 [chain vdd rls 4 ss]
resistor core_RLIBR $high_narrow 0.35 330 [chain vdd rlr 8 sr]
resistor core_RLIBN $high_narrow 0.35 220 [chain vdd rln 8 sn]
leave_row

# PNP array

# 5 by 5 at the kit's 6.44 um step, the single device (va) in the centre and
# 24 on vq around it. Every base is tied to the collector ring in li at its
# device's lower left corner. Metal1 bars join the emitters of each row, and
# metal2 joins the bars at both sides.
set pnp_step 6.44
set count 2
for {set i 0} {$i < 5} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        set x [expr {$stack_x + $i * $pnp_step}]
        set y [expr {$base_y + $j * $pnp_step}]
        if {$i == 2 && $j == 2} {
            device core_Q1 $pnp $x $y
        } else {
            device core_Q$count $pnp $x $y
            incr count
        }
        rect li [expr {$x + 0.3}] [expr {$y + 0.3}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    }
}

set left [expr {$stack_x - 1.0}]
set right [expr {$stack_x + 4 * $pnp_step + 7.7}]
for {set j 0} {$j < 5} {incr j} {
    set y [expr {$base_y + $j * $pnp_step + 3.35}]
    if {$j == 2} {
        rect m1 [expr {$left - 0.2}] [expr {$y - 0.5}] [expr {$stack_x + $pnp_step + 4.875}] [expr {$y + 0.5}]
        rect m1 [expr {$stack_x + 3 * $pnp_step + 1.825}] [expr {$y - 0.5}] [expr {$right + 0.2}] [expr {$y + 0.5}]
    } else {
        rect m1 [expr {$left - 0.2}] [expr {$y - 0.5}] [expr {$right + 0.2}] [expr {$y + 0.5}]
    }
    via1 $left $y
    via1 $right $y
}
foreach x [list $left $right] {
    rect m2 [expr {$x - 0.13}] [expr {$base_y + 3.35}] [expr {$x + 0.13}] [expr {$base_y + 4 * $pnp_step + 3.35}]
}

set centre [expr {2 * $pnp_step + 3.35}]
pin ref.s vq $left [expr {$base_y + 3.35}]
pin ref.s va [expr {$stack_x + $centre}] [expr {$base_y + $centre}]
tap [expr {$stack_x + 0.38}] [expr {$base_y + 0.38}]
pin ref.s vss [expr {$stack_x + 0.38}] [expr {$base_y + 0.38}]
set ceiling [expr {$base_y + 4 * $pnp_step + 7.2}]

# Mirrors

# M1 (A), M2 (B) and M3 (C) as single 8/20 fingers in shared rings, because
# each has a degenerated source of its own and no two of them can share a
# strip. Two rows in common centroid, with a dummy at both ends of each.
set mirror_units {
    A {{va s1} vg} B {{vb s2} vg} C {{vref s3} vg} Z {{vdd vdd} vdd}
}
next_row mirror_a $stack_x 7
units core_MA $pfet 8 20 vdd {Z A B C C B A Z} $mirror_units
close_row mirror_a 1

next_row mirror_b $stack_x 7
units core_MB $pfet 8 20 vdd {Z C A B B A C Z} $mirror_units
close_row mirror_b 1

next_row mirror_c $stack_x 9
mos core_M4 $pfet 6.4 20 {sc ibc sc ibc sc} {vg vg vg vg} vdd
mos core_M5 $pfet 0.6 4 {ibs ss} {vg} vdd
mos core_M6 $pfet 0.42 6 {ibr sr} {vg} vdd
mos core_M7 $pfet 3.2 20 {ibn sn} {vg} vdd
close_row mirror_c 1

# Tap capacitors side by side, and CVA from va to ground
next_row caps $stack_x 5
set cap_a [capacitor core_CA 50]
set cap_b [capacitor core_CB 50]
set cap_va [capacitor core_CVA 22]
close_row caps 1

# Bandgap wiring
# Keep vref off the sources s1 to s3, which follow the supply
tracks ref.s {vss vref vq va vb ta tb s1 s2 s3 sc ss sr sn vdd}
foreach name {mirror_a mirror_b} {
    tracks $name.s {vref va vb s1 s2 s3 vdd}
    tracks $name.g {vg}
}
tracks mirror_c.s {vdd ibc sc ibs ss ibr sr ibn sn}
tracks mirror_c.g {vg}
tracks caps.s {va ta vb tb vss}
capacitor_trunks $cap_a 50 caps.s va ta
capacitor_trunks $cap_b 50 caps.s vb tb
capacitor_trunks $cap_va 22 caps.s va vss

# Keep vref leftmost in the lane with vss beside it, so that no track of
# another net crosses it and no trunk of a supply-following net runs along it
lane vref {ref.s mirror_a.s mirror_b.s}
lane vss {ref.s caps.s}
lane vdd {ref.s mirror_a.s mirror_b.s mirror_c.s}
lane va {ref.s mirror_a.s mirror_b.s caps.s}
lane vb {ref.s mirror_a.s mirror_b.s caps.s}
lane ta {ref.s caps.s}
lane tb {ref.s caps.s}
foreach net {s1 s2 s3} { lane $net {ref.s mirror_a.s mirror_b.s} }
lane vg {mirror_a.g mirror_b.g mirror_c.g}
foreach net {sc ss sr sn} { lane $net {ref.s mirror_c.s} }
lane ibc {mirror_c.s}
lane ibn {mirror_c.s}

# ---------------------------------------------------------------------------
# Amplifier
# ---------------------------------------------------------------------------

# Degeneration of the NMOS diodes and copies, four 216.75 um units each:
# RNT (T), RNU (U), RNT2 (V) and RNU2 (W), interleaved
set strings [dict create \
    T [chain snt rnt 4 vss] U [chain snu rnu 4 vss] \
    V [chain snt2 rnv 4 vss] W [chain snu2 rnw 4 vss] Z {{vss vss} {vss vss}}]
resume ref
resistor amp_RN $high 1.41 216.75 [deal [mirrored {T U V W W V U T}] strings] 1

# Fold mirror degeneration, four 265 um units each, RFC (C) and RFD (D)
set strings [dict create C [chain vdd rfc 4 sfc] D [chain vdd rfd 4 sfd] Z {{vss vss} {vss vss}}]
resistor amp_RF sky130_fd_pr__res_high_po_0p69 0.69 265 [deal [mirrored {C D D C}] strings] 1
leave_row

# Input pair MPT (ta) and MPU (tb) in common centroid, four 25/20 fingers
# each in pairs about their drains (ABBA), in a well of its own on vdd. The
# dummies at both ends are tied to the tail, which keeps them off and lets
# LVS drop them.
next_row amp_pair $stack_x 4
mos amp_pair $pfet 25 20 {tail tail nt tail nu tail nu tail nt tail tail} \
    {tail ta ta tb tb tb tb ta ta tail} vdd
close_row amp_pair 3

# Diodes MNT (T), MNU (U) and copies MNT2 (V), MNU2 (W) as two 10/10 units
# each, interdigitated in shared rings with a dummy at both ends. The tail of
# the reference check stands on the other side of the bias diode it copies.
next_row amp_n $stack_x 12
units amp_MN $nfet 10 10 vss {Z T U V W W V U T Z} {
    T {{nt snt} nt} U {{nu snu} nu} V {{pc snt2} nt} W {{vg snu2} nu} Z {{vss vss} vss}
}
mos check_MT $nfet 1 5 {check_tail vss} {ibn} vss
mos amp_MNB $nfet 1 5 {ibn vss} {ibn} vss
mos amp_MNB2 $nfet 1 5 {pt vss} {ibn} vss
close_row amp_n 3

# Fold mirror MFC and MFD side by side, tail and its bias, and the
# compensation capacitor from vdd to vg
next_row amp_p $stack_x 7
mos amp_MFC $pfet 10 10 {pc sfc} {pc} vdd 0
mos amp_MFD $pfet 10 10 {vg sfd} {pc} vdd
mos amp_MPB $pfet 1 4 {pt vdd} {pt} vdd
mos amp_MTL $pfet 10 4 {tail vdd} {pt} vdd
set cap_g [capacitor amp_CG 16]
close_row amp_p 2

# Amplifier wiring
tracks ref.s {snt snu snt2 snu2 sfc sfd}
tracks amp_pair.s {vdd nt tail nu}
tracks amp_pair.g {ta tb tail}
tracks amp_n.s {vss nt snt nu snu pc snt2 vg snu2 ibn pt}
tracks amp_n.g {nt nu ibn}
tracks amp_p.s {vdd pc sfc vg sfd pt tail}
tracks amp_p.g {pc pt}
capacitor_trunks $cap_g 16 amp_p.s vdd vg
local_trunks {amp_pair amp_n amp_p} {
    nt {amp_pair.s amp_n.s amp_n.g}
    nu {amp_pair.s amp_n.s amp_n.g}
    tail {amp_pair.s amp_pair.g amp_p.s}
    pc {amp_n.s amp_p.s amp_p.g}
    pt {amp_n.s amp_p.s amp_p.g}
}

lane vdd {amp_pair.s amp_p.s}
lane vss {amp_n.s}
lane ta {amp_pair.g}
lane tb {amp_pair.g}
lane vg {amp_n.s amp_p.s}
lane ibn {amp_n.s amp_n.g}
foreach net {snt snu snt2 snu2} { lane $net {ref.s amp_n.s} }
foreach net {sfc sfd} { lane $net {ref.s amp_p.s} }

# ---------------------------------------------------------------------------
# Reference check
# ---------------------------------------------------------------------------

# Pair MB (B) and MQ (Q) as 2/2 units in common centroid, MQ in four, with a
# dummy at both ends. The tail MT is drawn in the amplifier's row.
next_row check_n $stack_x 7
units check_M $nfet 2 2 vss {Z Q Q B Q Q Z} {
    B {{mir check_tail} vb} Q {{sense check_tail} vq} Z {{vss vss} vss}
}

# Leaker MLK in two single fingers, because the kit's generator moves every
# other gate contact of a 0.15 um finger to the bottom
units check_MLK $nfet 4 0.15 vss {K K} {K {{sense vss} vss}}
mos check_MOFF $nfet_svt 0.42 0.5 {sense vss} {check_enb} vss
mos check_MEN $nfet_svt 0.42 0.5 {check_enb vss} {en} vss
mos check_MI1N $nfet_svt 0.42 2 {senseb vss} {sense} vss
mos check_MI2N $nfet_svt 0.42 0.5 {refok vss} {senseb} vss

# Capacitor CS from sense to ground at the end of the row
set cap_s [capacitor check_CS 8]
close_row check_n 7

# Mirror load MLD (D) and MLO (O) side by side, with a dummy at both ends
next_row check_p $stack_x 6
units check_ML $pfet 2 4 vdd {Z D O Z} {
    D {{mir vdd} mir} O {{sense vdd} mir} Z {{vdd vdd} vdd}
}
mos check_MEP $pfet_svt 0.42 0.5 {check_enb vdd} {en} vdd
mos check_MI1P $pfet 0.42 2 {senseb vdd} {sense} vdd
mos check_MI2P $pfet 0.42 1 {refok vdd} {senseb} vdd
close_row check_p 4

# Reference check wiring
tracks amp_n.s {check_tail}
tracks check_n.s {vss check_tail mir sense check_enb senseb refok}
tracks check_n.g {vb vq vss en check_enb sense senseb}
tracks check_p.s {vdd mir sense check_enb senseb refok}
tracks check_p.g {mir en sense senseb}
trunk check_tail [expr {[pin_x amp_n.s check_tail] + 1.0}] {amp_n.s check_n.s}
capacitor_trunks $cap_s 8 check_n.s sense vss
local_trunks {check_n check_p} {
    mir {check_n.s check_p.s check_p.g}
    sense {check_n.s check_n.g check_p.s check_p.g}
    check_enb {check_n.s check_n.g check_p.s}
    senseb {check_n.s check_n.g check_p.s check_p.g}
}

lane vdd {check_p.s}
lane vss {check_n.s check_n.g}
lane vb {check_n.g}
lane vq {ref.s check_n.g}
lane en {check_n.g check_p.g}

# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

# The pull-up (MPU1 to MPU4), its switches MPE and MPR, and the weak (MKW1 to
# MKW4) and fast (MKF1 to MKF3) kicks are series stacks in one diffusion each
next_row start_n $stack_x 6
mos start_MEN $nfet_svt 0.42 0.5 {enb vss} {en} vss
mos start_MR $nfet_svt 1 0.5 {det vss} {refok} vss
mos start_MV $nfet 1 1 {det vss} {va} vss
mos start_MDOFF $nfet_svt 0.42 0.5 {det vss} {enb} vss
mos start_MKW $nfet_svt 0.42 16 {vg - - - vss} {det det det det} vss
mos start_MKF $nfet_svt 0.42 8 {vg - - vss} {det det fk} vss
mos start_MOL $nfet_svt 0.42 8 {on vss} {det} vss
mos start_MOOFF $nfet_svt 0.42 0.5 {on vss} {enb} vss
mos start_MFN $nfet_svt 0.42 0.5 {fk vss} {on} vss
close_row start_n 7

next_row start_p $stack_x 7
mos start_MEP $pfet_svt 0.42 0.5 {enb vdd} {en} vdd
mos start_MOFF $pfet_svt 0.42 0.5 {vg vdd} {en} vdd
mos start_MPE $pfet_svt 0.42 0.5 {vdd - up} {enb refok} vdd
mos start_MPU $pfet 0.42 8 {up - - - det} {vss vss vss vss} vdd
mos start_MON $pfet 5 1 {on vdd on} {vg vg} vdd
mos start_MFP $pfet_svt 0.42 0.5 {fk vdd} {on} vdd
close_row start_p 6

# Start-up wiring
tracks start_n.s {vss enb det vg on fk}
tracks start_n.g {en va refok enb det fk on}
tracks start_p.s {vdd enb vg up det on fk}
tracks start_p.g {en enb refok vss vg on}
local_trunks {start_n start_p} {
    enb {start_n.s start_n.g start_p.s start_p.g}
    det {start_n.s start_n.g start_p.s}
    on {start_n.s start_n.g start_p.s start_p.g}
    fk {start_n.s start_n.g start_p.s}
}
trunk refok [expr {[pin_x check_p.s refok] + 1.0}] {check_n.s check_p.s start_n.g start_p.g}

lane vdd {start_p.s}
lane vss {start_n.s start_p.g}
lane va {start_n.g}
lane vg {start_n.s start_p.s start_p.g}
lane en {start_n.g start_p.g}

# ---------------------------------------------------------------------------
# Divider
# ---------------------------------------------------------------------------

# res_xhigh_po_1p41 units of 94 um: 22 (T) from vdd down to dt22, 7 (B)
# from the rising tap down to the enable switch, the B units spread evenly
# through the row, and a dummy (Z) at each end. The trims RTP and RM stand
# beside the row in rings of their own.
set units {}
for {set k 0} {$k < 29} {incr k} { lappend units [expr {$k % 4 == 2 ? "B" : "T"}] }
set strings [dict create \
    T [chain vdd dt 22 dt22] B [chain tap_rise db 7 foot] Z {{vss vss} {vss vss}}]
next_row divider $stack_x 12
resistor divider_R $xhigh_wide 1.41 94 [deal [concat Z $units Z] strings] 1
resistor divider_RTP $xhigh_wide 1.41 28.8 {{tap_fall dt22}}
resistor divider_RM $xhigh_wide 1.41 19.4 {{tap_fall tap_rise}}
mos divider_MEN $nfet 8 0.5 {foot vss} {en} vss
mos divider_MSF $nfet 1 0.5 {tap_fall tap} {fall} vss
mos divider_MSR $nfet 1 0.5 {tap_rise tap} {fall_n} vss
mos divider_MNI $nfet_svt 0.42 0.15 {fall_n vss} {fall} vss
mos divider_MPI $pfet_svt 0.42 0.5 {fall_n vdd} {fall} vdd
set cap_t [capacitor divider_CT 20]
close_row divider 11

# Junctions on every node of the string, on the side of its link
set bottom {tap_rise}
set top {tap_fall foot}
for {set k 1} {$k <= 22} {incr k} { lappend [expr {$k % 2 ? "top" : "bottom"}] dt$k }
for {set k 1} {$k <= 6} {incr k} { lappend [expr {$k % 2 ? "top" : "bottom"}] db$k }
junctions divider_D divider.s $bottom
junctions divider_D divider.g $top

# Divider wiring
tracks divider.s {vss vdd tap tap_fall tap_rise foot fall_n}
link_tracks divider.s
tracks divider.g {vss tap_fall foot en fall fall_n}
link_tracks divider.g
capacitor_trunks $cap_t 20 divider.s vdd tap
local_trunks {divider} {
    fall_n {divider.s divider.g}
    foot {divider.s divider.g}
    tap_fall {divider.s divider.g}
}

lane vdd {divider.s}
lane vss {divider.s}
lane en {divider.g}

# ---------------------------------------------------------------------------
# Comparator
# ---------------------------------------------------------------------------

next_row compare_n $stack_x 10
mos compare_MN0 $nfet 2 4 {ibc vss} {ibc} vss
mos compare_MN1 $nfet 1 4 {pbias vss} {ibc} vss
mos compare_MNOFF $nfet_svt 0.42 0.5 {ibc vss} {en_n} vss
mos compare_MNA $nfet 8 20 {cx vss} {cx} vss 0
mos compare_MNB $nfet 8 20 {o1 vss} {cx} vss
mos compare_MN4 $nfet 1 1.25 {o2 vss} {o1} vss
mos compare_MNN1 $nfet_svt 0.42 0.15 {nb mid} {o2} vss
mos compare_MNN2 $nfet_svt 0.42 0.15 {mid vss} {en} vss
mos compare_MNO $nfet_svt 0.42 0.15 {above vss} {nb} vss
mos compare_MNE $nfet_svt 0.42 0.15 {en_n vss} {en} vss
close_row compare_n 7

next_row compare_p $stack_x 8
mos compare_MP0 $pfet 2 8 {pbias vdd} {pbias} vdd
mos compare_MPT $pfet 6 8 {ctail vdd} {pbias} vdd
mos compare_MPL $pfet 6 8 {o2 vdd} {pbias} vdd
mos compare_MPH2 $pfet 1 8 {vdd ph} {pbias} vdd
mos compare_MPH1 $pfet_svt 0.42 0.5 {ph o2} {nb} vdd
mos compare_MPOFF $pfet_svt 0.42 0.5 {pbias vdd} {en} vdd
mos compare_MPN1 $pfet_svt 0.42 0.5 {nb vdd} {o2} vdd
mos compare_MPN2 $pfet_svt 0.42 0.5 {nb vdd} {en} vdd
mos compare_MPO $pfet_svt 0.84 0.5 {above vdd} {nb} vdd
mos compare_MPE $pfet_svt 0.42 0.5 {en_n vdd} {en} vdd
close_row compare_p 4

# Input pair MPA (A, tap) and MPB (B, vref) in common centroid, two 20/20
# units each in shared rings, ABBA with a dummy at both ends, in a well of its
# own on the tail
next_row compare_pair $stack_x 3
units compare_MP $pfet 20 20 ctail {Z A B B A Z} {
    A {{o1 ctail} tap} B {{cx ctail} vref} Z {{ctail ctail} ctail}
}
close_row compare_pair 2

# Hold capacitor CV from vref to ground, right above the pair's gates
next_row hold $stack_x 1
set cap_v [capacitor core_CV 50]
close_row hold 1

# Pull-down of the second stage, in eight stripes so that both ends come out
# at the bottom of the resistor row
resume ref
resistor compare_RPD $xhigh 0.35 175 [chain o2 pd 8 vss]
leave_row

# Junctions on the inner nodes of RPD, on the side of their links. The
# resistor row has no channel sizes of its own: give it room for 26 tracks
# below and 6 above, with the junctions beyond them.
set size(ref.s) 29
set size(ref.g) 9
junctions compare_D ref.s {pd2 pd4 pd6}
junctions compare_D ref.g {pd1 pd3 pd5 pd7}

# Comparator wiring
# Keep o1 off o2 and cx
tracks ref.s {o2}
tracks compare_n.s {vss ibc pbias cx o1 o2 nb mid above en_n}
tracks compare_n.g {ibc en_n cx o2 nb en o1}
tracks compare_p.s {ph vdd pbias ctail o2 nb above en_n}
tracks compare_p.g {o2 nb en pbias}
tracks compare_pair.s {cx ctail o1}
tracks compare_pair.g {tap vref}
tracks hold.s {vss}

# Trunks of the pair's nets and of the tap beside their pins, to keep their
# metal3 short
trunk ctail [expr {[pin_x compare_p.s ctail] + 1.0}] {compare_p.s compare_pair.s}
trunk o1 [expr {[pin_x compare_n.s o1] + 1.0}] {compare_n.s compare_n.g compare_pair.s}
trunk cx [expr {[pin_x compare_n.s cx] + 1.0}] {compare_n.s compare_n.g compare_pair.s}
trunk tap [pin_x divider.s tap] {divider.s compare_pair.g}

# Strap the top plate of CV down to the vref track, and its bottom plate to vss
lassign $cap_v x y
foreach offset {10 20 30 40} {
    trunk vref [expr {$x + $offset}] {compare_pair.g} [expr {$y + 2.0}]
}
trunk vss [expr {$x + 51.6}] {hold.s} [expr {$y + 2.0}]

local_trunks {compare_n compare_p compare_pair} {
    pbias {compare_p.s compare_p.g compare_n.s}
    nb {compare_p.s compare_p.g compare_n.s compare_n.g}
    en_n {compare_p.s compare_n.s compare_n.g}
    above {compare_p.s compare_n.s}
}

lane vdd {compare_p.s}
lane vss {compare_n.s hold.s}
lane vref {compare_pair.g}
lane ibc {compare_n.s compare_n.g}
lane en {compare_n.g compare_p.g}
lane o2 {ref.s compare_n.s compare_n.g compare_p.s compare_p.g}

if {$row_end(ref) > $lane_x - 1.0} { error "the resistor row reaches into the lane" }

# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

# Links of the resistor row
link_tracks ref.s
tracks ref.g {vss}
link_tracks ref.g

# Trunks in the lane
set x $lane_x
foreach net $lane_nets {
    trunk $net $x $lane_channels($net)
    set x [expr {$x + 1.0}]
}
if {$x > $stack_x - 1.5} { error "the lane needs [expr {$x - $lane_x}] um" }

draw_tracks

# Ports, in the order of the subcircuit
label_port vdd 1 ref.s
label_port vss 2 ref.s
label_port en 3 divider.g
label_port fall 4 divider.g
label_port vref 5 ref.s
label_port above 6 compare_n.s
label_port ibs 7 mirror_c.s
label_port ibr 8 mirror_c.s
label_port refok 9 check_n.s

select top cell
lassign [lmap value [box values] {magic::i2u $value}] x0 y0 x1 y1
puts [format "threshold_core: %.1f by %.1f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
gds write threshold_core
quit -noprompt
