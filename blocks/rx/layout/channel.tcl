# CHANNEL
# The detector D1 sits left of the front end inside its own substrate ring,
# with its n-tap strap on the edge that faces the front end.

proc rx::build_channel {sizes frontend} {
    variable ring_tap
    variable ring_metal
    variable track_half

    set dw [u [dict get $sizes detector w]]
    set dl [u [dict get $sizes detector l]]
    set pins [dict get $frontend pins]
    lassign [dict get $frontend bbox] fx1 fy1 fx2 fy2
    set dummy_left [lindex [dict get $frontend detector] 0]

    cellname create rx_channel
    load rx_channel
    reset_extent
    set instance [getcell rx_frontend child 0 0 parent 0 0]
    select cell $instance
    identify frontend
    select clear

    lassign [dict get $pins pd] px1 py1 px2 py2
    set pd_y [expr {($py1 + $py2) / 2}]
    lassign [dict get $pins vss_rx] vx1 vy1 vx2 vy2
    set vss_y [expr {($vy1 + $vy2) / 2}]

    # DETECTOR
    set inner 200
    set x2 [expr {$fx1 - 400 - $ring_tap - $inner}]
    set spacing [u 20]
    if {$dummy_left - $x2 < $spacing} {
        set x2 [expr {$dummy_left - $spacing}]
    }
    set x1 [expr {$x2 - $dw}]
    set y1 [expr {$pd_y - $dl / 2}]
    set y2 [expr {$y1 + $dl}]
    rect nwell $x1 $y1 $x2 $y2
    tap_strip n [expr {$x2 - 142}] [expr {$y1 + 60}] [expr {$x2 - 60}] [expr {$y2 - 60}]

    # GUARD RING
    set gx1 [expr {$x1 - $inner - $ring_tap}]
    set gx2 [expr {$x2 + $inner + $ring_tap}]
    set gy1 [expr {min($y1 - $inner - $ring_tap, $vss_y - 200)}]
    set gy2 [expr {max($y2 + $inner + $ring_tap, $vss_y + 200)}]
    tap_ring p $gx1 $gy1 $gx2 $gy2 $ring_metal
    set guard_right [expr {$gx2 - $ring_tap / 2}]

    # WIRES
    set strap_x [expr {$x2 - 101}]
    stack $strap_x $pd_y 1 3
    set pd_wire [list [expr {$strap_x - 40}] [expr {$pd_y - $track_half}] [expr {$px1 + 80}] [expr {$pd_y + $track_half}]]
    rect m3 {*}$pd_wire
    stack $guard_right $vss_y 1 3
    set vss_wire [list [expr {$guard_right - 40}] [expr {$vss_y - $track_half}] [expr {$vx1 + 80}] [expr {$vss_y + $track_half}]]
    rect m3 {*}$vss_wire

    # PORTS
    set index 0
    foreach port [dict get $sizes ports] {
        incr index
        if {$port eq "pd"} {
            set pinbox $pd_wire
        } elseif {$port eq "vss_rx"} {
            set pinbox $vss_wire
        } else {
            set pinbox [dict get $pins $port]
            rect m3 {*}$pinbox
        }
        pin $port $index m3 {*}$pinbox
    }
}
