package require json

namespace eval rx {
    variable roles {pd pd_ref dout vdd_rx vss_rx}
    variable extent {}
    variable drawn {}
}

# MODELS
# The 1.8 V MOS pair and the kit's precision poly resistors of every width.

proc rx::model_kind {model} {
    switch -regexp -- $model {
        {^sky130_fd_pr__nfet_01v8$} {return nmos}
        {^sky130_fd_pr__pfet_01v8$} {return pmos}
        {^sky130_fd_pr__res_x?high_po_(0p35|0p69|1p41|2p85|5p73)$} {return res}
    }
    return {}
}

proc rx::model_pins {kind} {
    return [expr {$kind eq "res" ? {p m b} : {d g s b}}]
}

# UNITS
# Geometry is kept in Magic internal units of 5 nm, so every coordinate is an integer.

proc rx::u {um} {
    return [expr {int(round($um * 200.0))}]
}

proc rx::include {x1 y1 x2 y2} {
    variable extent
    if {$extent eq {}} {
        set extent [list $x1 $y1 $x2 $y2]
        return
    }
    lassign $extent ex1 ey1 ex2 ey2
    set extent [list [expr {min($ex1, $x1)}] [expr {min($ey1, $y1)}] \
            [expr {max($ex2, $x2)}] [expr {max($ey2, $y2)}]]
}

# PAINT

proc rx::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    if {$x1 == $x2 || $y1 == $y2} {
        error "empty $layer rectangle at $x1 $y1"
    }
    box values $x1 $y1 $x2 $y2
    paint $layer
    include $x1 $y1 $x2 $y2
}

proc rx::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc rx::reset_extent {} {
    variable extent
    set extent {}
}

# VIAS
# Cuts are drawn at Magic's contact sizes. Each pad meets the larger,
# one-sided enclosure on all four sides.

proc rx::via {level x y} {
    switch -- $level {
        1 {square m1 $x $y 32; square m2 $x $y 32; square via1 $x $y 26}
        2 {square m2 $x $y 37; square m3 $x $y 33; square via2 $x $y 28}
        3 {square m3 $x $y 38; square m4 $x $y 33; square via3 $x $y 32}
        4 {square m4 $x $y 118; square m5 $x $y 160; square via4 $x $y 118}
        default {error "no via above level $level"}
    }
}

# Intermediate metal3 and metal4 pads are 0.5 um squares to meet the minimum area.
proc rx::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
    for {set level [expr {$from + 1}]} {$level < $to} {incr level} {
        if {$level == 3 || $level == 4} {
            square m$level $x $y 50
        }
    }
}

# TAPS AND RINGS
# A tap strip is a diffusion rectangle with a contact row, local interconnect,
# mcon row and metal1 along its long axis.

proc rx::tap_strip {type x1 y1 x2 y2} {
    if {$type eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set cy [expr {($y1 + $y2) / 2}]
        set cx1 [expr {$x1 + 24}]
        set cx2 [expr {$x2 - 24}]
        rect $cont $cx1 [expr {$cy - 17}] $cx2 [expr {$cy + 17}]
        rect li [expr {$cx1 - 16}] [expr {$cy - 17}] [expr {$cx2 + 16}] [expr {$cy + 17}]
        rect mcon $cx1 [expr {$cy - 17}] $cx2 [expr {$cy + 17}]
        rect m1 [expr {$cx1 - 12}] [expr {$cy - 29}] [expr {$cx2 + 12}] [expr {$cy + 29}]
    } else {
        set cx [expr {($x1 + $x2) / 2}]
        set cy1 [expr {$y1 + 24}]
        set cy2 [expr {$y2 - 24}]
        rect $cont [expr {$cx - 17}] $cy1 [expr {$cx + 17}] $cy2
        rect li [expr {$cx - 17}] [expr {$cy1 - 16}] [expr {$cx + 17}] [expr {$cy2 + 16}]
        rect mcon [expr {$cx - 17}] $cy1 [expr {$cx + 17}] $cy2
        rect m1 [expr {$cx - 29}] [expr {$cy1 - 12}] [expr {$cx + 29}] [expr {$cy2 + 12}]
    }
}

# Ring of tap strips 0.41 um wide whose outer edge is the given box, with a
# metal1 band of the given width centred on the strips.
proc rx::tap_ring {type x1 y1 x2 y2 metal} {
    set w 82
    tap_strip $type $x1 $y1 $x2 [expr {$y1 + $w}]
    tap_strip $type $x1 [expr {$y2 - $w}] $x2 $y2
    tap_strip $type $x1 $y1 [expr {$x1 + $w}] $y2
    tap_strip $type [expr {$x2 - $w}] $y1 $x2 $y2
    set h [expr {$metal / 2}]
    set c [expr {$w / 2}]
    metal_ring m1 [expr {$x1 + $c - $h}] [expr {$y1 + $c - $h}] \
            [expr {$x2 - $c + $h}] [expr {$y2 - $c + $h}] $metal
}

proc rx::metal_ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# LABELS

proc rx::pin {name index layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# SIZES FILE

proc rx::number {value what} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$what must be a positive number, not '$value'"
    }
    return $value
}

proc rx::read_sizes {path} {
    variable roles
    if {![file readable $path]} {
        error "sizes file $path is missing or unreadable"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} sizes]} {
        error "sizes file $path is not valid JSON: $sizes"
    }
    if {[catch {dict size $sizes}]} {
        error "sizes file $path does not hold a JSON object"
    }
    foreach key {ports devices detector} {
        if {![dict exists $sizes $key]} {
            error "sizes file $path has no '$key'"
        }
    }
    foreach role $roles {
        if {[lsearch -exact [dict get $sizes ports] $role] < 0} {
            error "sizes file $path: port '$role' is missing from 'ports'"
        }
    }
    foreach key {w l} {
        if {![dict exists $sizes detector $key]} {
            error "sizes file $path: detector has no '$key'"
        }
        number [dict get $sizes detector $key] "detector $key"
    }
    if {[catch {dict size [dict get $sizes devices]} count] || $count == 0} {
        error "sizes file $path: 'devices' is empty or not an object"
    }
    dict for {name device} [dict get $sizes devices] {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "device name '$name' is not a plain identifier"
        }
        if {[catch {dict get $device model} model]} {
            error "device $name has no model"
        }
        set kind [model_kind $model]
        if {$kind eq {} || [info commands ::sky130::${model}_draw] eq {}} {
            error "device $name has unknown model '$model'"
        }
        foreach key {w l nf} {
            if {![dict exists $device $key]} {
                error "device $name has no '$key'"
            }
            number [dict get $device $key] "device $name $key"
        }
        set nf [dict get $device nf]
        if {![string is integer -strict $nf]} {
            error "device $name nf must be an integer, not '$nf'"
        }
        foreach pin [model_pins $kind] {
            if {![dict exists $device $pin] || [dict get $device $pin] eq ""} {
                error "device $name has no net on pin '$pin'"
            }
        }
        if {$kind ne "pmos" && [dict get $device b] ne "vss_rx"} {
            error "device $name body must be the substrate net vss_rx"
        }
        if {$kind eq "pmos" && [dict get $device b] eq "vss_rx"} {
            error "device $name is a pMOS with its n-well on vss_rx"
        }
        if {$kind eq "res" && $nf != 1} {
            error "resistor $name must have nf 1"
        }
    }
    return $sizes
}

# DEVICE CELLS
# Each distinct parameter set becomes one cell, drawn by the kit generator
# after its defaults and check and named by the kit hash, as the PCell
# dialog does it.

proc rx::mag_rects {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set scale 2
    set layer {}
    set rects [dict create]
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {2 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer eq "checkpaint"} continue
            dict lappend rects $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                    [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        } elseif {[regexp {^<< labels >>|^use } $line]} {
            set layer {}
        }
    }
    return $rects
}

proc rx::bounds {rectlist} {
    set box {}
    foreach r $rectlist {
        if {$box eq {}} {
            set box $r
            continue
        }
        lassign $box a b c d
        lassign $r x1 y1 x2 y2
        set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
                [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }
    return $box
}

proc rx::device_cell {name device magdir} {
    variable drawn
    set model [dict get $device model]
    set kind [model_kind $model]
    set w [dict get $device w]
    set l [dict get $device l]
    set nf [dict get $device nf]

    # Gate contacts go on top only and the source and drain stay in local
    # interconnect, because the parent cell draws the straps, wells and taps.
    if {$kind eq "res"} {
        set request [list w $w l $l nx 1 m 1 guard 0]
    } else {
        set request [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
                viasrc 0 viadrn 0 viagate 100]
    }
    set params [dict merge [sky130::${model}_defaults] $request]
    set params [sky130::${model}_check $params]
    foreach key {w l} {
        if {abs([dict get $params $key] - [dict get $request $key]) > 1e-6} {
            error "device $name: the kit check changed $key from\
                    [dict get $request $key] to [dict get $params $key]"
        }
    }
    if {$kind ne "res" && [dict get $params nf] != $nf} {
        error "device $name: the kit check changed nf from $nf to [dict get $params nf]"
    }

    # The kit hash runs the values together, so two parameter sets can share
    # a name. A repeated name gets a numbered suffix.
    set base ${model}_[magic::get_gencell_hash $params]
    set cell $base
    set count 1
    while {[dict exists $drawn $cell] && [dict get $drawn $cell] ne $params} {
        set cell ${base}_[incr count]
    }
    set path [file join $magdir $cell.mag]
    if {![dict exists $drawn $cell]} {
        dict set drawn $cell $params
        file delete -force $path
        cellname create $cell
        load $cell
        sky130::${model}_draw $params
        property library sky130
        property gencell $model
        property parameters $params
        cellname filepath $cell $magdir
        save
        if {![file exists $path]} {
            error "device $name: Magic did not save $path"
        }
    }

    set rects [mag_rects $path]
    set all {}
    dict for {layer list} $rects {
        lappend all {*}$list
    }
    set info [dict create name $name cell $cell kind $kind model $model \
            bbox [bounds $all] device $device orient 0]
    if {$kind eq "res"} {
        set top {}
        set bottom {}
        foreach r [dict get $rects metal1] {
            if {[lindex $r 1] + [lindex $r 3] > 0} {lappend top $r} else {lappend bottom $r}
        }
        dict set info top [bounds $top]
        dict set info bottom [bounds $bottom]
        return $info
    }

    # Source and drain columns from the diffusion contacts, left to right.
    set contact [expr {$kind eq "nmos" ? "ndiffc" : "pdiffc"}]
    set columns [dict create]
    foreach r [dict get $rects $contact] {
        lassign $r x1 y1 x2 y2
        if {[dict exists $columns $x1]} {
            lassign [dict get $columns $x1] a b c d
            set r [list $x1 [expr {min($b, $y1)}] $x2 [expr {max($d, $y2)}]]
        }
        dict set columns $x1 $r
    }
    set list {}
    foreach x1 [lsort -integer [dict keys $columns]] {
        lassign [dict get $columns $x1] x1 y1 x2 y2
        set bottom $y1
        foreach r [dict get $rects locali] {
            if {[lindex $r 0] == $x1 && [lindex $r 2] == $x2} {
                set bottom [expr {min($bottom, [lindex $r 1])}]
            }
        }
        lappend list [list $x1 $x2 $bottom]
    }
    if {[llength $list] != $nf + 1} {
        error "device $name: expected [expr {$nf + 1}] diffusion columns, found [llength $list]"
    }
    set top [tcl::mathfunc::max {*}[lmap r [dict get $rects $contact] {lindex $r 3}]]
    foreach r [dict get $rects metal1] {
        if {[lindex $r 1] < $top} {
            error "device $name: the kit put gate contacts below the channel\
                    (short gates with several fingers), which the router does not handle"
        }
    }
    dict set info columns $list
    dict set info gate [bounds [dict get $rects metal1]]
    return $info
}

# Quarter turn as Magic's orientation 90 applies it, taking (x, y) to (y, -x).
proc rx::turn {item} {
    foreach key {bbox top bottom} {
        lassign [dict get $item $key] x1 y1 x2 y2
        dict set item $key [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
    }
    dict set item orient 90
    return $item
}
