# Threshold core layout

cellname rename (UNNAMED) threshold_core

# Floorplan: the bandgap resistors on the left, a lane of metal4 trunks, then
# the other blocks stacked in rows from the pnp array upwards
set base_y 16.0
set lane_x 71.0
set stack_x 92.0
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
    global ceiling row_top row_end cursor size pitch
    set size($name.g) $tracks
    set row_end($name) $cursor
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

# MOS device at the row's cursor, with one net for each diffusion strip and
# one for each gate. Gates are contacted on top only, so that the strips take
# their vias at the bottom. The generator centres the device's bounds, which
# puts the diffusion below the centre by half the top contact's reach.
proc mos {name type w l strips gates ring} {
    global cursor row_name row_y
    set nf [llength $gates]
    lassign [device $name $type $cursor $row_y($row_name) w $w l $l nf $nf botc 0] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set contact [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    set dy [expr {($y0 + $y1) / 2.0 - ($contact + 0.035) / 2.0}]
    set step [expr {$l + 0.29}]

    set j 0
    foreach net $strips {
        pin $row_name.s $net [expr {$cx + ($j - $nf / 2.0) * $step}] [expr {$dy - $w / 2.0 + 0.18}]
        incr j
    }
    set k 0
    foreach net $gates {
        pin $row_name.g $net [expr {$cx + ($k - ($nf - 1) / 2.0) * $step}] [expr {$dy + $w / 2.0 + $contact}]
        incr k
    }

    tap [expr {$x0 + 0.265}] [expr {$y0 + 0.265}]
    pin $row_name.s $ring [expr {$x0 + 0.265}] [expr {$y0 + 0.265}]
    grow_row [expr {$y1 - 0.265}]

    # Keep wells of neighbours 1.27 um apart
    set cursor [expr {$x1 - 0.265 + ([string match *pfet* $type] ? 2.0 : 1.5)}]
}

# Poly resistor stripes at the row's cursor, given the top and bottom net of
# each stripe. Its ring is tied to ground at the bottom, and also at the top
# where dummies end there.
proc resistor {name type w l ends {top_tap 0}} {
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
    set cursor [expr {$x1 - 0.265 + 1.5}]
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

# Deal the segments of each string onto the positions that carry its letter
proc deal {pattern strings} {
    set ends {}
    foreach letter $pattern {
        set segments [dict get $strings $letter]
        lappend ends [lindex $segments 0]
        dict set strings $letter [lrange $segments 1 end]
    }
    return $ends
}

# ---------------------------------------------------------------------------
# Wiring helpers
# ---------------------------------------------------------------------------

proc track {channel net index} {
    global tracks size
    if {[info exists size($channel)] && $index >= $size($channel)} {
        error "track $index of $net is outside $channel"
    }
    set tracks($channel,$net) $index
}

# Give nets their tracks in a channel, in order from the row outwards
proc tracks {channel nets} {
    set index 0
    foreach net $nets {
        track $channel $net $index
        incr index
    }
    return $index
}

# Put the links of a resistor row on tracks from first on, sharing a track
# where they do not overlap
proc link_tracks {channel first} {
    global pins tracks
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

# Trunks of nets that stay inside a block, right of its rows
proc local_trunks {rows nets} {
    global row_end
    set x [expr {[tcl::mathfunc::max {*}[lmap name $rows {set row_end($name)}]] + 1.0}]
    foreach {net channels} $nets {
        trunk $net $x $channels
        set x [expr {$x + 1.0}]
    }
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
# Placement
# ---------------------------------------------------------------------------

set pfet sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet_svt sky130_fd_pr__pfet_01v8
set nfet_svt sky130_fd_pr__nfet_01v8
set xhigh sky130_fd_pr__res_xhigh_po_0p35

# Bandgap resistors

# res_high_po_1p41 units of 547 um: RA and RB (14 each) from va and vb to
# ground, RD (2) from vb to vq, RO (4) from vref to ground. The pattern is
# mirrored about its centre, and a dummy (Z) closes each end.
set half {A B A B O A B A D B A B O A B A B}
set strings [dict create \
    A [chain va ra 14 vss] B [chain vb rb 14 vss] \
    D [chain vb rd 2 vq] O [chain vref ro 4 vss] \
    Z {{vss vss} {vss vss}}]
row core 0 $base_y
resistor core_R sky130_fd_pr__res_high_po_1p41 1.41 547 \
    [deal [concat Z $half [lreverse $half] Z] $strings] 1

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
            device core_Q1 sky130_fd_pr__pnp_05v5_W3p40L3p40 $x $y
        } else {
            device core_Q$count sky130_fd_pr__pnp_05v5_W3p40L3p40 $x $y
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
pin core.s vq $left [expr {$base_y + 3.35}]
pin core.s va [expr {$stack_x + $centre}] [expr {$base_y + $centre}]
tap [expr {$stack_x + 0.38}] [expr {$base_y + 0.38}]
pin core.s vss [expr {$stack_x + 0.38}] [expr {$base_y + 0.38}]
set ceiling [expr {$base_y + 4 * $pnp_step + 7.2}]

# Mirrors

# M1 (va), M2 (vb) and M3 (vref) in two rows of two fingers each, the second
# row in the opposite order, with a dummy at both ends of each row
next_row mirror_a $stack_x 4
mos core_MA $pfet 2 16 {vdd vdd va vdd vb vdd vref vdd vdd} {vdd vg vg vg vg vg vg vdd} vdd
close_row mirror_a 2

next_row mirror_b $stack_x 4
mos core_MB $pfet 2 16 {vdd vdd vref vdd vb vdd va vdd vdd} {vdd vg vg vg vg vg vg vdd} vdd
close_row mirror_b 2

next_row mirror_c $stack_x 4
mos core_M4 $pfet 2.04 16 {ibc vdd} {vg} vdd
mos core_M5 $pfet 1.5 16 {ibs vdd} {vg} vdd
mos core_M6 $pfet 0.57 16 {ibr vdd} {vg} vdd
close_row mirror_c 1

# Amplifier

# Input pair M4 (va) and M5 (vb) in common centroid, four fingers each
next_row amp_n $stack_x 9
mos amp_pair $nfet 10 5 {atail atail x atail ax atail ax atail x atail atail} \
    {atail va va vb vb vb vb va va atail} vss
mos amp_M1 $nfet 1 0.5 {nr vbn} {en} vss
mos amp_M2 $nfet 1 4 {vbn vss} {vbn} vss
mos amp_M3 $nfet 2 4 {atail st} {va} vss
mos amp_M9 $nfet 6 4 {vg ss} {va} vss
close_row amp_n 5

next_row amp_p $stack_x 5
mos amp_M6 $pfet 2 6 {x vdd} {x} vdd
mos amp_M7 $pfet 2 6 {ax vdd} {x} vdd
mos amp_M8 $pfet 6 6 {vg vdd} {ax} vdd
mos amp_M10 $pfet 0.42 0.5 {vg vdd} {en} vdd
set mim [device amp_C1 sky130_fd_pr__cap_mim_m3_1 $cursor $row_y(amp_p) w 30 l 30]
grow_row [lindex $mim 3]
set cursor [expr {[lindex $mim 2] + 1.5}]
close_row amp_p 3

# Start-up
next_row start_n $stack_x 11
mos start_M17 $nfet 10 4 {vg ks vg ks} {vbn vbn vbn} vss
mos start_M20 $nfet 6 4 {x ks} {vbn} vss
mos start_M1 $nfet 0.42 6 {ts vss} {vbn} vss
mos start_M2 $nfet 2 2 {det ts} {vb} vss
mos start_M3 $nfet 4 2 {dy ts} {vq} vss
mos start_M6 $nfet 0.42 8 {pb vss} {vbn} vss
mos start_M11 $nfet 0.42 4 {nc vss} {nc} vss
mos start_M12 $nfet 0.42 4 {det vss} {nc} vss
mos start_M14 $nfet_svt 1 0.5 {detb vss} {det} vss
mos start_M16 $nfet_svt 0.42 1 {kick vss} {detb} vss
mos start_M18 $nfet_svt 0.42 1 {ks vss} {kick} vss
close_row start_n 7

next_row start_p $stack_x 7
mos start_M4 $pfet 0.42 4 {dy vdd} {dy} vdd
mos start_M5 $pfet 0.42 4 {det vdd} {dy} vdd
mos start_M7 $pfet 0.42 4 {pb vdd} {pb} vdd
mos start_M8 $pfet 1.26 4 {det vdd} {pb} vdd
mos start_M9 $pfet_svt 0.42 1 {det vdd} {en} vdd
mos start_M10 $pfet 0.42 16 {nc vdd} {vg} vdd
mos start_M13 $pfet_svt 0.42 2 {detb vdd} {det} vdd
mos start_M15 $pfet_svt 0.42 1 {kick vdd} {detb} vdd
close_row start_p 6

# Divider

# res_xhigh_po_0p69 units of 46 um: 22 (T) from vdd down to the falling tap,
# 7 (B) from the rising tap down to the enable switch, the B units spread
# evenly through the row, and a dummy (Z) at each end. The two odd lengths
# between the taps stand beside the row.
set units {}
for {set k 0} {$k < 29} {incr k} { lappend units [expr {$k % 4 == 2 ? "B" : "T"}] }
set strings [dict create \
    T [chain vdd dt 22 dt22] B [chain tap_rise db 7 foot] Z {{vss vss} {vss vss}}]
next_row divider $stack_x 14
resistor divider_R sky130_fd_pr__res_xhigh_po_0p69 0.69 46 [deal [concat Z $units Z] $strings] 1
resistor divider_RTP sky130_fd_pr__res_xhigh_po_0p69 0.69 38.25 {{tap_fall dt22}}
resistor divider_RM sky130_fd_pr__res_xhigh_po_0p69 0.69 9.45 {{tap_fall tap_rise}}
mos divider_MEN $nfet 8 0.5 {foot vss} {en} vss
mos divider_MSF $nfet 1 0.5 {tap_fall tap} {fall} vss
mos divider_MSR $nfet 1 0.5 {tap_rise tap} {fall_n} vss
mos divider_MNI $nfet_svt 0.42 0.15 {fall_n vss} {fall} vss
mos divider_MPI $pfet_svt 0.42 0.5 {fall_n vdd} {fall} vdd
close_row divider 11

# Comparator
next_row compare_n $stack_x 10
mos compare_MN0 $nfet 2 4 {ibc vss} {ibc} vss
mos compare_MN1 $nfet 1 4 {pbias vss} {ibc} vss
mos compare_MNOFF $nfet_svt 0.42 0.5 {ibc vss} {en_n} vss
mos compare_MNA $nfet 4 16 {cx vss} {cx} vss
mos compare_MNB $nfet 4 16 {o1 vss} {cx} vss
mos compare_MN4 $nfet 1 4 {o2 vss} {o1} vss
mos compare_MNN1 $nfet_svt 0.42 0.15 {nb mid} {o2} vss
mos compare_MNN2 $nfet_svt 0.42 0.15 {mid vss} {en} vss
mos compare_MNO $nfet_svt 0.42 0.15 {above vss} {nb} vss
mos compare_MNE $nfet_svt 0.42 0.15 {en_n vss} {en} vss
close_row compare_n 7

next_row compare_p $stack_x 7
mos compare_MP0 $pfet 2 8 {pbias vdd} {pbias} vdd
mos compare_MPT $pfet 6 8 {ctail vdd} {pbias} vdd
mos compare_MPL $pfet 6 8 {o2 vdd} {pbias} vdd
mos compare_MPOFF $pfet_svt 0.42 0.5 {pbias vdd} {en} vdd
mos compare_MPN1 $pfet_svt 0.42 0.5 {nb vdd} {o2} vdd
mos compare_MPN2 $pfet_svt 0.42 0.5 {nb vdd} {en} vdd
mos compare_MPO $pfet_svt 0.84 0.5 {above vdd} {nb} vdd
mos compare_MPE $pfet_svt 0.42 0.5 {en_n vdd} {en} vdd
close_row compare_p 4

# Input pair MPA (tap) and MPB (vref) in common centroid, four fingers each,
# in a well of its own on the tail
next_row compare_pair $stack_x 3
mos compare_pair $pfet 5 10 {ctail ctail o1 ctail cx ctail cx ctail o1 ctail ctail} \
    {ctail tap tap vref vref vref vref tap tap ctail} ctail
close_row compare_pair 3

# Bias resistors

# res_xhigh_po_0p35 strings cut into an even number of stripes, so that both
# ends of each come out at the bottom
next_row bias $stack_x 9
resistor amp_R1 $xhigh 0.35 228.75 [chain vdd ar 16 nr]
resistor compare_RPD $xhigh 0.35 175 [chain o2 cr 8 vss]
resistor amp_R6 $xhigh 0.35 200 [chain st as 2 vss]
resistor amp_R7 $xhigh 0.35 75 [chain ss at 2 vss]
resistor amp_R5 $xhigh 0.35 60 [chain ax az 2 nz]
close_row bias 1

# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

# Metal2 stubs run from every pin to its net's metal3 track in the channel
# beside its row, and metal4 trunks join the tracks of a net across channels.

# Bandgap core
link_tracks core.s [tracks core.s {vss va vb vq vref}]
link_tracks core.g [tracks core.g {vss}]
foreach name {mirror_a mirror_b} {
    tracks $name.s {vdd va vb vref}
    tracks $name.g {vg vdd}
}
tracks mirror_c.s {vdd ibc ibs ibr}
tracks mirror_c.g {vg}

# Amplifier
tracks amp_n.s {vss atail x ax vbn nr st ss vg}
tracks amp_n.g {atail va vb vbn en}
tracks amp_p.s {vdd x ax vg nz}
tracks amp_p.g {x ax en}

# Start-up
tracks start_n.s {vss vg ks x ts det dy pb nc detb kick}
tracks start_n.g {vbn vb vq nc det detb kick}
tracks start_p.s {vdd dy det pb nc detb kick}
tracks start_p.g {dy pb det detb vg en}

# Divider
link_tracks divider.s [tracks divider.s {vss vdd tap tap_fall tap_rise foot fall_n}]
link_tracks divider.g [tracks divider.g {vss tap_fall foot en fall fall_n}]

# Comparator
tracks compare_n.s {vss ibc pbias cx o1 o2 nb mid above en_n}
tracks compare_n.g {ibc en_n cx o1 o2 nb en}
tracks compare_p.s {vdd pbias ctail o2 nb above en_n}
tracks compare_p.g {pbias en nb o2}
tracks compare_pair.s {ctail o1 cx}
tracks compare_pair.g {ctail tap vref}

# Bias resistors
link_tracks bias.s [tracks bias.s {vss vdd nr ax nz st ss o2}]
link_tracks bias.g 0

# Nets between blocks, on trunks in the lane
set x $lane_x
foreach {net channels} {
    vdd {mirror_a.s mirror_a.g mirror_b.s mirror_b.g mirror_c.s amp_p.s start_p.s divider.s compare_p.s bias.s}
    vss {core.s amp_n.s start_n.s divider.s compare_n.s bias.s}
    va {core.s mirror_a.s mirror_b.s amp_n.g}
    vb {core.s mirror_a.s mirror_b.s amp_n.g start_n.g}
    vq {core.s start_n.g}
    vref {core.s mirror_a.s mirror_b.s compare_pair.g}
    vg {mirror_a.g mirror_b.g mirror_c.g amp_n.s amp_p.s start_n.s start_p.g}
    ibc {mirror_c.s compare_n.s compare_n.g}
    x {amp_n.s amp_p.s amp_p.g start_n.s}
    ax {amp_n.s amp_p.s amp_p.g bias.s}
    vbn {amp_n.s amp_n.g start_n.g}
    nr {amp_n.s bias.s}
    st {amp_n.s bias.s}
    ss {amp_n.s bias.s}
    nz {amp_p.s bias.s}
    en {amp_n.g amp_p.g start_p.g divider.g compare_n.g compare_p.g}
    tap {divider.s compare_pair.g}
    o2 {compare_n.s compare_n.g compare_p.s compare_p.g bias.s}
} {
    trunk $net $x $channels
    set x [expr {$x + 1.0}]
}

# Nets inside blocks
local_trunks {amp_n} {atail {amp_n.s amp_n.g}}
local_trunks {start_n start_p} {
    det {start_n.s start_n.g start_p.s start_p.g}
    detb {start_n.s start_n.g start_p.s start_p.g}
    dy {start_n.s start_p.s start_p.g}
    pb {start_n.s start_p.s start_p.g}
    nc {start_n.s start_n.g start_p.s}
    kick {start_n.s start_n.g start_p.s}
}
local_trunks {divider} {
    fall_n {divider.s divider.g}
    foot {divider.s divider.g}
    tap_fall {divider.s divider.g}
}
local_trunks {compare_n compare_p compare_pair} {
    ctail {compare_pair.s compare_pair.g compare_p.s}
    o1 {compare_pair.s compare_n.s compare_n.g}
    cx {compare_pair.s compare_n.s compare_n.g}
    pbias {compare_p.s compare_p.g compare_n.s}
    nb {compare_p.s compare_p.g compare_n.s compare_n.g}
    en_n {compare_p.s compare_n.s compare_n.g}
    above {compare_p.s compare_n.s}
}

# Reach the capacitor's top plate (vg) and the metal4 strip on its bottom
# plate (nz) from below
lassign $mim mim_x mim_y
trunk vg [expr {$mim_x + 10.0}] {amp_p.s} [expr {$mim_y + 2.0}]
trunk nz [expr {$mim_x + 31.6}] {amp_p.s} [expr {$mim_y + 2.0}]

draw_tracks

# Ports, in the order of the subcircuit
label_port vdd 1 bias.s
label_port vss 2 core.s
label_port en 3 divider.g
label_port fall 4 divider.g
label_port vref 5 core.s
label_port above 6 compare_n.s
label_port ibs 7 mirror_c.s
label_port ibr 8 mirror_c.s

select top cell
gds write threshold_core
quit -noprompt
