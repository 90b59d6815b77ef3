# ROW GEOMETRY
# Sizes in internal units (5 nm). Heights are measured from the bottom of
# a device: drain strap, source strap, then the device. Devices hang from
# the tap strip at the top of their row, so that a short device in a tall
# row stays within latch-up reach of the taps.

namespace eval rx {
    variable drain_strap {0 64}
    variable source_strap {92 156}
    variable device_base 196
    variable tap_gap 110
    variable tap_height 82
    variable row_cap 212
    variable tap_slot 180
    variable side_tap 82
    variable side_gap 70
    variable reach_height 2400
    variable track_pitch 136
    variable track_half 38
    variable track_first 98
    variable channel_cap 78
    variable channel_empty 100
    variable ring_margin 80
    variable ring_tap 82
    variable ring_metal 120
    variable supply_gap 100
    variable supply_width 160
    variable detector_margin 60
    variable detector_name =D2
    variable net_weights {}
}

# A net listed under "net_weights" in the sizes file counts that many times
# in the wiring estimates, so the placement keeps the fast signal nets short.
proc rx::weight_of {net} {
    variable net_weights
    if {[dict exists $net_weights $net]} {
        return [dict get $net_weights $net]
    }
    return 1
}

# DEVICE SHAPES

proc rx::class_of {item} {
    switch -- [dict get $item kind] {
        pmos {return "nwell [dict get $item device b]"}
        detector {return detector}
    }
    return psub
}

proc rx::body_net {item} {
    if {[dict get $item kind] eq "pmos"} {
        return [dict get $item device b]
    }
    return vss_rx
}

proc rx::item_nets {item} {
    switch -- [dict get $item kind] {
        res {return [list [dict get $item device p] [dict get $item device m]]}
        detector {return {pd_ref vss_rx}}
    }
    return [list [dict get $item device d] [dict get $item device g] [dict get $item device s]]
}

proc rx::height_of {item} {
    lassign [dict get $item bbox] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# A transistor taller than reach_height gets a tap strip on either side, so
# that no diffusion lies more than 15 um from a tap (latch-up rules LU.2, LU.3).
proc rx::side_taps {item} {
    variable reach_height
    return [expr {[dict get $item kind] in {nmos pmos} && [height_of $item] > $reach_height}]
}

proc rx::width_of {item} {
    variable side_tap
    variable side_gap
    variable detector_margin
    lassign [dict get $item bbox] x1 y1 x2 y2
    switch -- [dict get $item kind] {
        res {return [expr {max($x2 - $x1, 160)}]}
        detector {return [expr {$x2 - $x1 + 2 * $detector_margin}]}
    }
    set width [expr {max($x2 - $x1, 180)}]
    if {[side_taps $item]} {
        incr width [expr {2 * ($side_tap + $side_gap)}]
    }
    return $width
}

# Neighbours in different wells keep the well spacing and resistors keep
# their implant clear of diffusion and poly.
proc rx::gap {a b} {
    if {[class_of $a] ne [class_of $b]} {
        return 360
    }
    if {[dict get $a kind] eq "res" || [dict get $b kind] eq "res"} {
        return 120
    }
    return 80
}

# Each well segment ends in a slot that holds the via stack of its tap. The
# detector has its own tap and no slot.
proc rx::slot_after {item} {
    variable tap_slot
    return [expr {[dict get $item kind] eq "detector" ? 0 : $tap_slot}]
}

proc rx::span {info names} {
    set width 0
    set last {}
    foreach name $names {
        set item [dict get $info $name]
        if {$last ne {}} {
            if {[class_of $last] ne [class_of $item]} {
                incr width [slot_after $last]
            }
            incr width [gap $last $item]
        }
        incr width [width_of $item]
        set last $item
    }
    if {$last ne {}} {
        incr width [slot_after $last]
    }
    return $width
}

proc rx::segments {info names} {
    set segments {}
    set current {}
    foreach name $names {
        set item [dict get $info $name]
        set class [class_of $item]
        if {$current ne {} && [dict get $current class] eq $class} {
            dict lappend current names $name
        } else {
            if {$current ne {}} {
                lappend segments $current
            }
            set current [dict create class $class names [list $name] net [body_net $item]]
        }
    }
    lappend segments $current
    return $segments
}

# PLACEMENT
# The devices of one group and one kind form a chunk that stays whole and in
# order within a row, which keeps every matched set side by side. The
# transistors and the resistors of a group, and its n-well devices, may go
# to different rows. Chunks are packed tallest first, each into the first
# row it fits or into the fullest one.
#
# The dummy detector ends row k at the right edge of the cell and rises
# from there past the rows above, which are narrower to leave it room.

proc rx::chunk_key {item} {
    if {[dict get $item kind] eq "res"} {
        return res
    }
    return [class_of $item]
}

proc rx::chunks {info} {
    set chunks [dict create]
    dict for {name item} $info {
        if {[dict get $item kind] eq "detector"} continue
        set group {}
        if {[dict exists $item device group]} {
            set group [dict get $item device group]
        }
        dict lappend chunks [list $group [chunk_key $item]] $name
    }
    return [dict values $chunks]
}

proc rx::pack_rows {info chunks limit narrow k fit} {
    variable detector_name
    set keyed {}
    foreach chunk $chunks {
        set height 0
        foreach name $chunk {
            set height [expr {max($height, [height_of [dict get $info $name]])}]
        }
        lappend keyed [list $height $chunk]
    }
    set rows {}
    foreach entry [lsort -integer -decreasing -index 0 $keyed] {
        set chunk [lindex $entry 1]
        set chosen -1
        set spare {}
        for {set r 0} {$r < [llength $rows]} {incr r} {
            set left [expr {($r < $k ? $limit : $narrow)
                    - [span $info [concat [join [lindex $rows $r]] $chunk]]}]
            if {$left >= 0 && ($spare eq {} || $left < $spare)} {
                set chosen $r
                set spare $left
                if {$fit eq "first"} break
            }
        }
        if {$chosen >= 0} {
            lset rows $chosen [concat [lindex $rows $chosen] [list $chunk]]
        } else {
            if {[span $info $chunk] > ([llength $rows] < $k ? $limit : $narrow)} {
                return {}
            }
            lappend rows [list $chunk]
        }
    }
    if {[llength $rows] <= $k} {
        return {}
    }
    lset rows $k [concat [lindex $rows $k] [list [list $detector_name]]]
    return $rows
}

# ORDERING
# Chunks within a row, and rows of the same width, are reordered to shorten
# the signal nets, judged by their half perimeters.

proc rx::estimate {info rows supplies} {
    set boxes [dict create]
    set y 0
    foreach row $rows {
        set x 0
        set last {}
        set height 0
        foreach name [join $row] {
            set item [dict get $info $name]
            if {$last ne {}} {
                incr x [gap $last $item]
            }
            set width [width_of $item]
            set centre [expr {$x + $width / 2}]
            if {[dict get $item kind] ne "detector"} {
                set height [expr {max($height, [height_of $item])}]
            }
            foreach net [item_nets $item] {
                if {$net in $supplies} continue
                if {[dict exists $boxes $net]} {
                    lassign [dict get $boxes $net] a b c d
                    dict set boxes $net [list [expr {min($a, $centre)}] [expr {min($b, $y)}] \
                            [expr {max($c, $centre)}] [expr {max($d, $y)}]]
                } else {
                    dict set boxes $net [list $centre $y $centre $y]
                }
            }
            incr x $width
            set last $item
        }
        incr y [expr {$height + 1000}]
    }
    set total 0
    dict for {net box} $boxes {
        lassign $box a b c d
        incr total [expr {[weight_of $net] * ($c - $a + $d - $b)}]
    }
    return $total
}

proc rx::arrange {info rows k supplies} {
    variable detector_name
    set best [estimate $info $rows $supplies]
    for {set round 0} {$round < 20} {incr round} {
        set improved 0
        set trials {}
        for {set r 0} {$r < [llength $rows]} {incr r} {
            set row [lindex $rows $r]
            set movable [llength $row]
            if {[lindex $row end] eq [list $detector_name]} {
                incr movable -1
            }
            for {set i 0} {$i < $movable} {incr i} {
                set trial $rows
                lset trial $r $i [lreverse [lindex $row $i]]
                lappend trials $trial
                for {set j [expr {$i + 1}]} {$j < $movable} {incr j} {
                    set swapped $row
                    lset swapped $i [lindex $row $j]
                    lset swapped $j [lindex $row $i]
                    set trial $rows
                    lset trial $r $swapped
                    lappend trials $trial
                }
            }
            for {set q [expr {$r + 1}]} {$q < [llength $rows]} {incr q} {
                if {($r < $k) != ($q < $k)} continue
                set trial $rows
                lset trial $r [lindex $rows $q]
                lset trial $q [lindex $rows $r]
                lappend trials $trial
            }
        }
        foreach trial $trials {
            set cost [estimate $info $trial $supplies]
            if {$cost < $best} {
                set best $cost
                set rows $trial
                set improved 1
            }
        }
        if {!$improved} break
    }
    return [lmap row $rows {join $row}]
}

# CHANNELS AND TRUNKS

proc rx::channel_height {count} {
    variable track_first
    variable track_pitch
    variable channel_cap
    variable channel_empty
    if {$count == 0} {
        return $channel_empty
    }
    return [expr {$track_first + $track_pitch * ($count - 1) + $channel_cap}]
}

# Nearest point to the target that lies in no blocked open interval.
proc rx::free_x {target low high blocked} {
    set target [expr {min(max($target, $low), $high)}]
    set candidates [list [list 0 $target]]
    foreach interval $blocked {
        foreach x $interval {
            lappend candidates [list [expr {abs($x - $target)}] $x]
        }
    }
    foreach candidate [lsort -integer -index 0 $candidates] {
        set x [lindex $candidate 1]
        if {$x < $low || $x > $high} continue
        set clear 1
        foreach interval $blocked {
            lassign $interval a b
            if {$x > $a && $x < $b} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $x
        }
    }
    return {}
}

proc rx::median {values} {
    set sorted [lsort -integer $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

# PLAN
# Everything but the drawing: device places, pins, trunks and tracks. Pin
# heights are kept relative to the bottom of their row.

proc rx::layout_plan {info rows portlist} {
    variable detector_name
    variable drain_strap
    variable source_strap
    variable device_base
    variable tap_gap
    variable tap_height
    variable row_cap
    variable tap_slot
    variable track_first
    variable track_pitch
    variable detector_margin

    # DEVICES AND PINS
    set place [dict create]
    set segment_rows {}
    set heights {}
    set pins {}
    set keepout {}
    set right 0
    set drain_dy [expr {([lindex $drain_strap 0] + [lindex $drain_strap 1]) / 2}]
    set source_dy [expr {([lindex $source_strap 0] + [lindex $source_strap 1]) / 2}]

    # The detector stands right of the widest row from its own upwards.
    set detector_row [llength $rows]
    set narrow 0
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set names [lsearch -all -inline -not -exact [lindex $rows $r] $detector_name]
        if {[llength $names] < [llength [lindex $rows $r]]} {
            set detector_row $r
        }
        if {$r >= $detector_row} {
            set narrow [expr {max($narrow, [span $info $names])}]
        }
    }

    for {set r 0} {$r < [llength $rows]} {incr r} {
        set names [lindex $rows $r]
        set height 0
        foreach name $names {
            set item [dict get $info $name]
            if {[dict get $item kind] ne "detector"} {
                set height [expr {max($height, [height_of $item])}]
            }
        }
        set tap_dy [expr {$device_base + $height + $tap_gap + $tap_height / 2}]
        set x 0
        set last {}
        set list {}
        foreach segment [segments $info $names] {
            foreach name [dict get $segment names] {
                set item [dict get $info $name]
                if {$last ne {}} {
                    incr x [gap $last $item]
                }
                if {![dict exists $segment x1]} {
                    dict set segment x1 $x
                }
                set width [width_of $item]
                lassign [dict get $item bbox] bx1 by1 bx2 by2
                set lift [expr {max($height - ($by2 - $by1), 0)}]
                if {[dict get $item kind] eq "detector"} {
                    set x [expr {max($x, $narrow + 360)}]
                }
                set ox [expr {$x + ($width - ($bx2 - $bx1)) / 2 - $bx1}]
                set oy [expr {$device_base + $lift - $by1}]
                dict set place $name [list $x [expr {$x + $width}] $ox $oy $lift]
                set device [dict get $item device]
                switch -- [dict get $item kind] {
                    res {
                        lassign [dict get $item top] px1 py1 px2 py2
                        lappend pins [list [dict get $device p] top \
                                [expr {($px1 + $px2) / 2 + $ox}] [expr {($py1 + $py2) / 2 + $oy}] $r]
                        lassign [dict get $item bottom] px1 py1 px2 py2
                        lappend pins [list [dict get $device m] bottom \
                                [expr {($px1 + $px2) / 2 + $ox}] [expr {($py1 + $py2) / 2 + $oy}] $r]
                    }
                    detector {
                        set dy [expr {$drain_dy + $lift}]
                        lappend pins [list pd_ref bottom [expr {$x + $detector_margin + 101}] $dy $r]
                        lappend pins [list vss_rx bottom [expr {$x + $width - $detector_margin - 100}] $dy $r]
                        for {set above $r} {$above < [llength $rows]} {incr above} {
                            lappend keepout [list $above $x [expr {$x + $width}]]
                        }
                        set detector_top [expr {$device_base + $lift + $by2 - $by1}]
                    }
                    default {
                        lappend pins [list [dict get $device d] bottom [expr {$x + 37}] \
                                [expr {$drain_dy + $lift}] $r]
                        lappend pins [list [dict get $device s] bottom [expr {$x + $width - 37}] \
                                [expr {$source_dy + $lift}] $r]
                        lassign [dict get $item gate] gx1 gy1 gx2 gy2
                        lappend pins [list [dict get $device g] top \
                                [expr {($gx1 + $gx2) / 2 + $ox}] [expr {($gy1 + $gy2) / 2 + $oy}] $r]
                    }
                }
                incr x $width
                set last $item
            }
            incr x [slot_after $last]
            dict set segment x2 $x
            if {[dict get $segment class] ne "detector"} {
                lappend pins [list [dict get $segment net] top [expr {$x - $tap_slot / 2}] $tap_dy $r]
            }
            lappend list $segment
        }
        lappend segment_rows $list
        lappend heights $height
        set right [expr {max($right, $x)}]
    }

    if {$detector_row == [llength $rows]} {
        error "the dummy detector is in no row"
    }

    # CHANNELS
    # Channel c lies below row c and above row c-1.
    set members [dict create]
    set net_pins [dict create]
    foreach pin $pins {
        lassign $pin net side x dy r
        dict lappend members $net [expr {$side eq "bottom" ? $r : $r + 1}]
        dict lappend net_pins $net $x
    }
    dict for {net list} $members {
        dict set members $net [lsort -integer -unique $list]
    }

    # TRUNKS
    # A net in more than one channel gets a vertical metal4 trunk near the
    # median of its pins, clear of the metal4 stubs of the rows it crosses
    # and of the detector shields.
    set order {}
    dict for {net list} $members {
        if {[llength $list] > 1} {
            lappend order [list [llength [dict get $net_pins $net]] $net]
        }
    }
    set trunks [dict create]
    foreach entry [lsort -integer -index 0 $order] {
        set net [lindex $entry 1]
        set low [lindex [dict get $members $net] 0]
        set high [lindex [dict get $members $net] end]
        set blocked {}
        foreach pin $pins {
            lassign $pin pnet side px dy r
            if {$side eq "top" && $r >= $low - 1 && $r <= $high - 1} {
                lappend blocked [list [expr {$px - 150}] [expr {$px + 150}]]
            }
        }
        foreach area $keepout {
            lassign $area r x1 x2
            if {$r >= $low && $r <= $high - 1} {
                lappend blocked [list [expr {$x1 - 150}] [expr {$x2 + 150}]]
            }
        }
        dict for {other trunk} $trunks {
            lassign $trunk tx tlow thigh
            if {$tlow <= $high && $thigh >= $low} {
                lappend blocked [list [expr {$tx - 140}] [expr {$tx + 140}]]
            }
        }
        set x [free_x [median [dict get $net_pins $net]] 100 [expr {$right - 100}] $blocked]
        if {$x eq {}} {
            error "no room for the trunk of net $net"
        }
        dict set trunks $net [list $x $low $high]
    }

    # TRACK SPANS
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net side x dy r
        dict lappend spans [list [expr {$side eq "bottom" ? $r : $r + 1}] $net] $x
    }
    dict for {net trunk} $trunks {
        foreach c [dict get $members $net] {
            dict lappend spans [list $c $net] [lindex $trunk 0]
        }
    }
    set tracks [dict create]
    dict for {key xs} $spans {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 40}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 40}]
        if {$x2 - $x1 < 140} {
            set x2 [expr {$x1 + 140}]
        }
        dict set tracks $key [list $x1 $x2]
    }

    # Each port leaves to the left from the channel where its track starts
    # furthest left.
    set ports [dict create]
    dict for {key span} $tracks {
        lassign $key c net
        if {$net ni $portlist} continue
        if {[dict exists $ports $net]
                && [lindex $span 0] >= [lindex [dict get $tracks [list [dict get $ports $net] $net]] 0]} {
            continue
        }
        dict set ports $net $c
    }

    # TRACK ASSIGNMENT
    # Left-edge packing, so nets whose spans do not overlap share a track.
    set intervals [dict create]
    dict for {key span} $tracks {
        lassign $key c net
        lassign $span x1 x2
        if {[dict exists $ports $net] && [dict get $ports $net] == $c} {
            set x1 -1000000000
        }
        dict lappend intervals $c [list $x1 $x2 $net]
    }
    set counts {}
    for {set c 0} {$c <= [llength $rows]} {incr c} {
        set ends {}
        if {[dict exists $intervals $c]} {
            foreach interval [lsort -integer -index 0 [dict get $intervals $c]] {
                lassign $interval x1 x2 net
                set k 0
                while {$k < [llength $ends] && [lindex $ends $k] + 60 > $x1} {
                    incr k
                }
                if {$k == [llength $ends]} {
                    lappend ends $x2
                } else {
                    lset ends $k $x2
                }
                dict set tracks [list $c $net] [list {*}[dict get $tracks [list $c $net]] $k]
            }
        }
        lappend counts [llength $ends]
    }

    # HEIGHTS
    set y 0
    set channel_y {}
    set row_y {}
    for {set c 0} {$c <= [llength $rows]} {incr c} {
        lappend channel_y $y
        incr y [channel_height [lindex $counts $c]]
        if {$c < [llength $rows]} {
            lappend row_y $y
            incr y [expr {$device_base + [lindex $heights $c] + $row_cap}]
        }
    }
    dict for {key span} $tracks {
        lassign $key c net
        set k [lindex $span 2]
        dict set tracks $key [list {*}$span \
                [expr {[lindex $channel_y $c] + $track_first + $track_pitch * $k}]]
    }
    set y [expr {max($y, [lindex $row_y $detector_row] + $detector_top + 200)}]

    return [dict create rows $rows place $place segments $segment_rows heights $heights \
            pins $pins trunks $trunks tracks $tracks ports $ports \
            channel_y $channel_y row_y $row_y height $y right $right]
}

# Routed length of each net, counting tracks, trunk and stubs.
proc rx::net_lengths {plan} {
    set lengths [dict create]
    set levels [dict create]
    dict for {key span} [dict get $plan tracks] {
        lassign $key c net
        lassign $span x1 x2 k ty
        dict incr lengths $net [expr {$x2 - $x1}]
        dict lappend levels $net $ty
    }
    dict for {net trunk} [dict get $plan trunks] {
        set ys [dict get $levels $net]
        dict incr lengths $net [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
    }
    set row_y [dict get $plan row_y]
    foreach pin [dict get $plan pins] {
        lassign $pin net side px dy r
        set c [expr {$side eq "bottom" ? $r : $r + 1}]
        set ty [lindex [dict get $plan tracks [list $c $net]] 3]
        dict incr lengths $net [expr {abs([lindex $row_y $r] + $dy - $ty)}]
    }
    return $lengths
}

# The row width limit runs from the widest chunk to one row, and the
# detector row from the bottom up. The cost is the core area plus the
# signal wiring, one um of wire weighing as much as wire_um2 of area.
proc rx::best_plan {info portlist {wire_um2 1.0}} {
    variable detector_name
    set weight [expr {$wire_um2 * 200.0}]
    set chunks [chunks $info]
    set room [expr {[width_of [dict get $info $detector_name]] + 360}]
    set widest $room
    set total $room
    foreach chunk $chunks {
        set width [span $info $chunk]
        set widest [expr {max($widest, $width)}]
        incr total [expr {$width + 360}]
    }
    set supplies {vss_rx vdd_rx}
    dict for {name item} $info {
        lappend supplies [body_net $item]
    }

    # Packings are ranked by area first and only the best few are reordered.
    set failure {}
    set candidates {}
    set tried [dict create]
    for {set limit $widest} {$limit <= $total + $room} {incr limit 400} {
        foreach {k fit} {0 first 1 first 2 first 3 first 0 best 1 best 2 best 3 best} {
            set packed [pack_rows $info $chunks $limit [expr {$limit - $room}] $k $fit]
            if {$packed eq {} || [dict exists $tried $packed]} continue
            dict set tried $packed $k
            if {[catch {layout_plan $info [lmap row $packed {join $row}] $portlist} plan]} {
                set failure $plan
                continue
            }
            set area [expr {wide([dict get $plan right]) * [dict get $plan height]}]
            lappend candidates [list $area $packed $k]
        }
    }
    set best {}
    foreach candidate [lrange [lsort -integer -index 0 $candidates] 0 7] {
        lassign $candidate area packed k
        set rows [arrange $info $packed $k $supplies]
        if {[catch {layout_plan $info $rows $portlist} plan]} {
            set failure $plan
            continue
        }
        set cost [expr {wide([dict get $plan right]) * [dict get $plan height]}]
        dict for {net length} [net_lengths $plan] {
            if {$net ni $supplies} {
                set cost [expr {$cost + $weight * [weight_of $net] * $length}]
            }
        }
        if {$best eq {} || $cost < [lindex $best 0]} {
            set best [list $cost $plan]
        }
    }
    if {$best eq {}} {
        error "no floorplan could be routed: $failure"
    }
    return [lindex $best 1]
}

# DRAWING

# The dummy detector has an n-tap strap along the left edge of its n-well
# and metal1 to metal5 shields on vss_rx over the rest. Both leads leave at
# the bottom in metal1, below the shields.
proc rx::draw_detector {x1 y1 x2 y2 drain_y} {
    rect nwell $x1 $y1 $x2 $y2
    tap_strip n [expr {$x1 + 60}] [expr {$y1 + 60}] [expr {$x1 + 142}] [expr {$y2 - 60}]
    set tap_x [expr {$x1 + 101}]
    rect m1 [expr {$tap_x - 32}] [expr {$drain_y - 32}] [expr {$tap_x + 32}] [expr {$y1 + 100}]
    rect m1 [expr {$x1 + 200}] $y1 $x2 $y2
    set shield_x [expr {$x2 - 100}]
    rect m1 [expr {$shield_x - 32}] [expr {$drain_y - 32}] [expr {$shield_x + 32}] $y1
    foreach layer {m2 m3 m4 m5} {
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach y [list [expr {$y1 + 200}] [expr {($y1 + $y2) / 2}] [expr {$y2 - 200}]] {
        stack [expr {$x2 - 200}] $y 1 5
    }
}

proc rx::build_frontend {sizes magdir} {
    variable drain_strap
    variable source_strap
    variable device_base
    variable tap_gap
    variable tap_height
    variable side_tap
    variable track_half
    variable ring_margin
    variable ring_tap
    variable ring_metal
    variable supply_gap
    variable supply_width
    variable detector_margin
    variable detector_name

    set portlist [dict get $sizes ports]
    variable net_weights
    if {[dict exists $sizes net_weights]} {
        set net_weights [dict get $sizes net_weights]
    }

    # DEVICE CELLS
    set info [dict create]
    dict for {name device} [dict get $sizes devices] {
        dict set info $name [device_cell $name $device $magdir]
    }

    # Resistors lie on their side when one of them is taller than every
    # transistor, so that they cost row width instead of row height. All
    # turn together because the implant around neighbours of mixed
    # orientation leaves notches narrower than its minimum width.
    set tallest 0
    set longest 0
    dict for {name item} $info {
        if {[dict get $item kind] eq "res"} {
            set longest [expr {max($longest, [height_of $item])}]
        } else {
            set tallest [expr {max($tallest, [height_of $item])}]
        }
    }
    if {$longest > $tallest} {
        dict for {name item} $info {
            if {[dict get $item kind] eq "res"} {
                dict set info $name [turn $item]
            }
        }
    }

    set dw [u [dict get $sizes detector w]]
    set dl [u [dict get $sizes detector l]]
    dict set info $detector_name [dict create name $detector_name kind detector \
            bbox [list 0 0 $dw $dl] device {} orient 0]

    set plan [best_plan $info $portlist]
    set report {}
    dict for {net length} [net_lengths $plan] {
        lappend report [format %s=%.0f $net [expr {$length / 200.0}]]
    }
    set order [lmap row [dict get $plan rows] {join $row ,}]
    puts "rx_frontend rows, bottom first: [string map [list $detector_name D2] [join $order { | }]]"
    puts "rx_frontend routed length in um: [join [lsort $report] { }]"
    set rows [dict get $plan rows]
    set row_y [dict get $plan row_y]
    set tracks [dict get $plan tracks]

    cellname create rx_frontend
    load rx_frontend
    reset_extent

    # DEVICES AND STRAPS
    for {set r 0} {$r < [llength $rows]} {incr r} {
        foreach name [lindex $rows $r] {
            set item [dict get $info $name]
            lassign [dict get $plan place $name] left right ox oy lift
            set base [expr {[lindex $row_y $r] + $lift}]
            set drain_y [expr {$base + ([lindex $drain_strap 0] + [lindex $drain_strap 1]) / 2}]
            set source_y [expr {$base + ([lindex $source_strap 0] + [lindex $source_strap 1]) / 2}]
            incr oy [lindex $row_y $r]
            if {[dict get $item kind] eq "detector"} {
                set detector [list [expr {$left + $detector_margin}] $oy \
                        [expr {$right - $detector_margin}] [expr {$oy + $dl}]]
                draw_detector {*}$detector $drain_y
                continue
            }
            set instance [getcell [dict get $item cell] [dict get $item orient] child 0 0 parent $ox $oy]
            select cell $instance
            identify $name
            select clear
            lassign [dict get $item bbox] bx1 by1 bx2 by2
            include [expr {$bx1 + $ox}] [expr {$by1 + $oy}] [expr {$bx2 + $ox}] [expr {$by2 + $oy}]
            if {[dict get $item kind] eq "res"} continue

            rect m1 $left [expr {$base + [lindex $drain_strap 0]}] $right [expr {$base + [lindex $drain_strap 1]}]
            rect m1 $left [expr {$base + [lindex $source_strap 0]}] $right [expr {$base + [lindex $source_strap 1]}]
            set i 0
            foreach column [dict get $item columns] {
                lassign $column cx1 cx2 cy
                set strap_y [expr {$i % 2 == 0 ? $drain_y : $source_y}]
                set cx1 [expr {$cx1 + $ox}]
                set cx2 [expr {$cx2 + $ox}]
                rect li $cx1 [expr {$strap_y - 17}] $cx2 [expr {$cy + $oy}]
                square mcon [expr {($cx1 + $cx2) / 2}] $strap_y 17
                incr i
            }
            lassign [dict get $item gate] gx1 gy1 gx2 gy2
            rect m1 [expr {$gx1 + $ox}] [expr {$gy1 + $oy}] [expr {$gx2 + $ox}] [expr {$gy2 + $oy}]
        }
    }

    # WELLS AND TAPS
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set floor [expr {[lindex $row_y $r] + $device_base}]
        set tap_y1 [expr {$floor + [lindex [dict get $plan heights] $r] + $tap_gap}]
        set tap_y2 [expr {$tap_y1 + $tap_height}]
        foreach segment [lindex [dict get $plan segments] $r] {
            set class [dict get $segment class]
            if {$class eq "detector"} continue
            set x1 [dict get $segment x1]
            set x2 [dict get $segment x2]
            set type [expr {$class eq "psub" ? "p" : "n"}]
            tap_strip $type $x1 $tap_y1 $x2 $tap_y2
            set wx1 $x1
            set wx2 $x2
            set wy1 $tap_y1
            foreach name [dict get $segment names] {
                lassign [dict get $info $name bbox] bx1 by1 bx2 by2
                lassign [dict get $plan place $name] left right ox oy lift
                set bottom [expr {$floor + $lift}]
                set wx1 [expr {min($wx1, $bx1 + $ox)}]
                set wx2 [expr {max($wx2, $bx2 + $ox)}]
                set wy1 [expr {min($wy1, $bottom)}]
                if {[side_taps [dict get $info $name]]} {
                    tap_strip $type $left $bottom [expr {$left + $side_tap}] $tap_y2
                    tap_strip $type [expr {$right - $side_tap}] $bottom $right $tap_y2
                }
            }
            if {$type eq "n"} {
                rect nwell [expr {$wx1 - 40}] [expr {$wy1 - 40}] [expr {$wx2 + 40}] [expr {$tap_y2 + 40}]
            }
        }
    }

    # TRACKS
    dict for {key span} $tracks {
        lassign $span x1 x2 k ty
        rect m3 $x1 [expr {$ty - $track_half}] $x2 [expr {$ty + $track_half}]
    }

    # STUBS
    # Pins below a row drop on metal2 and pins above it rise on metal4, so
    # the two never meet in the channel between.
    foreach pin [dict get $plan pins] {
        lassign $pin net side px dy r
        set py [expr {[lindex $row_y $r] + $dy}]
        if {$side eq "bottom"} {
            set ty [lindex [dict get $tracks [list $r $net]] 3]
            via 1 $px $py
            rect m2 [expr {$px - 37}] [expr {$ty - 37}] [expr {$px + 37}] [expr {$py + 37}]
            via 2 $px $ty
        } else {
            set ty [lindex [dict get $tracks [list [expr {$r + 1}] $net]] 3]
            stack $px $py 1 4
            rect m4 [expr {$px - 33}] [expr {$py - 33}] [expr {$px + 33}] [expr {$ty + 33}]
            via 3 $px $ty
        }
    }
    dict for {net trunk} [dict get $plan trunks] {
        lassign $trunk tx low high
        set ys {}
        for {set c $low} {$c <= $high} {incr c} {
            if {[dict exists $tracks [list $c $net]]} {
                set ty [lindex [dict get $tracks [list $c $net]] 3]
                via 3 $tx $ty
                lappend ys $ty
            }
        }
        rect m4 [expr {$tx - 33}] [expr {[tcl::mathfunc::min {*}$ys] - 33}] \
                [expr {$tx + 33}] [expr {[tcl::mathfunc::max {*}$ys] + 33}]
    }

    # GUARD RING AND SUPPLY RING
    variable extent
    lassign $extent cx1 cy1 cx2 cy2
    set gx1 [expr {$cx1 - $ring_margin - $ring_tap}]
    set gy1 [expr {$cy1 - $ring_margin - $ring_tap}]
    set gx2 [expr {$cx2 + $ring_margin + $ring_tap}]
    set gy2 [expr {$cy2 + $ring_margin + $ring_tap}]
    tap_ring p $gx1 $gy1 $gx2 $gy2 $ring_metal
    set guard_left [expr {$gx1 + $ring_tap / 2}]
    set outer [expr {$supply_gap + $supply_width + ($ring_metal - $ring_tap) / 2}]
    set sx1 [expr {$gx1 - $outer}]
    set sy1 [expr {$gy1 - $outer}]
    set sx2 [expr {$gx2 + $outer}]
    set sy2 [expr {$gy2 + $outer}]
    metal_ring m1 $sx1 $sy1 $sx2 $sy2 $supply_width
    set supply_left [expr {$sx1 + $supply_width / 2}]

    # PORTS
    # Every port leaves on metal3 at the left edge, across both rings.
    set pinboxes [dict create]
    set index 0
    foreach port $portlist {
        incr index
        if {![dict exists $plan ports $port]} {
            error "port $port has no net in the layout"
        }
        set c [dict get $plan ports $port]
        lassign [dict get $tracks [list $c $port]] x1 x2 k ty
        rect m3 $sx1 [expr {$ty - $track_half}] [expr {$x1 + 80}] [expr {$ty + $track_half}]
        if {$port eq "vss_rx"} {
            stack $guard_left $ty 1 3
        } elseif {$port eq "vdd_rx"} {
            stack $supply_left $ty 1 3
        }
        set pinbox [list $sx1 [expr {$ty - $track_half}] [expr {$sx1 + $supply_width}] [expr {$ty + $track_half}]]
        pin $port $index m3 {*}$pinbox
        dict set pinboxes $port $pinbox
    }

    select top cell
    return [dict create pins $pinboxes bbox [box values] detector $detector rows [llength $rows]]
}
